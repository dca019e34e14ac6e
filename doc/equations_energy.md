# Switching energy

Each side of an n-bit differential DAC holds 2^(n-1) unit capacitors C: the bit capacitors 2^(n-2) C down to C, and one dummy unit. The input is sampled on the top plates, so the first decision needs no switching and the array resolves the remaining n-1 bits. For sar7 (n = 7) that is 32, 16, 8, 4, 2, 1 and the dummy, 64 units a side.

The energy equations live in segment_sizer/equations/energy.py. They are derived in sympy, and the same file computes the charge of every code exactly, so the tests can hold the two to each other.

## Schemes

| Scheme | Bottom plates while sampling | After decision 1 | After decision 2 | After decisions 3 to n-1 |
|---|---|---|---|---|
| monotonic | all at VREF | the higher side's MSB to ground | the higher side's next bit to ground | the same |
| switchback | MSB at VREF, the rest at ground | the higher side's MSB to ground | the lower side's next bit from ground to VREF | the same |
| partial Vcm | two leading bits at VCM, the rest at VREF | MSB from VCM to ground on the higher side and to VREF on the lower side | the same for the second bit | the higher side's next bit from VREF to ground |

The partial Vcm row follows Section III-B of the partial Vcm-switching paper ("Seven-bit 700-MS/s Four-Way Time-Interleaved SAR ADC With Partial Vcm-Based Switching"). The text of that paper describes switchback only by its MSB step (Section III-A) and leaves the rest to its Fig. 2(a), which our copy does not hold. We take the lower side up from ground for every later bit. That gives the Vref/4 common-mode excursion of Section III-A and the paper's 383 C Vref^2 exactly, as shown below.

The top-plate common mode then moves by at most these amounts over all codes, from the same schedules:

| Scheme | Largest common-mode excursion (n = 7) | At Vref = 1.8 V |
|---|---|---|
| monotonic | 63/128 Vref | 0.886 V |
| switchback | 1/4 Vref | 0.450 V |
| partial Vcm | 15/128 Vref | 0.211 V |

## Charge count

While a bit switches, the top plate floats and moves by dVx = sum(C_k dV_k) / C_total. A source then delivers the charge sum(C_k (dV_k - dVx)) over the plates connected to it after the step, and an energy of its voltage times that charge. Both sides share VREF and VCM, so the charges of the two sides are added before the energy is taken, and a charge that flows back into a source counts against it. This is the count behind equation (1) of the paper. At the two leading bits the VCM charges of the two sides cancel, which is why the paper finds that the conversion draws nothing from VCM.

The conversion ends with the reset of the bottom plates to their sampling levels. In sar7 this happens in cycle 9 with the top plates floating, and the top plates then return to exactly the sampled input, so closing the sampling switches on the same input moves no charge. For a new input the VREF and VCM charges of the two sides are equal and opposite, because the input is differential about a fixed common mode. The energy of a code is therefore its conversion plus its reset, and it does not depend on the code before it.

A code class is the set of codes with the same first two decisions, which are the two leading bits of the code. From decision 3 on, the side that switches is equally likely to be either in every class, so only the first two steps depend on the class. Averaging over the codes of a class gives, in C Vref^2:

| Scheme | Classes 11 and 00 | Classes 10 and 01 | Average over all codes |
|---|---|---|---|
| monotonic | 7·2^(n-5) - 1/2 | 9·2^(n-5) - 1/2 | 2^(n-2) - 1/2 |
| switchback | 11·2^(n-5) - 1 | 13·2^(n-5) - 1 | 3·2^(n-3) - 1 |
| partial Vcm | 9·2^(n-6) - 1/2 + R | 13·2^(n-6) - 1/2 + R | 2^(n-3) + 3·2^(n-5) - 7/8 |

R = (3/8)(2^(n-3) - 1) is the reset energy of partial Vcm. The monotonic reset costs nothing, because every plate goes back to VREF and the floating top plate follows. The switchback reset costs 2^(n-2) - 1/2 in every class. For partial Vcm the reset draws (3/4)(2^(n-3) - 1) from VREF and returns (3/8)(2^(n-3) - 1) into VCM, so VCM sinks charge on average.

At n = 7 the classes are 27.5 and 35.5 (monotonic), 43 and 51 (switchback) and 23.125 and 31.125 (partial Vcm) C Vref^2.

## The paper's 10-bit figures

| Figure | Paper | Ours | Where it differs |
|---|---|---|---|
| monotonic | 255.5 | 255.5 | |
| switchback, reset included | 383 | 383 (127.5 converting, 255.5 in the reset) | |
| partial Vcm, equation (1) | 175.5 | 175.5 | |
| partial Vcm, energy during sampling | 48, booked to VCM | 47.625, net of 95.25 from VREF and 47.625 returned into VCM | 3/8 lower, and drawn from VREF |
| partial Vcm, total | 223.5 | 223.125 | 3/8 lower |

The paper's 48 is 3·2^(n-6), which is our reset energy if all 2^(n-3) units below the two leading bits switched to ground. The dummy among them never switches, so only 2^(n-3) - 1 of them return in the reset, and the reset energy is 3/8 C Vref^2 lower at every n. The paper also books the whole 48 to the VCM input. In our count VREF supplies twice that and VCM takes half of it back, because the single-ended bits returning to VREF lift the floating top plates and push charge out through the leading-bit capacitors into VCM. Both differences are in tests/test_energy.py, which also holds the exact per-code sums at 10 bits to 255.5 and 383.

## ngspice check

segment_sizer/equations/energy_check.py writes a deck in which both sides of three 7-bit arrays, one per scheme, convert the centre of every code in turn. Each unit is the kit's sky130_fd_pr__cap_mim_m3_1 at 2 x 2 um, with the bit weights given by m, because the model's mult scales only its mismatch term. The switches are ideal (100 ohm on, 1 Tohm off) with 20 ps of break before make on every bottom plate. The decisions come from the scheme and an ideal comparator in the model. Each scheme has its own VREF and VCM sources, and the current of each is integrated on a 1 pF capacitor.

| Slot (1 ns each) | Action |
|---|---|
| 0 | the input steps to the next code centre at the slot edge, the sampling switches close from 50 to 950 ps |
| 1 to 6 | the plates move 50 ps into the slot, after decisions 1 to 6 |
| 7 | the bottom plates return to their sampling levels, top plates floating |

A conversion's charge is taken from just after its own input step to just after the next one, so it holds its sampling, its six steps and its reset. The unit capacitance is read from the dummy instance at the corner, and the energy is expressed in C Vref^2 with that C and with the VREF and VCM of the run. Before any figure is used, the top-plate difference after the last step is held to the model's residue of half an LSB within 0.1 LSB for every code and scheme. A wrong decision anywhere would leave it at least one LSB away, and the check fails.

Each class must agree with the closed form within 10 %. A miss is printed as a `model:energy:SCHEME:CORNER` row naming the worst class with both numbers, and the command exits with 3 unless that row is on the pending list that `--pending` names. It also exits with 3 when a listed row has nothing left to miss, and with 1 when ngspice fails or its output lacks a line, a code or a number.

## Results

The tables below come from the tt and ss_125_1v62 runs of `python3 -m segment_sizer.equations.energy_check --corner CORNER --pending signoff/pending` at commit 0ac9ee4. Energies are in C Vref^2, with C = 9.245 fF at tt and 11.24 fF at ss_125_1v62 (the kit's high capacitance corner).

| Scheme | Class | Predicted | ngspice tt | Error tt | ngspice ss_125_1v62 | Error ss_125_1v62 |
|---|---|---|---|---|---|---|
| monotonic | 11 | 27.5 | 27.5000 | -1.4e-6 | 27.4999 | -4.0e-6 |
| monotonic | 10 | 35.5 | 35.5000 | -3.2e-7 | 35.4999 | -3.5e-6 |
| monotonic | 01 | 35.5 | 35.5000 | +2.1e-7 | 35.4999 | -3.5e-6 |
| monotonic | 00 | 27.5 | 27.5000 | -6.8e-7 | 27.4999 | -4.0e-6 |
| switchback | 11 | 43.0 | 43.0001 | +2.8e-6 | 42.9998 | -3.9e-6 |
| switchback | 10 | 51.0 | 51.0001 | +1.4e-6 | 50.9999 | -2.7e-6 |
| switchback | 01 | 51.0 | 51.0000 | +6.6e-7 | 50.9999 | -2.4e-6 |
| switchback | 00 | 43.0 | 43.0000 | +1.0e-6 | 42.9999 | -2.1e-6 |
| partial Vcm | 11 | 23.125 | 23.1250 | -1.2e-6 | 23.1249 | -4.2e-6 |
| partial Vcm | 10 | 31.125 | 31.1250 | +8.4e-7 | 31.1249 | -4.3e-6 |
| partial Vcm | 01 | 31.125 | 31.1250 | -3.0e-7 | 31.1249 | -4.0e-6 |
| partial Vcm | 00 | 23.125 | 23.1250 | -1.2e-7 | 23.1249 | -4.2e-6 |

Every class is met at both corners. In both runs partial Vcm draws 28.75 and 36.75 C Vref^2 from VREF in its two class pairs and returns 5.625 into VCM in every class, as the closed forms say. The same command at the other seven corners of signoff/sar7.limits.toml, run from the same commit, met every class with a worst error of 4.3e-6 (ss corners, C = 11.24 fF) and 3.9e-6 (ff corners, C = 7.517 fF). Temperature and supply do not enter, because the kit's MIM model has neither coefficient and the switches are ideal.

The agreement is far inside 10 % because the bench holds nothing but the kit's linear capacitors and ideal switches. What it checks is the accounting: a unit read at the wrong corner, a weight given by mult instead of m, a sign on VCM or a missing reset would each move some class by more than 10 %. The remaining few parts per million come from the six digits with which ngspice prints the unit capacitance.

One run simulates 1.024 us and takes 2.8 CPU-s of ngspice at tt and 3.2 CPU-s at ss_125_1v62, or 3.7 and 4.1 CPU-s for the whole command with Python (user plus system time, measured with /usr/bin/time on this machine).

## Consequences for sar7

With partial Vcm the array draws on average 32.75 C Vref of charge from VREF for each conversion and returns 11.25 C Vref into VCM, so the VCM input must sink current. With the 2 x 2 um unit at tt that is 545 fC from VREF and 187 fC into VCM a conversion, 2.7 uA and 0.94 uA at 5 MS/s.
