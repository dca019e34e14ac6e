# Comparator

The comparator is a double-tail dynamic comparator (Schinkel type) followed by output inverters and a NAND SR latch. It evaluates while CLK is high and resets while CLK is low, and Q holds the last decision through the reset phase. Q is high when INP is above INN.

## Circuit

The first stage is an integrating preamplifier. While CLK is low, M4 and M5 precharge the Di nodes (dip, din) to VDD. When CLK rises, the tail M3 turns on and the input pair M1 and M2 discharge dip and din at a rate set by their drain currents, so the differential input is integrated onto the Di capacitance. The second stage is a cross-coupled latch whose outputs (outp, outn) are held low by the pulldowns M13 and M14 while the Di nodes are high. As the Di nodes fall past the pulldown threshold the latch outputs are released and the latch, fed by M8 from the inverted clock, regenerates. M15 to M18 buffer the latch outputs onto the SR latch M19 to M26.

| Port | Direction | Description |
|---|---|---|
| CLK | input | high to evaluate, low to reset |
| INP, INN | analog input | differential input, common mode 0.6525 to 0.925 V |
| Q, QB | output | decision, held while CLK is low |
| VDD, VSS | supply | 1.62 to 1.98 V |

The sizes are kept in cells/comparator.sizes, from which `segment-sizer netlist comparator` writes cells/comparator.spice and layout/comparator.tcl draws the layout.

| Group | Devices | Type | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|---|
| input | M1, M2 | nfet_01v8 | 5.00 | 0.15 | 4 |
| tail | M3 | nfet_01v8 | 1.00 | 0.15 | 1 |
| precharge | M4, M5 | pfet_01v8 | 0.42 | 0.15 | 1 |
| clock_n, clock_p | M6, M7 | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |
| latch_tail | M8 | pfet_01v8 | 1.00 | 0.15 | 2 |
| latch_p, latch_n | M9 to M12 | pfet_01v8, nfet_01v8 | 0.84 | 0.15 | 1 |
| pulldown | M13, M14 | nfet_01v8 | 0.70 | 0.15 | 1 |
| buffer_n, buffer_p | M15 to M18 | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |
| sr_n, sr_p | M19 to M26 | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |

The layout places every group but input, tail and latch_tail as a single finger, and both the netlister and the layout generator refuse a table that asks for more.

## Sizing

The comparator is sized by hand from first-order numbers and then stepped with the noise bench on Magic extractions of each candidate. Noise is worst at 125 C and at the top of the common-mode range, and the decision time is worst at ss, -40 C and the bottom of it.

- The preamplifier contributes sigma^2 = 8 kT gamma / gm / (2 T) by equations (2) and (3) of the partial Vcm-switching paper, with T the time over which the pair integrates. T = C dV / Id from the discharge of the Di nodes, so gm T = (gm/Id) C dV. At tt and 0.9 V the extracted cell has gm = 1.65 mS and Id = 97 uA (gm/Id = 17.1), a dip capacitance of 12.9 fF and dV = VDD less the trip point = 0.66 V. That gives a discharge time of 88 ps, and the bench measures a window of 124 ps because the pair keeps integrating while the pulldowns hand the split over (Noise bench, below).
- The second stage is referred to the input through the Di split that the pulldowns see while they release the latch outputs. A wider pair adds drain capacitance to the Di nodes and lowers its current density. The Di nodes then fall more slowly through the pulldowns' active range, so the latch averages its own noise over a longer handoff, and the split it sees has grown further with the higher gm/Id. Both the preamplifier term and the second-stage term fall.
- The decision time at ss, -40 C and 0.6525 V is set by the pair's weak-inversion current against the Di capacitance. A wider pair is faster there because its current grows faster than its drain capacitance.
- A weaker pulldown (0.70 um) releases the latch outputs at a higher Di voltage, which shortens the integration at every common mode.

The first design (pair 1.25 x 4) was signed off at 0.82 mV with the preamplifier alone over Ta. With the second stage and the measured window it reaches 1.46 mV at ff_125_1v62 and 0.925 V, of which the second stage is 1.18 mV, so the pair was widened. Only the input pair, the tail and the latch tail were changed, at l = 0.15 and with the pair's fingers a multiple of 4, so that the layout generator draws the table. The candidates below were run on Magic extractions with benches/noise.sp and the kit's combined library at ff_125_1v62 (the noisiest corner) and ss_n40_1v98 (the slowest), outside signoff, during sizing.

| Input pair (W x fingers, um) | Latch tail (W x fingers, um) | Worst sigma at ff_125_1v62 (mV) | Second stage there (mV) | Worst decision at ss_n40_1v98 (ns) |
|---|---|---|---|---|
| 1.25 x 4 | 1.00 x 2 | 1.460 | 1.175 | 4.18 |
| 1.25 x 4 | 1.00 x 1 | 1.668 | 1.421 | 4.58 |
| 1.25 x 4 | 1.00 x 4 | 1.486 | 1.215 | 3.91 |
| 1.25 x 8 | 1.00 x 2 | 0.981 | 0.743 | 3.41 |
| 1.25 x 8 | 1.00 x 4 | 0.958 | 0.711 | 3.18 |
| 1.25 x 12 | 1.00 x 4 | 0.770 | 0.558 | 3.00 |
| 1.25 x 16 | 1.00 x 4 | 0.658 | 0.465 | 2.95 |
| 1.25 x 16 | 1.00 x 2 | 0.662 | 0.481 | 3.16 |
| 5.00 x 4 | 1.00 x 2 | 0.703 | 0.528 | 2.29 |

The last row is the design. The 1.25 x 16 pair is as quiet, but its 32 extracted fingers make the noise run about a quarter slower, and the 5.00 x 4 pair keeps the device count of the first design and decides faster at ss_n40_1v98. A weaker latch tail made the second stage noisier and a stronger one changed little, so the tail and the latch tail stay as they were.

## Layout

layout/comparator.tcl draws every finger with the kit's device generators and routes with plain paint. With a finger count that is a multiple of 4 the input pair is laid out in common centroid in two columns with dummies at every end; any other count is drawn as one row with a dummy at each end. The pulldowns sit directly above the pair's drains, and the precharge devices sit beside them in their own n-well rings, so dip and din stay short. The latch, the output inverters and the SR latch follow upward, and the two halves mirror each other net for net. A substrate ring surrounds every NMOS region and an n-tap ring every PMOS region. All ports are labelled on metal in the top cell, and dip, din, outp and outn carry plain labels so that the bench can probe them.

In the sign-off run below the extracted wiring capacitance is 2.42 fF on each Di node, 3.65 fF on each latch output and 2.56 fF on Q and QB, with the two halves within 0.5 %, and 3.96 fF on the tail. sn and rn differ (2.40 and 2.77 fF) because the clock inverter sits on one side. The cell measures 300.5 um2.

### Accepted sizes

cells/comparator.limits holds the sizes that the generator draws clean, group by group. The netlister and the generator both read it and refuse a size table outside it with a message that names the row, the group and its range. Both also refuse a limits table that is missing, garbled or reaches past the kit's legal sizes (w 0.42 to 28 um per finger, l 0.15 to 100 um, on the 0.005 um grid).

| Group | W per finger (um) | L (um) | Fingers |
|---|---|---|---|
| input | 0.42 to 5 | 0.15 to 1 | 1 to 16 |
| tail | 0.42 to 5 | 0.15 to 1 | 1 to 4 |
| precharge | 0.42 to 2 | 0.15 to 0.5 | 1 |
| latch_tail | 0.42 to 4 | 0.15 to 0.5 | 1 to 4 |
| latch_p, latch_n | 0.42 to 2 | 0.15 to 0.5 | 1 |
| clock_n | 0.42 to 2 | 0.15 to 0.3 | 1 |
| clock_p | 0.55 to 2 | 0.15 to 0.3 | 1 |
| pulldown, buffer_n, buffer_p, sr_n, sr_p | 0.42 to 2 | 0.15 to 0.3 | 1 |

The input pair, the tail, the precharge devices and the latch keep the ranges that the optimiser needs. The clock inverter, the pulldowns, the output inverters and the SR latch are held to 0.3 um in length. At 0.5 um, in runs that changed one group at a time, sr_n ran into the clock inverter beside it, and buffer_n, buffer_p, clock_n and clock_p each broke the column that they share with their partner in the other well. The pulldown and sr_p drew clean at 0.5 um on their own in those runs but were not run with other groups beyond 0.3 um, so they are held there too. A clock_p under 0.55 um brings its CLK and clkb wires in metal3 closer than 0.3 um. The two tables of the review's random draw, sr_n and buffer_p at l = 0.60 um, are therefore refused.

We chose the ranges from signoff drc and lvs runs outside CI on the working tree that became commit c7369ee: runs that changed one group at a time, 179 tables that step the latch devices and the latch tail through their ranges, and 560 seeded random tables within the ranges (100 that vary only the groups named above for the optimiser, 460 that vary every group). All 739 passed in the final runs. These tables are not committed.

### Boundary tables

Three tables in tests/cases/sizes cover the ends of every range. boundary_max puts every group at its longest l, widest w and most fingers at once, and boundary_min every group at its shortest l, narrowest w and one finger. boundary_odd keeps every group at its longest and widest with one finger fewer (input 15, tail 3, latch tail 3), which draws the input pair as one row and the tail and latch tail with an odd count. `make` draws them as the cells comparator_max, comparator_min and comparator_odd, with their schematics in build/spice, and signoff/sar7.toml lists them beside the comparator, so every sign-off run checks their DRC, LVS and extraction.

In `signoff run signoff/sar7.toml --only drc,lvs,pex` at commit c7369ee all four cells passed DRC, LVS and extraction, and `signoff extract` gave the comparator the same netlist, line for line, as at commit 65eca55.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| comparator | 174.7 | 42.3 |
| comparator_max | 804.0 | 110.7 |
| comparator_min | 131.5 | 33.7 |
| comparator_odd | 1600.0 | 154.8 |

### Generator notes

- Magic names a generated device by a 30-bit hash of its parameters and paints a second device whose name collides into the first one's cell, so both come out as the union of the two. A 0.70 um pulldown and a 0.60 um latch_n collide this way. The generator renames the earlier cell before it makes the new one and checks the parameters of every device cell it gets (tests/cases/sizes/colliding_cells.sizes).
- Magic bridges the p and n implants of two rows that stand 0.55 um apart, and the bridges can leave gaps of 0.375 um, under the 0.38 um rule, which only the KLayout deck reports. The two devices of the latch_n row, and of the latch_p row, therefore line up on the edge that faces the next row, and the narrower one's gate contact moves out to the wider one's contact line. With more than two latch tail fingers the latch tail row and the latch_p row stand 0.64 um apart, where no bridge forms.
- A latch tail wider than the latch_p pair moves the output inverters and the clock inverter outward, and if it reaches the sr_p set contact, that contact moves onto the set wire one row higher.

## Noise bench

benches/noise.sp holds the comparator at six input common modes (0.6525, 0.725, 0.8, 0.86, 0.9 and 0.925 V, both ends of the range included) and makes these runs at each.

1. A DC sweep of the differential input with the Di nodes held at 0.75 VDD finds the preamplifier's static offset.
2. A transient of three clock cycles (4 ns reset, 10 ns evaluation) applies half an LSB above the offset, then half an LSB below, then above again. Half an LSB is 0.85 x 1.8 V / 128 = 11.95 mV, with the top-plate gain taken as 0.85. The first evaluation gives Ta, from the clock edge to the first latch output rising past 10 % of VDD, together with the Di common mode at that instant (the trip point) and the preamplifier gain (Di split over the input). The other two give the decision time, from the clock edge to Q crossing VDD/2.
3. Seven short evaluations from a settled reset probe the latch's small-signal sensitivities (below).
4. A .noise analysis with CLK high and the Di nodes held at their mid-integration point, (VDD + trip point)/2, through 1 GH inductors, which resonate with the node capacitance below 100 Hz and leave the nodes open over the integrated band. The input-referred spectrum is written to a file.
5. A second DC sweep at the mid-integration point gives the static offset, gm and the drain current.
6. Four .noise analyses of the second stage, with the Di nodes clamped through 1 ohm and the latch outputs held through 1 GH inductors at the states that the probe reference passes at Ta/2, Ta, 3Ta/2 and 5Ta/2. Each refers the noise of the pulldowns and the latch to a current injected at outp.

Under mismatch the latch moves the trip point away from the static offset, so the transient steps are moved by half an LSB at a time, up to an LSB either way, until one step gives a low decision and the other a high one. A step pair that never straddles the trip point, or decisions against the input's sense, count as no decision within the 10 ns window, and the decision time is then reported as 10 ns.

### Sensitivity probes

The decision is the sign of the latch split y = outp - outn once the latch has regenerated. For small disturbances y is linear in each of them, so a noise current i(t) injected at a node contributes y = integral of h(t) i(t) dt, where h(t) is the latch split per coulomb put on that node at time t. A white current of one-sided density S then gives a variance (S/2) integral h^2 dt, and dividing by dy/dx, the split per volt of input, refers it to the input. The probes measure h and dy/dx.

Each probe run starts with CLK low and the circuit at its DC reset state, and CLK rises at 0.3 ns. The runs are a reference, a 20 uV input step, a 5 aC charge kick on dip at Ta/2, and 5 aC kicks on outp at Ta/2 and Ta. Every run carries every pulse, at zero where it is not the probe, so that all runs take the same breakpoints. The input step comes at the top of the clock edge, before the tail conducts, because two runs that differ through the clock edge itself differ by femtoseconds of timing, which the latch turns into about 0.1 mV of split. Two pilot runs at the static offset first place the reference on the trip point by a secant step taken where the pilot's split reaches 50 mV. By then the latch regenerates, so the step also takes in the latch's own offset, which under mismatch can put the trip point more than half an LSB away from the static offset. The differences against the reference are read at tobs, the last instant at which every run's split is still under 50 mV.

- dy/dx is the step's response over the step.
- h_dip is the dip kick's response per coulomb. The kick also gives the dip capacitance, C_dip = q over the drop of dip right after the kick.
- h_out is exact at the two kick times. Between and after them it follows from the kick's own response, which the latch carries with its own decay and growth, so h_out(t) = h_out(kick) dy(just after the kick) / dy(t). Before Ta/2 it rises linearly from zero at the clock edge, and beyond tobs it decays at the regeneration time constant that the step's response shows just before tobs.

### Figures

The post script (segment_sizer/analysis/noise.py with segment_sizer/analysis/probes.py) adds three parts in quadrature.

- Preamplifier. The pair's noise enters as charge on the Di nodes, so with the pair at its mid-integration gm the input-referred variance is that of an integrate-and-dump over T = (dy/dx) / (h_dip gm), the time over which the pair at that gm gives the measured sensitivity. The input-referred spectrum is integrated through |sinc(pi f T)|^2 from 10 kHz to 100 GHz, with the mean of the ripple, 1/(2 (pi f T)^2), above the first null because the logarithmic grid cannot resolve it. The 10 kHz start takes in the flicker noise of any record up to 100 us long.
- Reset. The kT/C charge frozen on each Di node at the end of reset, sqrt(kT C_dip), acts through h_dip, so the input-referred sigma is sqrt(2 kT C_dip) h_dip / (dy/dx).
- Second stage. Each of the four second-stage spectra acts on its own stretch of h_out, split halfway between the states, through its white floor: (S/2) times the integral of h_out^2 over the stretch. The excess over the floor is flicker noise, slow against the evaluation, so the largest excess of any state acts through the whole h_out with its Fourier transform. The sum over dy/dx^2 is the second stage's input-referred variance.

| Figure | Meaning |
|---|---|
| sigma_mv | input-referred noise sigma, worst over the six common modes |
| sigma_cm_v | common mode of that worst point |
| sigma_preamp_mv, sigma_reset_mv, sigma_stage2_mv | the three parts at that point |
| window_ps | the preamplifier window T at that point |
| offset_mv | static offset at 0.9 V |
| dyn_offset_mv | spread of the static offset over the six common modes |
| gain | least preamplifier gain over the range |
| ta_ns | shortest Ta over the range |
| decision_ns | longest decision time at a half-LSB step over the range |
| sigma_09_mv | preamplifier part alone at 0.9 V |
| sigma_hand_mv | equations (2) and (3) of the partial Vcm-switching paper at 0.9 V, with gamma = 1, gm from the same run and Ta as the window |

One noise run at tt takes 11.8 to 12.5 CPU-s at one thread (about 0.21 CPU-minutes), run alone from its folder of the sign-off run below. The bench and design before it took 9.1 to 9.8 CPU-s, run the same way and at the same time from the tt folder of the main checkout's sign-off run at commit 02ad656.

## Results

All figures below come from the whole `signoff run signoff/sar7.toml` made in the working tree that became commit 9fc0f3d, on Magic's extraction (per-corner values from build/signoff/sar7/spec/noise). Half an LSB is 11.95 mV. The parts are those of the worst common mode, and the window is the preamplifier window T there.

| Corner | sigma_mv | Worst at (V) | Preamplifier (mV) | Reset (mV) | Second stage (mV) | Window (ps) | Least gain | Least Ta (ps) | decision_ns | sigma_hand_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.428 | 0.925 | 0.335 | 0.051 | 0.262 | 114 | 9.1 | 166 | 0.85 | 0.240 |
| ss_n40_1v62 | 0.379 | 0.925 | 0.303 | 0.047 | 0.223 | 131 | 10.4 | 218 | 2.28 | 0.200 |
| ss_125_1v62 | 0.613 | 0.925 | 0.474 | 0.092 | 0.377 | 139 | 5.1 | 230 | 1.04 | 0.322 |
| ss_n40_1v98 | 0.295 | 0.925 | 0.262 | 0.032 | 0.133 | 159 | 12.7 | 195 | 2.31 | 0.191 |
| ss_125_1v98 | 0.477 | 0.925 | 0.405 | 0.064 | 0.245 | 165 | 5.8 | 196 | 0.95 | 0.317 |
| ff_n40_1v62 | 0.414 | 0.925 | 0.288 | 0.045 | 0.294 | 72 | 10.6 | 129 | 0.68 | 0.191 |
| ff_125_1v62 | 0.676 | 0.9 | 0.451 | 0.087 | 0.496 | 94 | 5.3 | 146 | 0.62 | 0.321 |
| ff_n40_1v98 | 0.342 | 0.925 | 0.247 | 0.030 | 0.235 | 87 | 12.8 | 114 | 0.61 | 0.181 |
| ff_125_1v98 | 0.520 | 0.925 | 0.385 | 0.061 | 0.344 | 105 | 6.4 | 126 | 0.54 | 0.311 |

The noise row holds at every corner with at least 32 % margin, the worst being 0.676 mV at ff_125_1v62. With the second stage in, the worst common mode is now the top of the range at every corner, where the pair integrates for the shortest time and the gain is least. In the 40-sample Monte Carlo at tt, sigma_mv ranges from 0.398 to 0.570 mV (sample 37, at 0.6525 V) and the longest decision time is 0.96 ns. The static offset at 0.9 V has a standard deviation of 4.0 mV (from -8.7 to 9.6 mV). The dynamic offset over the range is at most 0.21 mV (median 0.05 mV), so the stretch row on it is met.

tests/test_noise.py holds the recorded tt run in tests/fixtures/noise_tt to four hand values at 0.9 V, each to a band that exposes a factor of 2.

| Figure | Bench | Hand value | Ratio | Band |
|---|---|---|---|---|
| preamplifier part | 0.329 mV | equations (2) and (3), gamma = 1, over the bench's window: 0.285 mV | 1.16 | 0.75 to 1.6 |
| window | 124 ps | dip capacitance times (VDD less the trip point) over the drain current: 88 ps | 1.41 | 0.85 to 2.4 |
| reset part | 0.051 mV | sqrt(2 kT / C_dip) over the transient's gain: 0.086 mV | 0.59 | 0.35 to 1.1 |
| gain | 9.27 | (gm/Id) dV: 11.2 | 0.83 | 0.6 to 1.4 |

## Known-input check

The transient estimate in issue 9 fed white noise of known density into the input, with the devices quiet, and found 26 % more than the |sinc(pi f Ta)|^2 window predicts. We repeated the check with the input mode of `make characterise` (below). The differential input carries trrandom white noise of the density that the bench's window T turns into 1 mV, and the devices carry no noise. The predictions use the post's own integration, with the 10 ps hold of the source taken into account.

| Point | Measured sigma (mV, 95 % interval) | Predicted over T (mV) | Predicted over Ta (mV) |
|---|---|---|---|
| tt, 0.9 V | 0.921 (0.845 to 1.005) | 0.988 (T = 124 ps) | 0.837 (Ta = 174 ps) |
| ss_125_1v62, 0.6525 V | 0.781 (0.713 to 0.858) | 0.997 (T = 446 ps) | 1.026 (Ta = 423 ps) |

The 26 % does not reproduce. Against the prediction over Ta, the measurement lies 10 % above it at tt (its interval 1 to 20 % above) and 24 % below it at ss_125_1v62, 0.6525 V. Ta runs from the clock edge until the latch outputs leave ground, while the comparator listens to its input from the moment the tail conducts until the pulldowns have handed the Di split over. At tt the late start weighs more, and at the hot, low-common-mode point the late and slow handoff does.

The post therefore no longer uses Ta. Its window T is the area of the comparator's input weighting, taken at the pair's mid-integration transconductance, and it predicts the tt run within its interval. A weighting with a soft end carries less white noise than a rectangle of the same area, so T errs on the safe side, and most where the handoff is slowest. At ss_125_1v62 and 0.6525 V the known input gives 22 % less than T predicts. Where the pair's transconductance is steady over the window, its own noise sees the same weighting, so the preamplifier part of sigma_mv is likely high by a similar amount at the slow points. We have not measured that part on its own.

## Transient-noise characterisation

`make characterise` extracts the comparator with `signoff extract` and runs segment_sizer/analysis/characterise.py on build/extracted/comparator.spice with the kit's combined library. It is not part of `make check`. At each point it does the following.

1. It runs benches/noise.sp at the point's corner and takes the bench's figure and states at the point's common mode.
2. It sizes the trrandom sources of benches/comparator_noise.inc from those states. Each device carries white noise of density 4kT gamma gm with gamma = 1.3, held for 10 ps, with gm summed over the device's fingers at the operating point of its active phase: M1 and M2 at the mid-integration point, the pulldowns M13, M14 and the latch p M9, M10 at the state of Ta, where the latch takes the Di split over, and the latch n M11, M12 at the state of 5Ta/2, while it regenerates. Each source runs only while its device conducts, because a source left on would keep pushing noise into the latch after a pulldown has let go. The pair runs while CLK is high, the latch p while CLK is high and its gate is 0.4 V below lt, the pulldowns while CLK is high and their Di gate is above 0.4 V, and the latch n once the opposite output is above 0.4 V.
3. It finds the noiseless trip point with a staircase of 33 levels 0.25 mV apart.
4. It runs 1440 evaluations on the noise bench's clock (4 ns reset, 10 ns evaluation), spread over nine input levels 0.6 times the expected sigma apart around the trip point, in four ngspice processes with seeds 1000 to 1003 and shuffled orders. Q is read 9.75 ns into each evaluation.
5. A probit fit gives sigma, and the profile likelihood its 95 % interval (segment_sizer/analysis/probit.py).

The input mode leaves the devices quiet and drives the input with white noise (Known-input check, above), and the stage mode keeps only the sources of the pulldowns and the latch.

The runs below are those of `make characterise` at commit 9fc0f3d. They took 65.6 minutes of wall time and 227 CPU-minutes in all, 41.5 to 52.9 CPU-minutes a point.

| Point | Sources | Transient noise sigma (mV, 95 % interval) | Bench at that point (mV) | Bench part with the same sources (mV) |
|---|---|---|---|---|
| tt, 0.9 V | all | 0.426 (0.392 to 0.464) | 0.404 | 0.404 |
| ss_125_1v62, 0.6525 V | all | 0.516 (0.476 to 0.563) | 0.471 | 0.471 |
| tt, 0.9 V | pulldowns and latch | 0.197 (0.180 to 0.215) | 0.404 | 0.229 (second stage) |

Beside sigma_mv, the comparator's transient noise is 0.426 mV at tt and 0.9 V and 0.516 mV at ss_125_1v62 and 0.6525 V. The bench lies within the interval at tt and 1 % below it at ss_125_1v62, well inside the 20 % that would call for a model: row on signoff/pending. The second stage on its own agrees to 16 %. The two methods differ in what they hold: the bench carries the kit's own channel noise, its flicker noise and the reset noise, and refers them through its measured sensitivities, while the transient sources are white, with gamma = 1.3, and sized at one operating point for each phase. The bench's window errs on the safe side at ss_125_1v62 (Known-input check), and the transient's phase-sized sources likely do too, because the pair's source runs from the clock edge while the tail current is still building up. The agreement there therefore does not measure either error.

tests/test_characterise.py holds the recorded reports in tests/fixtures/characterise against the bench: the two totals to 0.6 to 1.6 of the transient figure, the second stage to 0.65 to 2.0, and the known input at tt to 0.75 to 1.2 of its prediction over the window.

### Sources in other benches

benches/comparator_noise.inc holds the sources as one subcircuit that any deck can instantiate beside the comparator on its inner nets, with the gm of each device, the temperature and the step as parameters. The FFT bench will use it the same way.

    .include benches/comparator_noise.inc
    xnoise clk vdd xdut.dip xdut.din xdut.tail xdut.outp xdut.outn xdut.lt vss comparator_noise
    + gm_m1=1.66m gm_m2=1.66m gm_m9=168u gm_m10=168u gm_m11=109u gm_m12=109u gm_m13=64.5u gm_m14=64.5u
    + gamma=1.3 temp=27 ts=10p

The values shown are those of the tt run above (build/characterise/tt_devices_0.9/report.json lists every point's). The steps start ts/3 late so that none falls on a clock edge, where ngspice stops with a timestep too small.

## Fault

tests/faults/quarter_input_pair.patch cuts the input pair to a quarter of its width, from 5.00 to 1.25 um a finger, which is the first design's pair. In the same sign-off run it raised sigma_mv to 1.425 mV at ff_125_1v62 (1.236 at ss_125_1v62, 1.199 at ff_n40_1v62, 1.040 at ff_125_1v98, all at 0.925 V), so the noise row failed at four corners and the fault was caught.
