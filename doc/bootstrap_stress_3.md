# Stress attempt 3: loaded control chain

## Change

On top of attempt 2, every net of the control chain that had no load now carries one. Five more delay devices (M30 to M34, nfet_01v8 2 by 2 um, gate on the net, the rest on VSS) load hold1, track2, hold3, track4 and hold7, as M24 and M27 already loaded hold5 and track6. An edge that couples into a net through a gate-drain capacitance then moves it less, and each net's own edges are slower. The layout places each new device beside its inverter in the n row. In ngspice runs of the schematic at ss_n40_1v98 and ff_n40_1v98 with 175 fF ideal loads, the loaded nets came to 1.993 to 1.999 V while the slower sequence raised others, so the extracted cell had to decide.

The capacitor stays at 13.24 um. `segment-sizer size bootstrap --extracted` on this cell measured a least ratio of 0.9103 (ff_125_1v62, 1.6 V), and the table keeps the side by hand as attempt 2 explains.

## Run

`signoff run signoff/sar7.toml --only drc,lvs,pex -j 1` on the working tree that became the commit of this record passed DRC, LVS and extraction on every cell, the bootstrap cell at 843.4 um2 with 35 devices. The figures are from `signoff sim signoff/sar7.toml sampling --corner C --samples 0` at each corner on the same tree, on the extracted bootstrap, cdac7 and comparator.

| Corner | sndr_db | hold_error_lsb | stress_v | Worst device, terminals | boost_ratio (least, largest) |
|---|---|---|---|---|---|
| tt | 61.33 | 0.100 | 1.834 | M6, bot to hold1 | 0.928, 0.953 |
| ss_n40_1v62 | 56.96 | 0.109 | 1.669 | M15, hold1 to VDD | 0.931, 0.958 |
| ss_125_1v62 | 57.65 | 0.134 | 1.658 | M6, bot to hold1 | 0.928, 0.960 |
| ss_n40_1v98 | 67.75 | 0.088 | 2.016 | M29, hold7 to VDD | 0.939, 0.959 |
| ss_125_1v98 | 70.20 | 0.079 | 2.023 | M6, bot to hold1 | 0.936, 0.960 |
| ff_n40_1v62 | 57.74 | 0.131 | 1.655 | M29, hold7 to VDD | 0.917, 0.946 |
| ff_125_1v62 | 58.56 | 0.103 | 1.653 | M6, bot to hold1 | 0.912, 0.946 |
| ff_n40_1v98 | 69.25 | 0.088 | 2.023 | M29, hold7 to VDD | 0.925, 0.948 |
| ff_125_1v98 | 71.13 | 0.087 | 2.021 | M6, bot to hold1 | 0.920, 0.948 |

Top against gate on M8 and M9 is 2.016, 2.012, 2.014 and 2.005 V at ss_n40_1v98, ss_125_1v98, ff_n40_1v98 and ff_125_1v98.

## What it taught

stress_v fell to 2.016 to 2.023 V at the 1.98 V corners, 0.04 to 0.05 V below attempt 1, the best of the three, and still 36 to 43 mV over. The worst pairs are now a rail-to-rail net against the other rail: hold7 against VDD on M29 (hold7 below VSS), and bot against hold1 on M6. The price is the SNDR at 1.62 V, which fell to 56.96 dB at ss_n40_1v62, 2 dB above the row. We expect that the slower chain boosts the switch later in the track window, but did not trace it. Loading further would trade the remaining margin of sndr_db for tens of millivolts, and no load brings a switching net exactly onto its rail.
