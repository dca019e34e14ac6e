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

The sizes are kept in cells/comparator.sizes, which the optimiser writes (Sizing, below). From it `segment-sizer netlist comparator` writes cells/comparator.spice and layout/comparator.tcl draws the layout.

| Group | Devices | Type | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|---|
| input | M1, M2 | nfet_01v8 | 1.565 | 0.15 | 4 |
| tail | M3 | nfet_01v8 | 0.46 | 0.155 | 1 |
| precharge | M4, M5 | pfet_01v8 | 0.42 | 0.15 | 1 |
| clock_n, clock_p | M6, M7 | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |
| latch_tail | M8 | pfet_01v8 | 0.62 | 0.15 | 2 |
| latch_p, latch_n | M9 to M12 | pfet_01v8, nfet_01v8 | 0.49, 0.84 | 0.15 | 1 |
| pulldown | M13, M14 | nfet_01v8 | 0.70 | 0.15 | 1 |
| buffer_n, buffer_p | M15 to M18 | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |
| sr_n, sr_p | M19 to M26 | nfet_01v8, pfet_01v8 | 0.84 | 0.15 | 1 |

The layout places every group but input, tail and latch_tail as a single finger, and both the netlister and the layout generator refuse a table that asks for more.

## Sizing

The sizes come from `segment-sizer size comparator --spec cells/comparator.spec`, which `make size` runs. It looks for the least energy per comparison at tt and 0.9 V that keeps the noise and decision rows with margin, and it writes cells/comparator.sizes and cells/comparator.spice, each with a first line that names the command. Neither `make` nor CI runs it. A spec that no size within the limits meets, or a spec file that is missing or cannot be read, ends the command with a message and exit status 1, and both files are left as they were.

cells/comparator.spec holds the limits, margins, variables and counts.

| Entry | Value |
|---|---|
| noise | sigma_mv at most 1.0 mV at every corner and at 0.6525, 0.725, 0.8, 0.86, 0.9 and 0.925 V, sized into the band 0.80 to 0.90 mV (10 to 20 % margin) with an aim of 0.88 mV |
| decision time | decision_ns at most 5.0 ns at every corner over the same common modes, accepted up to 4.5 ns, with an aim of 4.4 ns |
| objective | energy per comparison at tt and 0.9 V |
| variables | w, l and fingers of input, tail and latch_tail, w and l of precharge and latch_p, within cells/comparator.limits, with the pair's fingers in steps of 4 |
| counts | 600 size tables on the equations, 90 ngspice runs |

The decision row of signoff/sar7.toml holds 5 ns at all nine corners, so the spec holds it there too, not only at ss, -40 C, 1.62 V. Groups outside the variables keep the sizes of the starting table, which is the table in cells/comparator.sizes when the command starts.

### Equation stage

The fast model is the design equations (doc/equations.md) on the device tables in build/devices, with the extracted wiring of the hand-sized layout (WIRING in segment_sizer/equations/comparator.py). The noise is the equations' sigma with the preamplifier, reset and second-stage parts, at each of the six common modes. For the decision time the node equations run on past Ta until the higher latch output reaches VDD/2, and the output inverter and the SR latch are added, each moving its load by VDD/2 with its device's current at a gate of 0.75 VDD.

scipy's COBYLA minimises the energy over the widths and lengths, each on a log scale between its limits, with the finger counts held. The constraints are the noise and decision time at every common mode of the corners that come within 75 % of their aim, and always the worst corner of each. The result is rounded to the 0.005 um grid, moved back inside the aims a grid step at a time where rounding broke one, and then walked down a grid step at a time while the energy falls and every aim holds. After that each finger count is stepped once either way with the group's total width kept, and a step that lowers the energy and still meets is followed by another continuous stage. A group that misses with its width at the top of its range gets one step more fingers. A table that misses at a corner outside the constraints adds that corner, and the stage repeats, three times at most.

We use COBYLA because COBYQA, started from a table that missed its aims in the stand-in case of tests/test_optimise.py, shrank its trust region to the end and returned the starting point.

### Refinement with ngspice

Each table chosen by the equation stage is drawn with layout/comparator.tcl, extracted with `signoff extract` and run through benches/noise.sp and the energy deck of the comparator check (segment_sizer/equations/comparator_check.py) at all nine corners, four ngspice processes at a time. That is 18 ngspice runs a table. The starting table goes through the same runs first, as the reference.

After each table the equation stage runs again from it with that table's extracted wiring and two corrections per corner. ngspice's worst sigma over the equations' becomes a factor on the noise, and ngspice's longest decision time less the equations' is added to the decision time. The refinement stops at the first table whose worst sigma lies in the band with every decision time within 4.5 ns, or before a round would pass the count. The table with the least ngspice energy at tt among those in the band is written, or among those that meet when none lies in the band.

tests/test_optimise.py runs the same code on a stand-in for the equations whose optimum is known in closed form (tests/optimise_cases.py). It reaches that optimum from three starting tables, keeps every table it evaluates within the limits with the pair's fingers in fours, classes a spec 1 % past the least reachable noise or decision time as infeasible and one 1 % short of it as feasible, and checks the refinement's choice and count with recorded figures in place of ngspice. The command fails on a missing or garbled spec and on specs with a 0.01 mV noise limit or a 0.01 ns decision time, and leaves both files as they were.

With the real equations, cells/comparator.spec with its noise limit set to 0.01 mV ended after 149 model evaluations and 7.5 CPU-minutes with "no size within the limits meets ... the equations cannot evaluate the closest table found (ss_n40_1v62: the balanced latch does not regenerate within 10 ns)" and exit status 1, on commit 5192984, and left both files unchanged. With the decision time set to 0.5 ns it ended after 613 model evaluations and 37.4 CPU-minutes with "no size within the limits meets ... the closest table found reaches 2.332 mV at ff_n40_1v62 against 0.9 mV and 1.217 ns at ss_n40_1v62 against 0.45 ns", exit status 1 and both files unchanged. The count is checked between the steps of the equation stage, so the grid and finger steps can run a few tables past it, 13 in that run.

### Run

The committed table was made by `make size` on the tree of commit a976aac, started from the hand-sized table, and committed as 2c3e3e5. The run evaluated 301 size tables on the equations (1864 runs of one table at one corner) of the 600 allowed, and made 54 ngspice runs of the 90 allowed, 18 for the starting table and 18 for each of two rounds. It took 17.7 minutes of wall time and 23.6 CPU-minutes (user and system time of `make size` with its ngspice, Magic and extraction processes). The two equation stages took about 5 and 9 minutes, and each table's 18 ngspice runs about a minute.

| Round | Input pair (W x fingers) | Tail (W, L) | Latch tail (W x fingers) | latch_p (W) | Predicted worst sigma (mV) | ngspice worst sigma (mV) | Predicted longest decision (ns) | ngspice longest decision (ns) | ngspice energy at tt (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.70 x 4 | 0.61, 0.15 | 0.42 x 2 | 0.42 | 0.877 (ff_125_1v62) | 1.010 (ff_125_1v62) | 4.40 (ss_n40_1v98) | 4.18 (ss_n40_1v98) | 187.3 |
| 2 | 1.565 x 4 | 0.46, 0.155 | 0.62 x 2 | 0.49 | 0.878 (ff_125_1v62) | 0.822 (ff_125_1v62) | 4.40 (ss_n40_1v98) | 4.42 (ss_n40_1v98) | 194.6 |

Round 1 is the optimum of the equations alone. ngspice found it 15 % noisier than predicted at ff_125_1v62, past the accepted 0.9 mV. Round 2 is the optimum with round 1's corrections and wiring. It moves width from the pair and the tail into the latch tail and latch_p, and at ff_125_1v62 the second-stage part fell from 0.736 to 0.455 mV. The preamplifier part stayed at 0.67 mV, since the smaller tail lengthens the window from 103 to 129 ps and makes up for the narrower pair. It lies in the band and was written. At the nine corners the equations put the noise of both tables 7 to 21 % low and the decision time within 10 % either way.

The table below sets the starting table beside the sized one. Before and after are the ngspice runs of the `make size` run above, and the sized table's noise and decision time are also those of the sign-off run of commit 2c3e3e5 (Results, below), to every digit shown. The equations are the equation model alone on the sized table, with the hand layout's wiring and no correction. Energy is per comparison, from VDD and the clock at 0.9 V, sigma is the worst over the six common modes (0.925 V at every corner after) and the decision time is the longest.

| Corner | Energy before (fJ) | Energy after, equations (fJ) | Energy after (fJ) | Sigma before (mV) | Sigma after, equations (mV) | Sigma after (mV) | Decision before (ns) | Decision after, equations (ns) | Decision after (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 305.2 | 172.3 | 194.6 | 0.428 | 0.522 | 0.577 | 0.85 | 1.27 | 1.25 |
| ss_n40_1v62 | 229.5 | 135.6 | 144.8 | 0.380 | 0.499 | 0.581 | 2.25 | 4.27 | 4.08 |
| ss_125_1v62 | 279.5 | 145.9 | 170.9 | 0.620 | 0.709 | 0.759 | 1.04 | 1.30 | 1.38 |
| ss_n40_1v98 | 349.9 | 203.5 | 231.1 | 0.295 | 0.380 | 0.450 | 2.29 | 4.64 | 4.42 |
| ss_125_1v98 | 417.7 | 214.0 | 268.2 | 0.480 | 0.561 | 0.639 | 0.94 | 1.27 | 1.30 |
| ff_n40_1v62 | 224.8 | 136.0 | 143.4 | 0.407 | 0.522 | 0.603 | 0.69 | 1.26 | 1.20 |
| ff_125_1v62 | 281.3 | 144.1 | 177.8 | 0.703 | 0.767 | 0.822 | 0.62 | 0.72 | 0.80 |
| ff_n40_1v98 | 333.9 | 201.7 | 226.0 | 0.332 | 0.394 | 0.485 | 0.62 | 1.27 | 1.20 |
| ff_125_1v98 | 420.5 | 210.7 | 280.8 | 0.536 | 0.598 | 0.664 | 0.54 | 0.70 | 0.73 |

The equations' decision time at ss_n40_1v98 (4.64 ns) is past the 4.4 ns aim because it is the prediction of the equations alone with the hand layout's wiring, while round 2 was chosen with round 1's corrections and wiring.

The energy per comparison falls by 32 to 39 % at every corner. The equations put it 5 to 25 % below ngspice, most at 125 C and 1.98 V, and they leave out the crowbar current of the latch and the inverters. The starting table's own runs differ from the sign-off run of commit 9fc0f3d (Results of that commit) by -3 to +4 % in sigma, 0.703 against 0.676 mV at ff_125_1v62, on the layout that the generator draws now. We have not traced that difference.

### Hand-sized starting table

The optimiser's starting table is the hand design of commit 9fc0f3d. It was sized from first-order numbers and then stepped with the noise bench on Magic extractions of each candidate. Noise is worst at 125 C and at the top of the common-mode range, and the decision time is worst at ss, -40 C and the bottom of it.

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

The last row is the hand design. The 1.25 x 16 pair is as quiet, but its 32 extracted fingers make the noise run about a quarter slower, and the 5.00 x 4 pair keeps the device count of the first design and decides faster at ss_n40_1v98. A weaker latch tail made the second stage noisier and a stronger one changed little, so the tail and the latch tail stay as they were.

## Layout

layout/comparator.tcl draws every finger with the kit's device generators and routes with plain paint. With a finger count that is a multiple of 4 the input pair is laid out in common centroid in two columns with dummies at every end; any other count is drawn as one row with a dummy at each end. The pulldowns sit directly above the pair's drains, and the precharge devices sit beside them in their own n-well rings, so dip and din stay short. The latch, the output inverters and the SR latch follow upward, and the two halves mirror each other net for net. A substrate ring surrounds every NMOS region and an n-tap ring every PMOS region. All ports are labelled on metal in the top cell, and dip, din, outp and outn carry plain labels so that the bench can probe them.

In the sign-off run below the extracted wiring capacitance of the sized table is 1.87 fF on each Di node, 3.72 fF on each latch output and 2.57 fF on Q and QB, with the two halves within 0.5 %, and 2.06 fF on the tail. sn and rn differ (2.42 and 2.78 fF) because the clock inverter sits on one side. The cell measures 168.8 um2, against 300.5 um2 for the hand-sized table in the sign-off run of commit 9fc0f3d.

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
| offset_mv | preamplifier's static offset at 0.9 V, Di nodes held |
| dyn_offset_mv | spread of the preamplifier's static offset over the six common modes, Di nodes held |
| gain | least preamplifier gain over the range |
| ta_ns | shortest Ta over the range |
| decision_ns | longest decision time at a half-LSB step over the range |
| sigma_09_mv | preamplifier part alone at 0.9 V |
| sigma_hand_mv | equations (2) and (3) of the partial Vcm-switching paper at 0.9 V, with gamma = 1, gm from the same run and Ta as the window |

One noise run at tt of the hand-sized table takes 11.8 to 12.5 CPU-s at one thread (about 0.21 CPU-minutes), run alone from its folder of the sign-off run of commit 9fc0f3d. The bench and design before it took 9.1 to 9.8 CPU-s, run the same way and at the same time from the tt folder of the main checkout's sign-off run at commit 02ad656.

## Results

All figures below come from the whole `signoff run signoff/sar7.toml` made on commit 2c3e3e5, the sized table, on Magic's extraction (per-corner values read from build/signoff/sar7/spec/noise with the bench's post). Half an LSB is 11.95 mV. The parts are those of the worst common mode, and the window is the preamplifier window T there. The same table for the hand-sized design is in this file at commit 9fc0f3d.

| Corner | sigma_mv | Worst at (V) | Preamplifier (mV) | Reset (mV) | Second stage (mV) | Window (ps) | Least gain | Least Ta (ps) | decision_ns | sigma_hand_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.577 | 0.925 | 0.504 | 0.081 | 0.268 | 170 | 9.6 | 222 | 1.25 | 0.361 |
| ss_n40_1v62 | 0.581 | 0.925 | 0.462 | 0.079 | 0.343 | 202 | 10.3 | 303 | 4.08 | 0.313 |
| ss_125_1v62 | 0.759 | 0.925 | 0.670 | 0.121 | 0.335 | 219 | 7.4 | 316 | 1.38 | 0.460 |
| ss_n40_1v98 | 0.450 | 0.925 | 0.412 | 0.056 | 0.172 | 236 | 12.2 | 284 | 4.42 | 0.291 |
| ss_125_1v98 | 0.639 | 0.925 | 0.583 | 0.087 | 0.247 | 255 | 9.0 | 299 | 1.30 | 0.432 |
| ff_n40_1v62 | 0.603 | 0.925 | 0.464 | 0.080 | 0.377 | 112 | 9.8 | 171 | 1.20 | 0.313 |
| ff_125_1v62 | 0.822 | 0.925 | 0.672 | 0.130 | 0.455 | 129 | 6.6 | 189 | 0.80 | 0.480 |
| ff_n40_1v98 | 0.485 | 0.925 | 0.419 | 0.059 | 0.239 | 132 | 11.6 | 162 | 1.20 | 0.292 |
| ff_125_1v98 | 0.664 | 0.925 | 0.582 | 0.095 | 0.306 | 154 | 8.1 | 181 | 0.73 | 0.452 |

The noise row holds at every corner with at least 18 % margin, the worst being 0.822 mV at ff_125_1v62, and the decision row with 0.58 ns to spare, the longest being 4.42 ns at ss_n40_1v98. These decision times are with ideal sources on the inputs. On the DAC's floating top plates the kickback lowers the input common mode while the comparator evaluates, and at ss_n40_1v98 and 0.6525 V the decision time then passes 5 ns. The noise row's worst common mode is the top of the range at every corner. DRC, LVS and extraction passed for all four cells, and the quarter-width fault was caught (Fault, below).

In the sign-off run of commit 2c3e3e5 the noise_mc row was not measured: in the 40-sample Monte Carlo at tt the bench's post gave no value for samples 8 and 25, because at 0.6525 V the reference's latch split passed 50 mV too soon after the last output kick at Ta (81 and 21 ps after it, where 2.1 kick widths, 86 and 92 ps, are needed). The kicks are Ta/20 wide, and the sized pair and tail integrate for about 0.8 ns at tt and 0.6525 V, against 0.44 ns for the hand-sized table, so one secant step from the static offset left the reference too far from the trip point under those two draws. benches/noise.sp now takes up to three further secant steps, each with its own slope, until the reference's split stays under 50 mV for 3.5 kick widths past the last kick. With it, `signoff sim signoff/sar7.toml noise --corner tt --samples 40` on the working tree that followed the merge of the optimiser met the noise_mc row in all 40 samples, from 0.561 to 0.688 mV (sample 14), and left the nominal tt figure at 0.577 mV.

The smaller pair and latch raise the offset. The preamplifier's static offset at 0.9 V has a standard deviation of 10.0 mV over the 38 samples (from -25.6 to 25.8 mV), against 4.0 mV for the hand-sized table. The preamplifier's static offset, with the Di nodes held, moves by up to 1.18 mV over the range (sample 15, median 0.40 mV), so two samples miss the 1 mV of the stretch row on it, in that run and in the 40-sample run with the further secant steps (0.017 to 1.179 mV, samples 9 and 15 outside). The comparator's decision threshold, latch included, moves further and misses the 1 mV of the stretch row in most samples; our benches do not measure it. The stretch row gates nothing, and the optimiser holds neither offset, so the miss is listed as miss:dyn_offset_stretch on signoff/pending.

tests/test_noise.py holds the recorded tt run of the hand-sized table in tests/fixtures/noise_tt to four hand values at 0.9 V, each to a band that exposes a factor of 2.

| Figure | Bench | Hand value | Ratio | Band |
|---|---|---|---|---|
| preamplifier part | 0.329 mV | equations (2) and (3), gamma = 1, over the bench's window: 0.285 mV | 1.16 | 0.75 to 1.6 |
| window | 124 ps | dip capacitance times (VDD less the trip point) over the drain current: 88 ps | 1.41 | 0.85 to 2.4 |
| reset part | 0.051 mV | sqrt(2 kT / C_dip) over the transient's gain: 0.086 mV | 0.59 | 0.35 to 1.1 |
| gain | 9.27 | (gm/Id) dV: 11.2 | 0.83 | 0.6 to 1.4 |

## Decision time

The decision time of the noise bench is held to a hand value at one point, tt and 0.9 V, by benches/decision.sp and segment_sizer/analysis/decision.py, which `make characterise` runs on the extracted cell. The deck makes one timed step of half an LSB after an opposite decision and one small-signal run of the latch.

- Ta and the latch's starting imbalance, the output split outn - outp at Ta, come from the timed step.
- The latch's time constant comes from the small-signal run. The Di nodes are pulled to ground, which releases the pulldowns, and the latch outputs are tied at DC only, which holds the latch at its metastable point. A differential current into the outputs then sees 1/(gm - j w C), so its magnitude falls by 1/sqrt(2) at w = gm/C = 1/tau.
- The regeneration to VDD/2 takes tau ln(VDD/2 over the starting imbalance).
- The output inverter and the set-reset latch add their delay, from the latch output crossing VDD/2 to Q crossing it, read from the same timed step.

| Figure at tt, 0.9 V | Value |
|---|---|
| Ta | 174 ps |
| starting imbalance | 31.7 mV |
| released latch gm and C | 96.7 uS, 5.43 fF |
| tau | 56.2 ps |
| regeneration, tau ln(0.9 V / 31.7 mV) | 188 ps |
| hand value to the latch half point, against the timed step | 362 ps, against 317 ps |
| output chain | 202 ps |
| hand decision time | 565 ps |
| decision time of the noise bench at 0.9 V | 519 ps |

The figures are from `python3 -m segment_sizer.analysis.decision --corner tt` on the `signoff extract` netlist of commit 0206f7f. tests/test_decision.py holds the recorded run (tests/fixtures/decision_tt) to within 25 % of the hand value, both the latch half point of the timed step and the noise bench's decision time of the recorded sign-off run in tests/fixtures/noise_tt. A factor of 2, or a time read from the wrong clock edge, lies far outside. The hand value rests on the latch's metastable point, where its devices have the least gm of the regeneration. That is close at tt and 0.9 V, but at ss_n40_1v62 the same runs give a hand value of 1.67 ns against 0.83 ns, because there the latch's devices sit near threshold at the metastable point, so the check is held at tt only.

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

## Input capacitance

The DAC's top plate sees the gate of the input pair on each side. `make size` measures it on the extracted sized table at tt and 0.9 V with a 1 MHz differential input (capacitance_deck in segment_sizer/optimise/simulate.py), once with CLK held low and once with CLK high and both Di nodes held at the mid-integration point. Beside it are the device tables' gate capacitance of one side of the pair and the extracted wiring on INP, 3.92 fF, in which the INP to INN coupling counts twice as a differential input sees it.

| Phase | ngspice on the extraction (fF per side) | Device tables and wiring (fF per side) |
|---|---|---|
| tracking, CLK low | 8.79, with the common source at 0.708 V in the DC solution | 9.46 (5.54 and 3.92), with the common source where a 4 ns reset leaves it |
| evaluating | 11.05 | 11.06 (7.15 and 3.92) |

Over 0.6525 to 0.925 V at tt the device tables give the pair's gate 5.54 to 5.63 fF while tracking and 6.63 to 7.18 fF while evaluating, the most at the top of the range.

The DAC compiler's plan (EXTERNAL_LOAD in segment_sizer/dac/plan.py) takes 8 fF for the comparator and the sampling switch together, about 6 fF of it for the comparator. The sized comparator alone presents 8.8 fF per side while tracking and 11.1 fF while evaluating, 2.8 to 5.1 fF more than its share and more than the whole 8 fF before the switch is counted. The extracted wiring is most of the excess, so the top-plate gain of the plan must be recomputed with these figures. Until then the plan's figure is listed as model:dac:external_load on signoff/pending. The sampling bench, which loads the extracted cdac7 with the extracted comparator, gives a full-scale gain of 0.84 to 0.91 over the corners (doc/bootstrap.md, Results).

## Fault

tests/faults/quarter_input_pair.patch cuts the input pair to a quarter of its width. A quarter of the sized 1.565 um finger would be under the kit's 0.42 um, so the patch keeps the finger width and cuts the fingers from 4 to 1, which the generator draws as one row with a dummy at each end. In the sign-off run of commit 2c3e3e5 it raised sigma_mv to 1.121 mV at ff_125_1v62 and 1.040 mV at ss_125_1v62 (0.713 to 0.964 mV at the other corners, all at 0.925 V), so the noise row failed at two corners and the fault was caught. The fault also leaves the comparator without a decision within 10 ns at ss_n40_1v62 and ss_n40_1v98, which the fault's run reports but does not judge, because it simulates the noise row alone.
