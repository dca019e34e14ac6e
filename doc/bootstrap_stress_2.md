# Stress attempt 2: slower pass device start

## Change

In attempt 1 the devices on the gate and the top plate (M8 and M9, top against gate) were among the worst at the 1.98 V corners, at 2.03 to 2.06 V. The peak comes as TRK rises, when M11 pulls the pass device's gate down and M9 turns on. We lengthened M11 (pass_start) from 0.15 to 0.50 um, so that pgate falls more slowly and M9 hands the top plate's charge to the gate more gently. In ngspice runs of the schematic at ss_n40_1v98 and ff_n40_1v98 with 175 fF ideal loads, this took M8 and M9 from 2.028 and 2.030 V to 2.013 and 2.031 V, and a wider M13 (1.68 um) to hold the gate made the isolated well dip further (2.16 V on M10), so only M11 was changed.

With the slower start, `segment-sizer size bootstrap --extracted` no longer settled. The least ratio of the extracted cell stayed at 0.9134 (ff_125_1v62, 1.6 V) with both a 13.24 um and a 12.58 um capacitor, so at that corner the gate's charge time, not the sharing, sets the ratio, and the refinement shrank the capacitor step after step. We kept attempt 1's 13.24 um capacitor and changed only the pass_start row of its table.

## Run

The cell is commit 7e475a4 with pass_start at 0.42 by 0.50 um in FIXED and in the table. `signoff run signoff/sar7.toml --only drc,lvs,pex -j 1` on that working tree passed DRC, LVS and extraction on every cell, the bootstrap cell at 606.8 um2. The figures are from `signoff sim signoff/sar7.toml sampling --corner C --samples 0` at each corner on the same tree, on the extracted bootstrap, cdac7 and comparator.

| Corner | sndr_db | hold_error_lsb | stress_v | Worst device, terminals | boost_ratio (least, largest) |
|---|---|---|---|---|---|
| tt | 72.83 | 0.075 | 1.875 | M18, hold3 to VSS | 0.931, 0.956 |
| ss_n40_1v62 | 69.31 | 0.066 | 1.762 | M18, hold3 to VSS | 0.933, 0.960 |
| ss_125_1v62 | 68.84 | 0.077 | 1.710 | M18, hold3 to VSS | 0.930, 0.962 |
| ss_n40_1v98 | 72.86 | 0.065 | 2.064 | M16, track2 to VSS | 0.941, 0.961 |
| ss_125_1v98 | 74.23 | 0.073 | 2.066 | M29, hold7 to VDD | 0.938, 0.962 |
| ff_n40_1v62 | 73.28 | 0.088 | 1.714 | M16, track2 to VSS | 0.920, 0.948 |
| ff_125_1v62 | 72.62 | 0.087 | 1.687 | M18, hold3 to VSS | 0.914, 0.949 |
| ff_n40_1v98 | 73.33 | 0.088 | 2.051 | M18, hold3 to VSS | 0.928, 0.951 |
| ff_125_1v98 | 77.37 | 0.087 | 2.043 | M29, hold7 to VDD | 0.924, 0.952 |

The targeted pair, top against gate, fell at every 1.98 V corner:

| Corner | Attempt 1 (V) | Attempt 2 (V) |
|---|---|---|
| ss_n40_1v98 | 2.058 | 2.040 |
| ss_125_1v98 | 2.055 | 2.025 |
| ff_n40_1v98 | 2.052 | 2.026 |
| ff_125_1v98 | 2.027 | 2.013 |

## What it taught

The boosted devices came down by 14 to 30 mV and are still above 1.98 V at every 1.98 V corner, while the chain's nets set stress_v at 2.043 to 2.066 V, so the figure did not move (0.011 V worse at ss_125_1v98, 0.009 V better at ff_125_1v98). The other rows stay met. The chain's nets pass their rails by 60 to 85 mV however hard they are held, which leaves loading them, so that a coupled edge moves them less.
