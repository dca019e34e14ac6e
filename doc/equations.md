# Design equations

The converter's design equations are code in segment_sizer/equations. Each is derived in sympy where it is algebra, evaluated on the kit's own numbers, and checked against ngspice on this machine's kit with one model load per corner and one thread per run. A prediction that misses its tolerance is written to signoff/pending as a model: row with both numbers and the corner, and stays listed.

| Equation | File | ngspice check | Tolerance |
|---|---|---|---|
| kT/C of the sampled capacitance | sampling.py | .noise of a kit resistor and a MIM capacitor, integrated | 5 % |
| unit-capacitor mismatch | sampling.py, kitdata.py | spread of 1,000 cap_mim_m3_1 units under the kit's mismatch | 10 % |
| top-plate bit weights and gain | sampling.py | step of each bottom plate of a binary and a bridge array | 1 % |
| switching energy per code class | energy.py | charge from VREF and VCM over every code of a 7-bit conversion | 10 % |
| preamplifier gain, noise and offset | comparator.py, devices.py | the noise bench on the extracted comparator, and a Monte Carlo of the pair | 20 % |

`python3 -m segment_sizer.equations.check` runs every check. `make check` runs it at tt and ss_125_1v62 with `--pending signoff/pending`, so a miss that is not listed, or a listed row that no longer misses, fails CI. `make characterise` runs it at all nine corners and rewrites doc/equations_tables.md, which names the commit it was made on.

## Sampling

The sampling equations live in segment_sizer/equations/sampling.py, with the kit's MIM parameters read from its model files by segment_sizer/equations/kitdata.py at the corner's capacitance setting.

- kT/C. Integrating the resistor's 4kTR through |1/(1 + j 2 pi f R C)|^2 over all frequencies gives kT/C, which sympy derives. One side must keep its sampled noise below 0.2 mV at 125 C, which needs 137.4 fF, and 103.6 fF would do at 27 C.
- Unit matching. At the major carry of an n-bit binary array the MSB group replaces all the others, so the step error has a variance of (2^n - 1) sigma_u^2 in units. Holding it to 0.5 LSB at one sigma gives sigma_u = 1/(2 sqrt(2^n - 1)), 4.44 % for 7 bits, which is the 4.4 % of Section II of the partial Vcm-switching paper.
- The kit's cap_mim_m3_1 grows each drawn side by 0.15 um (0.245 um at the high corner, 0.055 um at the low one) and gives 2 fF/um2 (2.23 and 1.78), with a mismatch of sw_mm_cmim = 0.47 % um over the square root of the grown area.

| Unit (um) | C nominal (fF) | C at the low corner (fF) | sigma_u (%) | Limit for 7 bits over sigma_u |
|---|---|---|---|---|
| 2 x 2 | 9.25 | 7.52 | 0.219 | 20 |
| 3 x 3 | 19.85 | 16.61 | 0.149 | 30 |
| 4 x 4 | 34.45 | 29.27 | 0.113 | 39 |
| 6 x 6 | 75.65 | 65.26 | 0.076 | 58 |
| 8 x 8 | 132.84 | 115.49 | 0.058 | 77 |

Every unit that the compiler may draw meets the matching bound by a factor of 20 or more, so the unit size follows from kT/C and the array's layout, not from matching. A bridge array weighs its LSB-section units less, and the array compiler scales the bound for its split (doc/dac.md).

## Top-plate gain

With top-plate sampling the input reaches the top plate at full size, while each DAC step is scaled by the top-plate gain Ct/(Ct + Cp), where Cp is the comparator, switch and routing capacitance on the top plate (review finding 3). `top_plate()` solves the charge balance of the top plate and, for a bridge array, of the bridge node, and returns each bit's top-plate step per bottom-plate volt, the capacitance that the sampled charge sees, and the gain. The differential full scale is 2 Vref times the gain and the LSB that over 2^n. With the review's Cp/Ct of 0.15 the gain is 0.870, and with 0.85 the half LSB is the 11.95 mV of the noise bench.

## Switching energy

Each side of an n-bit differential DAC holds 2^(n-1) unit capacitors C: the bit capacitors 2^(n-2) C down to C, and one dummy unit. The input is sampled on the top plates, so the first decision needs no switching and the array resolves the remaining n-1 bits. For sar7 (n = 7) that is 32, 16, 8, 4, 2, 1 and the dummy, 64 units a side.

The energy equations live in segment_sizer/equations/energy.py. They are derived in sympy, and the same file computes the charge of every code exactly, so the tests can hold the two to each other.

### Schemes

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

### Charge count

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

### The paper's 10-bit figures

| Figure | Paper | Ours | Where it differs |
|---|---|---|---|
| monotonic | 255.5 | 255.5 | |
| switchback, reset included | 383 | 383 (127.5 converting, 255.5 in the reset) | |
| partial Vcm, equation (1) | 175.5 | 175.5 | |
| partial Vcm, energy during sampling | 48, booked to VCM | 47.625, net of 95.25 from VREF and 47.625 returned into VCM | 3/8 lower, and drawn from VREF |
| partial Vcm, total | 223.5 | 223.125 | 3/8 lower |

The paper's 48 is 3·2^(n-6), which is our reset energy if all 2^(n-3) units below the two leading bits switched to ground. The dummy among them never switches, so only 2^(n-3) - 1 of them return in the reset, and the reset energy is 3/8 C Vref^2 lower at every n. The paper also books the whole 48 to the VCM input. In our count VREF supplies twice that and VCM takes half of it back, because the single-ended bits returning to VREF lift the floating top plates and push charge out through the leading-bit capacitors into VCM. Both differences are in tests/test_energy.py, which also holds the exact per-code sums at 10 bits to 255.5 and 383.

### ngspice check

segment_sizer/equations/energy_check.py writes a deck in which both sides of three 7-bit arrays, one per scheme, convert the centre of every code in turn. Each unit is the kit's sky130_fd_pr__cap_mim_m3_1 at 2 x 2 um, with the bit weights given by m, because the model's mult scales only its mismatch term. The switches are ideal (100 ohm on, 1 Tohm off) with 20 ps of break before make on every bottom plate. The decisions come from the scheme and an ideal comparator in the model. Each scheme has its own VREF and VCM sources, and the current of each is integrated on a 1 pF capacitor.

| Slot (1 ns each) | Action |
|---|---|
| 0 | the input steps to the next code centre at the slot edge, the sampling switches close from 50 to 950 ps |
| 1 to 6 | the plates move 50 ps into the slot, after decisions 1 to 6 |
| 7 | the bottom plates return to their sampling levels, top plates floating |

A conversion's charge is taken from just after its own input step to just after the next one, so it holds its sampling, its six steps and its reset. The unit capacitance is read from the dummy instance at the corner, and the energy is expressed in C Vref^2 with that C and with the VREF and VCM of the run. Before any figure is used, the top-plate difference after the last step is held to the model's residue of half an LSB within 0.1 LSB for every code and scheme. A wrong decision anywhere would leave it at least one LSB away, and the check fails.

Each class must agree with the closed form within 10 %. A miss is printed as a `model:energy:SCHEME:CORNER` row naming the worst class with both numbers, and the command exits with 3 unless that row is on the pending list that `--pending` names. It also exits with 3 when a listed row has nothing left to miss, and with 1 when ngspice fails or its output lacks a line, a code or a number.

### Results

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

### Consequences for sar7

With partial Vcm the array draws on average 32.75 C Vref of charge from VREF for each conversion and returns 11.25 C Vref into VCM, so the VCM input must sink current. With the 2 x 2 um unit at tt that is 545 fC from VREF and 187 fC into VCM a conversion, 2.7 uA and 0.94 uA at 5 MS/s.

## Comparator

The preamplifier of the double-tail comparator (doc/comparator.md) integrates the input onto the two Di nodes while they fall from VDD to the trip point of the second stage, and the latch then decides on the split that the pulldowns hand it. We describe the preamplifier with the equations of Section III-C of "Seven-bit 700-MS/s Four-Way Time-Interleaved SAR ADC With Partial Vcm-Based Switching", refined where the comparator in cells/ needs it, add the Di reset noise and the second stage, and evaluate everything on a table of the kit's devices rather than on a simulation of the comparator. The same code serves the comparator optimiser as its fast model and starting point.

| File | Contents |
|---|---|
| segment_sizer/equations/devices.py | device table of nfet_01v8 and pfet_01v8 per corner, the kit's threshold mismatch |
| segment_sizer/equations/comparator.py | derivations in sympy, the node equations, the preamplifier, noise, offset and energy per comparison |
| segment_sizer/equations/comparator_check.py | the ngspice check against the noise bench and a Monte Carlo of the pair |

### Device table

One ngspice DC sweep per corner simulates every device of a grid on shared gate and drain sweeps: seven lengths (0.15 to 1 um) by seven widths per finger (0.42 to 5 um), at three source-to-bulk biases (0, 0.3 and 0.6 V for nfet, 0, 0.4 and 0.8 V for pfet), over |Vgs| from 0 to 2 V in 50 mV steps and |Vds| from 0 to 2 V in 100 mV steps. The grid holds the kit's bin edges that the comparator's size limits reach. For each point we keep the drain current, gm and gds, the gate capacitance, the drain and source capacitances and both junctions. The kit places rsh times nrd and nrs outside the channel, so gm and gds are taken back to the terminals through the series resistance that the point of largest current shows.

`devices.build(corner)` writes the table to build/devices/CORNER.npz and reads it back on later calls. It is rebuilt when the file is missing or holds another grid. A device of given width, length and finger count interpolates the table in log width and log length, then in log current over the body bias and Vgs and linearly over Vds, which keeps weak inversion and the triode region near Vds = 0 in shape. Fingers of a multi-finger device share their drains, as Magic extracts them, so each carries half a drain junction.

The table was held against single operating points with `python3 -m segment_sizer.equations.devices --corner tt --corner ss_125_1v62 --probe 60` at commit e01aa6f, whose comparator biases include the 5 um fingers of the present pair. Its gm and gds come from millivolt differences of the terminal current, not from the table's own step.

| Points | Corner | id | gm | gds | Gate C | Drain C |
|---|---|---|---|---|---|---|
| eight biases of the comparator's own devices | tt | 3.3 % | 2.5 % | 5.7 % | 0.1 % | 1.1 % |
| the same | ss_125_1v62 | 2.4 % | 1.5 % | 4.4 % | 0.0 % | 0.3 % |
| 60 seeded random sizes and biases | tt | 19.5 % | 17.8 % | 63.7 % | 4.5 % | 8.3 % |
| the same | ss_125_1v62 | 12.2 % | 12.8 % | 52.6 % | 3.8 % | 4.3 % |

The table gives the worst error of each kind. The random points with a current error above 10 % are pfets in weak inversion, below 0.2 uA, and the larger gds errors lie at the edge of saturation.

### Preamplifier

While CLK is high the tail carries both drain currents and each Di node falls at Id / C, so the integration time to a fall of dV is

Ta = C dV / Id, with Id = Itail / 2.

The split of the Di nodes obeys C_dm dv/dt = gm vin - gds v, which gives the gain

G = (gm / gds) (1 - exp(-gds Ta / C_dm)).

Without output conductance and with C_dm = C this is the paper's gm Ta / C, which equals (gm / Id) dV. `comparator.integration_derivation` solves both equations in sympy and tests/test_comparator_equations.py holds the results to these closed forms.

The terms are taken as follows.

- C is the Di node's capacitance from the table (the pair's drain, the precharge drain and the pulldown gate) and its extracted wiring, 2.42 fF per node in the present layout. Of that wiring 0.49 fF runs between dip and din. The common mode does not see it and the split sees it twice, so C_dm is 0.97 fF larger than C.
- gm, gds and Id are those of one side of the pair at the mid-integration point (VDD + Vtrip) / 2, with the common source solved from the tail's current, as the noise bench reads them.
- dV runs from Vstart to the trip point Vtrip. When CLK rises it couples onto the Di nodes through the precharge overlap, its channel charge and 0.13 fF of wiring, so Vstart lies about 0.04 V above VDD (1.84 V at tt, 1.66 V at ss_125_1v62).

The pair's output conductance matters. At tt and 0.925 V the check below gives (gm / Id) dV = 12.07 against the closed form's 9.16 and the bench's 9.26. doc/comparator.md sets the bench's gain at 0.9 V beside (gm / Id) dV from the bench's own gm, Id and trip point (9.27 against 11.2).

The wiring comes from the extraction. `comparator.WIRING` holds the present layout's values per net for the optimiser, and the check reads the same entries from the netlist it simulates (`comparator.read_wiring`), so a new extraction cannot leave the model behind. The dummies beside the pair enter too, four for a multiple of four fingers and two otherwise, each with its terminals on the common source.

#### Trip point

A latch output leaves ground when the latch pfet current exceeds its pulldown's. With the output at 10 % of VDD, where the bench reads Ta, and the latch tail fully on, the static trip point solves

I_pulldown(Vgs = Vtrip, Vds = 0.1 VDD) = I_latch_p(0.1 VDD),

which gives 1.239 V at tt and 1.300 V at ss_125_1v62. The bench finds 1.27 and 1.29 V at the bottom of the range but 1.13 and 1.19 V at 0.925 V. At higher common mode the Di nodes fall faster than the clock inverter can turn the latch tail on and charge lt, so they pass the static trip point before the outputs move.

We therefore take the trip point from the node equations of the evaluation phase (`comparator.evaluation`). Each node holds C dv/dt = sum of the table's device currents into it: the pair's common source, the Di common mode and split, clkb, lt and both latch outputs, with CLK rising over 50 ps as the bench drives it. The common source and lt start from where a 4 ns reset leaves them, integrated from the end of the previous evaluation. A step is semi-implicit in each node's own conductance and short against the latch's regeneration time. The integration stops when the first latch output passes 10 % of VDD, which gives Ta from the clock edge, Vstart and Vtrip. Nothing in the model comes from a simulation of the comparator.

The node equations also give the Di split at the trip point. The check prints it as the node-equation gain, and over the nine corners it lies within -4 % and +8 % of the bench. The closed form above is the one we check.

### Noise

The model's input-referred noise has three parts, added in quadrature, which are the three parts of the noise bench's sigma_mv (doc/comparator.md, Noise bench).

| Part | Equation |
|---|---|
| pair | 8 kT gamma / gm over NBW = 1 / (2 T), equations (2) and (3) of the paper |
| Di reset | sqrt(2 kT C_dm) over the charge gain |
| second stage | sqrt(4 kT gamma S), S the output noise integral below |

All three rest on the small-signal response of the latch, which the evaluation gives from the same run. Beside every common mode the run carries a copy with both inputs equal. Along that balanced trajectory the Di split s and the latch split y obey, to first order,

C_dm ds/dt = gm vin - g_split s, C_out_dm dy/dt = g_latch y + gm_pulldown s,

with gm the pair's transconductance, g_split the output conductance of the pair and the precharge devices, gm_pulldown the pulldowns' transconductance and g_latch the latch's net regenerative conductance (its gm less every gds on the output), all at each step. The copy runs until its latch has grown e^8 past its least gain. `comparator.latch_response` then gives three sensitivities, which are those the bench probes: dy/dx to the input, h_di(t) to a charge on a Di node and h_out(t) to a charge on a latch output.

- The charge gain is dy/dx over h_di at Ta/2, where the bench puts its Di kick. The pair's window is T = charge gain / gm. It is not Ta, because the pulldowns keep handing the split to the latch after Ta while the pair's output conductance lets the early split decay (472 against 418 ps at tt and 0.6525 V, 111 against 158 ps at 0.925 V). With that T, equations (2) and (3) give the pair's part as the bench integrates it.
- The reset noise of both Di nodes, 2 kT / C_dm on their split, acts through the same charge gain.
- Each latch output carries a white current of one-sided density 4 kT gamma (gm + gds) from its pulldown, latch pfet and latch nfet. gm + gds is the channel conductance at zero Vds in triode as in saturation. Through h_out this gives the latch split a variance 4 kT gamma S with S = integral of (gm + gds) h_out^2 dt, over (dy/dx)^2 to the input.

`comparator.noise_derivation` integrates 4 kT gamma gm of both devices through the integrate-and-dump window and divides by the gain, and `noise_bandwidth_derivation` integrates |sinc(pi f T)|^2 to 1 / (2 T). `latch_derivation` solves the linear latch with constant coefficients in sympy, which gives a charge gain gm exp(a u) / a and S = g_n C_dm^2 a (a + g_s / C_dm)^2 / (2 gm_pd^2 gm^2) with a = g_latch / C_out_dm. The tests hold the step-by-step integration to these within 0.2 %.

The equation leaves out flicker noise, which the single gamma takes in, the noise of the tail, the latch tail and the clock inverter, which reaches the two sides alike, and the coupling of the latch outputs back onto the Di nodes.

gamma is fitted once at tt, to the bench's total at 0.6525, 0.8 and 0.925 V in the geometric mean, and held at every corner and for every device. The nine-corner run below at commit f7a5598 gives 1.169 with `--fit-gamma`, which is `comparator.GAMMA`. The pair's part alone against the bench's preamplifier part would give 1.205. The same fits at the other corners, made only to see how well one value holds, give 1.06 (ff_n40_1v62) to 1.36 (ss_n40_1v62) for the total and 1.20 to 1.28 for the pair alone.

### Offset

The kit draws one threshold shift per device instance. For nfet_01v8 it is 3.356 mV / sqrt(l w mult) times a polynomial in 1/l and 1/w, for pfet_01v8 5.856 mV / sqrt(l w mult) alone. `devices.mismatch_expression` reads delvto from the kit's models and `threshold_sigma` takes its derivative in the normal draw, so the coefficients follow the kit's files. The input-referred offset of the pair is

sigma = sqrt(2) sigma_finger / sqrt(nf),

4.23 mV for four fingers of 5.00 by 0.15 um (5.99 mV per finger). The kit's mismatch only shifts thresholds, so the offset is the difference of the two sides' mean shifts at any bias and does not depend on the common mode. The bench's 40-sample Monte Carlo at tt in doc/comparator.md gives 4.0 mV at 0.9 V.

Magic extracts each finger as an instance of its own, so the fingers average. A netlist that gives the fingers with m, such as cells/comparator.spice, draws once for all of them and shows sqrt(nf) times this offset. For the first pair (1.25 by 0.15 um, four fingers) the check's offset deck with each side given as one instance with m=4, run once at tt outside the check at commit 299fbbd, gave 21.2 mV against 23.4 mV predicted for it.

The second stage adds its offset through the gain. A pulldown's threshold moves the Di voltage at which it balances its latch pfet by the same amount, and the latch pfet's threshold moves it by gm9 / gm13 times its own, both at the static trip point. With both stages the model gives 5.2 to 12.2 mV over the corners and common modes, largest at 125 C where the gain is lowest. This part is predicted only. A Monte Carlo of the dynamic offset (copies of the extracted cell with a search of the input that flips each decision) would check it.

### Energy per comparison

`comparator.energy` counts C VDD^2 for every node that swings once a comparison: both Di nodes, one latch output and one buffer output, half of Q and QB, CLK, clkb and lt, and the charge that the pair moves from the Di nodes onto its common source during the reset. At tt and 0.9 V the check below gives 257.1 fJ, of which the Di nodes 78.5, the common source 53.1, CLK 38.1, the latch output 30.9, the buffer output 18.1, clkb 17.3, lt 11.4 and Q 9.7 fJ. Crowbar current and leakage are left out.

`python3 -m segment_sizer.equations.comparator_check --energy` checks it with eight comparisons of half an LSB of alternating sign at 0.9 V on the extracted cell, integrating the energy drawn from VDD and delivered by the clock source over the last seven. It has no tolerance in this issue. The run below is the nine-corner run at commit f7a5598.

| Corner | Predicted (fJ) | ngspice from VDD (fJ) | From the clock (fJ) | Error |
|---|---|---|---|---|
| tt | 257.1 | 300.9 | 4.3 | +18.7 % |
| ss_n40_1v62 | 201.8 | 226.1 | 3.4 | +13.7 % |
| ss_125_1v62 | 226.1 | 275.9 | 3.7 | +23.7 % |
| ss_n40_1v98 | 296.5 | 344.9 | 5.1 | +18.0 % |
| ss_125_1v98 | 323.4 | 412.3 | 5.4 | +29.2 % |
| ff_n40_1v62 | 201.4 | 221.4 | 3.5 | +11.7 % |
| ff_125_1v62 | 220.3 | 277.6 | 3.7 | +27.7 % |
| ff_n40_1v98 | 293.0 | 328.9 | 5.1 | +14.0 % |
| ff_125_1v98 | 315.2 | 415.1 | 5.4 | +33.4 % |

The error is the ngspice total, VDD and clock, over the prediction less one. With the wider pair the model is low by 12 to 18 % when cold and by up to 33 % at 125 C, where leakage and the crowbar current of the latch grow. For the first pair it was low by 3 to 28 % (commit 299fbbd).

### ngspice check

`python3 -m segment_sizer.equations.comparator_check --corner tt --corner ss_125_1v62 --pending signoff/pending` needs the extracted comparator in build/extracted/comparator.spice (`signoff extract signoff/sar7.toml comparator`). At each corner it builds the device table if it is missing, reads the wiring from the extracted netlist, runs benches/noise.sp on the extracted cell through segment_sizer/spice.py and reads the gain and the noise at 0.6525, 0.8 and 0.925 V through the noise post's own functions (`noise.parse_points`, `probes.parse_probes`, `noise.load_parts`). The noise is the bench's total, sigma_mv's figure with the pair, the reset and the second stage. The offset deck holds 60 copies of the input pair and tail, each finger its own instance, with the Di nodes at 0.75 VDD under the kit's mismatch (seed 1). A servo sets each copy's input until its drain currents are equal, so one operating point per common mode gives every static offset, and the spread of the 60 is compared. The spread of 60 draws is known to about 9 %.

Gain, noise and offset must each agree within 20 % of the prediction. A miss is printed as a `model:EQUATION:GROUP:CORNER` row naming its worst common mode with both numbers, and the command exits with 3 unless that row is on the pending list. It also exits with 3 when a listed row no longer misses, and with 1 when ngspice fails, an output is missing or garbled, or the extracted netlist is missing. The noise rows are `model:noise:comparator:CORNER`. The command writes its tables to build/equations/comparator/table.md.

The command from empty build/devices and build/equations folders took 48.5 CPU-s at commit f7a5598 (user and system time of the command and its ngspice runs, /usr/bin/time on this machine, load average about 2.3 from other jobs) and 53.4 CPU-s on the working tree of commit e01aa6f. The tables below are those of the run at f7a5598. Every row met its tolerance at both corners.

| Corner | Input CM | Gain predicted | Gain ngspice | Error | Noise predicted (mV) | Noise ngspice (mV) | Error | Pair offset predicted (mV) | Monte Carlo (mV) | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6525 V | 9.311 | 9.149 | -1.74 % | 0.3197 | 0.3121 | -2.37 % | 4.232 | 4.232 | -0.00 % |
| tt | 0.8 V | 9.224 | 9.291 | +0.73 % | 0.3592 | 0.3553 | -1.09 % | 4.232 | 4.22 | -0.30 % |
| tt | 0.925 V | 9.158 | 9.26 | +1.11 % | 0.4134 | 0.4283 | +3.60 % | 4.232 | 4.217 | -0.36 % |
| ss_125_1v62 | 0.6525 V | 4.908 | 5.075 | +3.41 % | 0.4845 | 0.4712 | -2.76 % | 4.232 | 4.319 | +2.05 % |
| ss_125_1v62 | 0.8 V | 5.287 | 5.562 | +5.20 % | 0.5382 | 0.5397 | +0.28 % | 4.232 | 4.321 | +2.11 % |
| ss_125_1v62 | 0.925 V | 5.736 | 5.961 | +3.93 % | 0.5991 | 0.6203 | +3.54 % | 4.232 | 4.326 | +2.21 % |

The same run sets the model's parts of the noise beside the bench's (model / bench).

| Corner | Input CM (V) | Window T (ps) | Pair (mV) | Reset (mV) | Second stage (mV) |
|---|---|---|---|---|---|
| tt | 0.6525 | 472 / 504 | 0.303 / 0.298 | 0.049 / 0.047 | 0.089 / 0.079 |
| tt | 0.8 | 174 / 186 | 0.311 / 0.313 | 0.052 / 0.048 | 0.173 / 0.161 |
| tt | 0.925 | 111 / 114 | 0.317 / 0.335 | 0.054 / 0.051 | 0.259 / 0.262 |
| ss_125_1v62 | 0.6525 | 416 / 446 | 0.437 / 0.431 | 0.091 / 0.084 | 0.188 / 0.172 |
| ss_125_1v62 | 0.8 | 199 / 209 | 0.442 / 0.453 | 0.093 / 0.087 | 0.293 / 0.280 |
| ss_125_1v62 | 0.925 | 138 / 138 | 0.443 / 0.474 | 0.094 / 0.092 | 0.392 / 0.389 |

Without the second stage the model misses the bench's total at 0.925 V. The check at commit 60bb039, with the pair and the reset only, Ta as the window and gamma 1.437, gave +37 % at tt and +44 % at ss_125_1v62 there. The model's intermediate figures follow (model / bench), with its own Vstart and C dV / Id.

| Corner | Input CM (V) | Ta from CLK (ps) | Trip point (V) | Id (uA) | gm (uS) | Vstart (V) | C dV / Id (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.6525 | 418 / 440 | 1.260 / 1.268 | 22.21 / 22.75 | 447 / 461 | 1.843 | 317 |
| tt | 0.8 | 207 / 221 | 1.181 / 1.190 | 64.46 / 64.97 | 1156 / 1179 | 1.843 | 124 |
| tt | 0.925 | 158 / 166 | 1.117 / 1.133 | 103.94 / 104.33 | 1729 / 1760 | 1.842 | 85 |
| ss_125_1v62 | 0.6525 | 382 / 423 | 1.282 / 1.287 | 20.99 / 21.32 | 323 / 329 | 1.656 | 225 |
| ss_125_1v62 | 0.8 | 253 / 279 | 1.228 / 1.236 | 45.15 / 45.60 | 660 / 669 | 1.656 | 120 |
| ss_125_1v62 | 0.925 | 211 / 229 | 1.173 / 1.191 | 66.64 / 67.05 | 948 / 956 | 1.656 | 92 |

The bench's gain is the Di split over a single half-LSB step. Over the nine corners it lies between 3.9 % below and 8.3 % above the prediction, above it at 125 C.

#### The nine corners

These rows come from `python3 -m segment_sizer.equations.comparator_check --corner CORNER ... --fit-gamma --energy` at commit f7a5598, run as three commands of three corners side by side (92.1, 118.2 and 116.6 CPU-s, 5.4 CPU-minutes in all). Their tt and ss_125_1v62 rows equal the tables above. Every row met its tolerance but one, the noise at ss_n40_1v62 and 0.6525 V (+37.1 %). The next closest are the noise at ff_125_1v98 and 0.925 V (+12.3 %) and at ff_125_1v62 and 0.925 V (+10.6 %).

| Corner | Input CM | Gain predicted | Gain ngspice | Error | Noise predicted (mV) | Noise ngspice (mV) | Error | Pair offset predicted (mV) | Monte Carlo (mV) | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40_1v62 | 0.6525 V | 10.86 | 10.45 | -3.76 % | 0.2708 | 0.3713 | +37.09 % | 4.232 | 4.34 | +2.55 % |
| ss_n40_1v62 | 0.8 V | 10.89 | 10.66 | -2.11 % | 0.3145 | 0.3024 | -3.84 % | 4.232 | 4.314 | +1.94 % |
| ss_n40_1v62 | 0.925 V | 10.82 | 10.8 | -0.19 % | 0.4 | 0.3804 | -4.90 % | 4.232 | 4.308 | +1.78 % |
| ss_n40_1v98 | 0.6525 V | 14.09 | 13.56 | -3.73 % | 0.228 | 0.2513 | +10.18 % | 4.232 | 4.338 | +2.49 % |
| ss_n40_1v98 | 0.8 V | 13.35 | 13.01 | -2.56 % | 0.2465 | 0.2563 | +3.97 % | 4.232 | 4.311 | +1.86 % |
| ss_n40_1v98 | 0.925 V | 12.77 | 12.64 | -1.03 % | 0.2865 | 0.295 | +2.98 % | 4.232 | 4.303 | +1.67 % |
| ss_125_1v98 | 0.6525 V | 5.682 | 5.789 | +1.87 % | 0.4009 | 0.3903 | -2.63 % | 4.232 | 4.317 | +2.00 % |
| ss_125_1v98 | 0.8 V | 5.937 | 6.254 | +5.34 % | 0.4241 | 0.4284 | +1.03 % | 4.232 | 4.319 | +2.05 % |
| ss_125_1v98 | 0.925 V | 6.319 | 6.645 | +5.16 % | 0.4569 | 0.4798 | +5.02 % | 4.232 | 4.323 | +2.15 % |
| ff_n40_1v62 | 0.6525 V | 11.56 | 11.13 | -3.73 % | 0.2688 | 0.2672 | -0.61 % | 4.232 | 4.237 | +0.12 % |
| ff_n40_1v62 | 0.8 V | 11.24 | 11.06 | -1.62 % | 0.3418 | 0.3224 | -5.68 % | 4.232 | 4.221 | -0.26 % |
| ff_n40_1v62 | 0.925 V | 10.86 | 10.61 | -2.34 % | 0.4376 | 0.4033 | -7.85 % | 4.232 | 4.217 | -0.37 % |
| ff_125_1v62 | 0.6525 V | 4.866 | 5.264 | +8.19 % | 0.4883 | 0.4758 | -2.56 % | 4.232 | 4.215 | -0.42 % |
| ff_125_1v62 | 0.8 V | 5.133 | 5.559 | +8.29 % | 0.5616 | 0.5893 | +4.94 % | 4.232 | 4.214 | -0.43 % |
| ff_125_1v62 | 0.925 V | 5.374 | 5.685 | +5.78 % | 0.636 | 0.7034 | +10.59 % | 4.232 | 4.217 | -0.36 % |
| ff_n40_1v98 | 0.6525 V | 14.74 | 14.26 | -3.20 % | 0.2226 | 0.2421 | +8.76 % | 4.232 | 4.236 | +0.08 % |
| ff_n40_1v98 | 0.8 V | 14.08 | 13.7 | -2.67 % | 0.2553 | 0.2648 | +3.72 % | 4.232 | 4.22 | -0.30 % |
| ff_n40_1v98 | 0.925 V | 13.38 | 12.86 | -3.87 % | 0.3019 | 0.332 | +9.99 % | 4.232 | 4.214 | -0.42 % |
| ff_125_1v98 | 0.6525 V | 5.94 | 6.342 | +6.76 % | 0.3958 | 0.394 | -0.45 % | 4.232 | 4.213 | -0.46 % |
| ff_125_1v98 | 0.8 V | 6.155 | 6.66 | +8.20 % | 0.4339 | 0.4676 | +7.78 % | 4.232 | 4.212 | -0.48 % |
| ff_125_1v98 | 0.925 V | 6.436 | 6.804 | +5.73 % | 0.4777 | 0.5363 | +12.27 % | 4.232 | 4.214 | -0.42 % |

| Corner | Input CM (V) | Window T (ps) | Pair (mV) | Reset (mV) | Second stage (mV) |
|---|---|---|---|---|---|
| ss_n40_1v62 | 0.6525 | 1676 / 1719 | 0.262 / 0.264 | 0.043 / 0.043 | 0.053 / 0.257 |
| ss_n40_1v62 | 0.8 | 251 / 273 | 0.274 / 0.275 | 0.047 / 0.043 | 0.147 / 0.118 |
| ss_n40_1v62 | 0.925 | 125 / 131 | 0.287 / 0.303 | 0.051 / 0.047 | 0.274 / 0.226 |
| ss_n40_1v98 | 0.6525 | 1921 / 1982 | 0.223 / 0.228 | 0.031 / 0.031 | 0.036 / 0.100 |
| ss_n40_1v98 | 0.8 | 294 / 323 | 0.230 / 0.240 | 0.033 / 0.030 | 0.082 / 0.086 |
| ss_n40_1v98 | 0.925 | 144 / 159 | 0.242 / 0.262 | 0.036 / 0.032 | 0.148 / 0.133 |
| ss_125_1v98 | 0.6525 | 482 / 527 | 0.374 / 0.371 | 0.066 / 0.060 | 0.129 / 0.105 |
| ss_125_1v98 | 0.8 | 234 / 251 | 0.374 / 0.385 | 0.066 / 0.061 | 0.188 / 0.177 |
| ss_125_1v98 | 0.925 | 158 / 165 | 0.378 / 0.404 | 0.067 / 0.063 | 0.248 / 0.250 |
| ff_n40_1v62 | 0.6525 | 340 / 352 | 0.253 / 0.252 | 0.038 / 0.039 | 0.083 / 0.080 |
| ff_n40_1v62 | 0.8 | 112 / 117 | 0.268 / 0.269 | 0.043 / 0.040 | 0.208 / 0.173 |
| ff_n40_1v62 | 0.925 | 75 / 72 | 0.272 / 0.288 | 0.045 / 0.045 | 0.340 / 0.279 |
| ff_125_1v62 | 0.6525 | 208 / 222 | 0.424 / 0.416 | 0.082 / 0.077 | 0.229 / 0.217 |
| ff_125_1v62 | 0.8 | 122 / 123 | 0.431 / 0.436 | 0.085 / 0.083 | 0.350 / 0.388 |
| ff_125_1v62 | 0.925 | 94 / 90 | 0.433 / 0.456 | 0.086 / 0.089 | 0.458 / 0.528 |
| ff_n40_1v98 | 0.6525 | 389 / 409 | 0.215 / 0.220 | 0.028 / 0.027 | 0.051 / 0.097 |
| ff_n40_1v98 | 0.8 | 130 / 141 | 0.224 / 0.231 | 0.030 / 0.029 | 0.119 / 0.126 |
| ff_n40_1v98 | 0.925 | 83 / 86 | 0.231 / 0.247 | 0.032 / 0.030 | 0.192 / 0.220 |
| ff_125_1v98 | 0.6525 | 241 / 260 | 0.359 / 0.357 | 0.059 / 0.055 | 0.155 / 0.158 |
| ff_125_1v98 | 0.8 | 141 / 146 | 0.364 / 0.370 | 0.060 / 0.057 | 0.228 / 0.280 |
| ff_125_1v98 | 0.925 | 105 / 105 | 0.368 / 0.384 | 0.062 / 0.061 | 0.299 / 0.369 |

The pair's part agrees within 8 % everywhere and the window within 10 %. The second stage is where the model and the bench part ways. At 0.8 and 0.925 V it lies within about 20 % (19 % low at ff_125_1v98, 22 % high at ff_n40_1v62). At 0.6525 V it is a fifth to a half of the bench's at ss_n40_1v62, ss_n40_1v98 and ff_n40_1v98, where the latch waits longest for the Di nodes (Ta of 1.5 ns at ss_n40_1v62). At 1.98 V the pair dominates the total there, so only ss_n40_1v62 misses. The Monte Carlo draws the same devices at every corner, because the seed is the same and the kit's mismatch does not depend on the corner, so its rows are one sample of 60 seen nine times.

#### The miss at ss_n40_1v62 and 0.6525 V

On the hand-sized comparator the row was `model:noise:comparator:ss_n40_1v62  0.6525 V predicted 0.2708 mV, ngspice 0.3713 mV (+37.1 %, tolerance 20 %)`. On the optimised comparator (doc/comparator.md, Sizing) the nine-corner run of `python3 -m segment_sizer.equations.check --pending signoff/pending` on the tree of commit 5ce0d3c (doc/equations_tables.md) meets there, +7.5 % at 0.6525 V, and misses the noise at ff_n40_1v98 and 0.6525 V instead, +20.7 %, listed as model:noise:comparator:ff_n40_1v98. The study below is of the hand-sized table. The pair and reset parts agree, and the second stage is 0.053 mV in the model against 0.257 mV in the bench.

We looked into it with diagnostic runs outside the check, on the working tree of commit e01aa6f: copies of benches/noise.sp (not committed) that hold only 0.6525 V at ss_n40_1v62 and move the bench's second charge kick on outp from Ta (1.5 ns) to 0.75, 0.87, 1.13, 1.27 and 1.4 Ta. Each kick gives h_out exactly at its own time. The model's h_out comes from its node equations at commit f7a5598.

| Kick at (ns) | h_out / (dy/dx), direct kick (V/C) | The model's (V/C) | Bench's second stage with that kick (mV) |
|---|---|---|---|
| 1.125 | 3.52e12 | 1.28e9 | 0.103 |
| 1.300 | 3.65e12 | 4.55e10 | 0.215 |
| 1.500 | 1.16e11 | 5.67e11 | 0.257 |
| 1.700 | 8.47e11 | 1.33e12 | 0.299 |
| 1.900 | 4.74e11 | 6.28e11 | 0.310 |
| 2.100 | 4.62e11 | 1.65e11 | 0.306 |

From 1.7 ns on, the model's sensitivity to charge on a latch output is within a factor of 3 of the circuit's. Before 1.5 ns the circuit is 80 to 2700 times more sensitive than the model, whose pulldowns still hold the outputs there through their triode conductance (a net g_latch of -180 to -260 uS). The bench's own figure at this point also moves by a factor of 3 with the time of its second kick, because it interpolates h_out between two kicks and the direct kicks show that h_out does not follow one decaying or growing mode over 1.1 to 2.1 ns. Neither the model's latch nor the bench's interpolation follows this slow handoff, so the miss is the model's to carry, and the bench's figure at this point is known to no better than that factor.

### Use in the optimiser

`comparator.sized(devices.build(corner), sizes)` turns a size table into the devices at one corner, with the present layout's wiring unless another is given. `comparator.preamp(parts, cms, vdd, temp)` then gives per common mode the gain, the noise (`sigma` and its parts `sigma_thermal`, `sigma_reset`, `sigma_stage`), Ta from the clock edge (`window`), the pair's noise window (`noise_window`), the trip point and the mid-point figures. `comparator.offset` gives the offset with and without the second stage and `comparator.energy` the energy per comparison. A loop over the nine corners that calls `comparator.preamp` at three common modes took 4.6 CPU-s on the working tree that became commit 3d5b1ea (time.process_time, tables already built), against 2.1 CPU-s at commit b993f92, before the second stage. Nearly all of it is the device table's interpolation, 15 lookups for each of about 200 steps.

The model ends at the trip point and the latch's early regeneration, so the decision time after it (the rest of the regeneration and the output chain) is not in it. The wiring per net and the dummy rule belong to the present layout and must follow a layout that moves them. If the noise figure of benches/noise.sp changes, gamma must be fitted again at tt and the check run again at both corners.

## Checks in CI and characterisation

The CI part of the checks, `python3 -m segment_sizer.equations.check --corner tt --corner ss_125_1v62 --pending signoff/pending`, took 74 CPU-s (1.2 CPU-minutes, user and system time of the command and its ngspice runs from empty build/devices and build/equations folders) on the tree of commit d5f1a46 with the changes that became the next commit, against a budget of 3 CPU-minutes. The nine-corner run at commit d5f1a46 took 5.8 CPU-minutes, and its one miss was the comparator's noise at ss_n40_1v62 and 0.6525 V (Comparator, The nine corners). doc/equations_tables.md now holds the nine-corner run on the optimised comparator, on the tree of commit 5ce0d3c, which took 4.5 CPU-minutes. Its one miss, the noise at ff_n40_1v98 and 0.6525 V, is listed on signoff/pending.
