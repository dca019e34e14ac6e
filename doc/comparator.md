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
| input | M1, M2 | nfet_01v8 | 1.25 | 0.15 | 4 |
| tail | M3 | nfet_01v8 | 1.00 | 0.15 | 1 |
| precharge | M4, M5 | pfet_01v8 | 0.42 | 0.15 | 1 |
| clock_n, clock_p | M6, M7 | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | 1 |
| latch_tail | M8 | pfet_01v8 | 1.00 | 0.15 | 1 |
| latch_p, latch_n | M9 to M12 | pfet_01v8, nfet_01v8 | 0.42 | 0.15 | 1 |
| pulldown | M13, M14 | nfet_01v8 | 1.00 | 0.15 | 1 |
| buffer_n, buffer_p | M15 to M18 | nfet_01v8, pfet_01v8 | 0.42 | 0.15 | 1 |
| sr_n, sr_p | M19 to M26 | nfet_01v8, pfet_01v8 | 0.42 | 0.15 | 1 |

## Noise bench

benches/noise.sp holds the comparator at six input common modes (0.6525, 0.725, 0.8, 0.86, 0.9 and 0.925 V, both ends of the range included) and makes four runs at each.

1. A DC sweep of the differential input with the Di nodes held at 0.75 VDD finds the preamplifier's static offset.
2. A transient of three clock cycles (4 ns reset, 10 ns evaluation) applies half an LSB above the offset, then half an LSB below, then above again. Half an LSB is 0.85 x 1.8 V / 128 = 11.95 mV, with the top-plate gain taken as 0.85. The first evaluation gives Ta, from the clock edge to the first latch output rising past 10 % of VDD, together with the Di common mode at that instant (the trip point) and the preamplifier gain (Di split over the input). The other two give the decision time, from the clock edge to Q crossing VDD/2.
3. A .noise analysis with CLK high and the Di nodes held at their mid-integration point, (VDD + trip point)/2, through 1 GH inductors, which resonate with the node capacitance below 100 Hz and leave the nodes open over the integrated band. The input-referred spectrum is written to a file.
4. A second DC sweep at the mid-integration point gives the static offset, gm and the drain current.

Under mismatch the latch moves the trip point away from the static offset, so the transient steps are moved by half an LSB at a time, up to an LSB either way, until one step gives a low decision and the other a high one. A step pair that never straddles the trip point, or decisions against the input's sense, count as no decision within the 10 ns window, and the decision time is then reported as 10 ns.

The post script (segment_sizer/analysis/noise.py) integrates the input-referred spectrum through the integrate-and-dump window of the preamplifier, |sinc(pi f Ta)|^2, from 10 kHz to 100 GHz. Above the first null the mean of the ripple, 1/(2 (pi f Ta)^2), is used because the logarithmic grid cannot resolve it. The 10 kHz start takes in the flicker noise of any record up to 100 us long. The reset (kT/C) noise of the two Di nodes, sqrt(2 kT / C) with C = gm Ta / gain, is referred to the input through the gain and added in quadrature.

| Figure | Meaning |
|---|---|
| sigma_mv | input-referred noise sigma, worst over the six common modes |
| sigma_cm_v | common mode of that worst point |
| offset_mv | static offset at 0.9 V |
| dyn_offset_mv | spread of the static offset over the six common modes |
| gain | least preamplifier gain over the range |
| ta_ns | shortest integration time over the range |
| decision_ns | longest decision time at a half-LSB step over the range |
| sigma_09_mv | integrated spectrum alone at 0.9 V, without the reset noise |
| sigma_hand_mv | equations (2) and (3) of the partial Vcm-switching paper at 0.9 V, with gamma = 1 and gm and Ta from the same run |

The latch's own noise is not in sigma_mv. The partial Vcm-switching paper (Section III-B) finds that it becomes noticeable at high common mode, where the preamplifier gain falls. This is listed as miss:noise_second_stage on signoff/pending until a transient-noise comparison is run.
