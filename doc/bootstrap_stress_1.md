# Stress attempt 1: wider control chain, boost nearer the floor

## Change

At commit 223a501 the four 1.98 V corners missed stress_v by 0.09 to 0.11 V. The worst pairs were on the control chain (hold7 against track6 on M28 and M29, hold3 and track2 against VSS), where the nets pass their rails as the inverters switch and as the bottom plate and the well, which load hold1 and hold7 through M4, M6 and M7, couple into them. The devices on the gate and the top plate reached 2.05 V.

- The chain's inverters were made twice as wide (logic 0.84 and 1.68 um, driver 1.68 and 3.36 um, lengths unchanged), so that each net is held harder against the edges that couple into it. In ngspice runs of the schematic at ss_n40_1v98 and ff_n40_1v98, longer channels (0.3 and 0.5 um) made the chain worse (2.13 to 2.43 V), because the device that holds a net in its linear region couples its whole channel to the net, and a weaker first bottom-plate device (M6 at 0.42 um) moved the worst pair to bot against hold1 at 2.12 V.
- The boost capacitor was sized 0.005 above the 0.9 floor instead of 0.02 (RATIO_MARGIN in segment_sizer/bootstrap.py), so that the boosted devices sit lower in the steady phase. `segment-sizer size bootstrap --extracted build/extracted/bootstrap.spice`, repeated on the redrawn cell until the side stayed put, gave a 13.24 um capacitor (358 fF) with a least ratio of 0.9051 at ff_125_1v62 and 1.6 V.

The cell is commit 7e475a4.

## Run

`signoff run signoff/sar7.toml --only drc,lvs,pex -j 1` on the working tree of commit 7e475a4 passed DRC, LVS and extraction on every cell, the bootstrap cell at 601.8 um2. The figures are from `signoff sim signoff/sar7.toml sampling --corner C --samples 0` at each corner on the same tree, on the extracted bootstrap, cdac7 and comparator.

| Corner | sndr_db | hold_error_lsb | stress_v | Worst device, terminals | boost_ratio (least, largest) |
|---|---|---|---|---|---|
| tt | 72.94 | 0.076 | 1.876 | M8, top to gate | 0.927, 0.951 |
| ss_n40_1v62 | 69.30 | 0.066 | 1.762 | M18, hold3 to VSS | 0.932, 0.958 |
| ss_125_1v62 | 68.93 | 0.076 | 1.710 | M18, hold3 to VSS | 0.926, 0.958 |
| ss_n40_1v98 | 73.01 | 0.065 | 2.063 | M16, track2 to VSS | 0.939, 0.959 |
| ss_125_1v98 | 74.35 | 0.073 | 2.055 | M18, hold3 to VSS | 0.934, 0.958 |
| ff_n40_1v62 | 73.26 | 0.088 | 1.715 | M16, track2 to VSS | 0.916, 0.944 |
| ff_125_1v62 | 72.72 | 0.087 | 1.687 | M18, hold3 to VSS | 0.906, 0.940 |
| ff_n40_1v98 | 73.20 | 0.088 | 2.052 | M8, top to gate | 0.925, 0.948 |
| ff_125_1v98 | 77.01 | 0.087 | 2.052 | M4, well to hold7 | 0.915, 0.943 |

## What it taught

stress_v fell by 0.014 to 0.029 V at the 1.98 V corners and still misses by 0.07 to 0.08 V. sndr_db and hold_error_lsb stay met, the SNDR 4.6 to 7.8 dB better than before, and the least boost ratio is 0.906.

The worst pairs are spread over the chain and the boosted nets within 20 mV of each other, so no single net sets the figure. M8 and M9 see top against gate at 2.05 to 2.06 V. A short ngspice run of the extracted cell at ss_n40_1v98, with 175 fF ideal loads in place of the array, places that peak 0.3 ns after TRK starts to rise. We took it to be the pass device's gate (pgate), pulled down fast through M11, coupling the switch gate below VSS through M9 while the top plate still stands at VDD, and made that the next attempt's target. The run did not separate the two nets' shares.
