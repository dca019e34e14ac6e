# Run records

These are the measured costs of the benches and of CI on this machine (8 cores). Each figure names the run that made it.

## Noise bench

One run covers six common modes. At each it makes two DC sweeps, one to five transients of 42.5 ns, seven short probe evaluations, one .noise analysis of the preamplifier and four of the second stage.

| Run | CPU time | Budget |
|---|---|---|
| benches/noise.sp at tt on the extracted comparator of commit 875bebd, run alone from its sign-off folder with num_threads=1 | 9.9 to 11.1 s (0.17 to 0.19 CPU-minutes) at 99 % of one core | 0.3 CPU-minutes |
| the same, measured by the second-stage work on the tree that became commit 9fc0f3d | 11.8 to 12.5 s | |
| the old deck and design before num_threads=1, as the comparator review measured it | 18.2 s at 183 % of a core | |

In the CI run of commit 875bebd below the spec check makes 49 noise runs (nine corners and 40 Monte Carlo samples at tt), eight at a time, in about 3.5 minutes of wall time.

## Characterisation

`make characterise` is not part of CI.

| Run | Wall time | CPU time |
|---|---|---|
| the five probability-of-one points of `make characterise` at commit 9fc0f3d, four ngspice processes | 65.6 min | 227 CPU-minutes, 41.5 to 52.9 a point |
| `python3 -m segment_sizer.analysis.decision --corner tt` on the tree of commit 875bebd | 5.2 s | 5.0 s |

## Capacitor DACs

| Run | Time | Budget |
|---|---|---|
| `python3 -m segment_sizer.cli dac --bits N` for cdac5, cdac6, cdac7 and cdac8, each alone on the tree of commit 10441a3 while a sign-off run went on beside it | 5.8, 12.8, 11.3 and 12.9 CPU-s | none |
| one linearity run (weights of both extracted cdac7 sides and the behavioural loop), tt, tt sample 1 and ff_n40_1v62 at commit c0bcdf5, three times each | 0.49 to 0.67 CPU-s | 0.2 CPU-minutes (12 s) |

doc/dac.md gives the details of both.

## Comparator optimiser

| Run | Wall time | CPU time |
|---|---|---|
| `make size` on the tree of commit a976aac, from the hand-sized table: 301 size tables on the equations and 54 ngspice runs in two rounds | 17.7 min | 23.6 CPU-minutes |
| `signoff sim signoff/sar7.toml noise --corner tt --samples 40 -j 5` on the sized table with the further secant steps of benches/noise.sp, the tree after the optimiser's merge | 4.4 min | 19.5 CPU-minutes |

## Design equations

| Run | CPU time | Budget |
|---|---|---|
| `python3 -m segment_sizer.equations.check --corner tt --corner ss_125_1v62 --pending signoff/pending` from empty build/devices and build/equations folders, on the tree of commit d5f1a46 with the changes of 755516c | 74 s (1.2 CPU-minutes) | 3 CPU-minutes |
| the same step inside the CI run of commit 755516c, device tables built in it | 62 s | 3 CPU-minutes |
| the nine-corner run of `make characterise`, same tree | 5.8 CPU-minutes | none |
| the nine-corner run on the optimised comparator that wrote doc/equations_tables.md, `python3 -m segment_sizer.equations.check --pending signoff/pending --tables doc/equations_tables.md` on the tree of commit 5ce0d3c | 4.5 CPU-minutes | none |

## Sampling bench

One run makes two AC analyses, two transients of 64 conversions (12.8 us at 5 MS/s and 10.24 us at 6.25 MS/s), the pair stresses of both switches and a 190 ns on-resistance and leakage run, on the extracted bootstrap, cdac7 and comparator.

| Run | CPU time | Budget |
|---|---|---|
| benches/sampling.sp at tt, run alone with one thread on a copy of its folder of the sign-off run of the working tree of commit d55d9ba, with the sign-off's .spiceinit, timed with /usr/bin/time | 38.7 s (0.65 CPU-minutes) | 1 CPU-minute for both rates |
| the same at ss_n40_1v62 | 41.0 s (0.68 CPU-minutes) | 1 CPU-minute for both rates |
| the same at tt for the switch re-sized for the optimised comparator, from the sign-off run of commit 87f6009 | 34.5 s (0.58 CPU-minutes) | 1 CPU-minute for both rates |

The first two are attempt 3 of the stress work with the 12.79 um boost capacitor. Without the .spiceinit, so without ngspice's HSPICE compatibility mode, the same runs took 31.0 and 33.2 s. On the design of commit 4f8ff9c, before the stress attempts, the same timing from the run's own folder gave 33.1 s at tt and 37.5 s at ss_n40_1v62. Whether ngspice read the .spiceinit then was not recorded.

With a 0.5 ns largest step in the long transients the same run at ss_125_1v62 took 66.6 s on the working tree of commit b9cfb80, over the budget. With 1 ns its figures moved by 0.08 dB of SNDR and less than 0.001 LSB and 0.001 V.

`signoff run signoff/sar7.toml --only spec -j 2`, with the 49 noise runs and the 9 sampling runs on two cores, took 874 s on the working tree of commit 4f8ff9c and 1009 s on that of commit d55d9ba, while other work shared the machine. In the CI run of commit 84b8761 (CI, below) the spec check with the noise, linearity and sampling benches took 294 s and the whole run 11 min 56 s.

## CI

| Run | Wall time | CPU time (user) | Verdict |
|---|---|---|---|
| .ci/run of commit 6641902 on a clean clone, empty HOME | 5 min 19 s | 30.4 min | SIGNOFF OPEN, pytest 62 passed |
| .ci/run of commit 4e18356 on a clean clone, empty HOME | 5 min 4 s | 28.9 min | SIGNOFF OPEN, pytest 71 passed |
| .ci/run of commit 875bebd on a clean clone, empty HOME, while other jobs loaded the machine | 7 min 8 s | 31.8 min | SIGNOFF OPEN, pytest 298 passed |
| .ci/run of commit 755516c on a clean clone, empty HOME, while other jobs loaded the machine | 6 min 38 s | 27.5 min | SIGNOFF OPEN, pytest 487 passed, equation checks 62 CPU-s |
| .ci/run of commit 1547284 (the optimised comparator) on a clean clone, empty HOME, while other jobs loaded the machine | 8 min 10 s | 33.3 min | SIGNOFF OPEN, pytest 541 passed, quarter-width fault caught |
| .ci/run of commit 1834e78 (with the DACs and the linearity bench) on a clean clone, empty HOME, while other jobs loaded the machine | 11 min 46 s | 38.3 min | SIGNOFF OPEN, pytest 669 passed, faults 3 of 3 |
| .ci/run of commit 84b8761 (with the sampling switch and its bench) on a clean clone, empty HOME | 11 min 56 s | 43.9 min | SIGNOFF OPEN, pytest 798 passed, spec check 294 s, faults 3 of 3 in 115 s |
| .ci/run of commit 13c74f0 (the DACs merged) on a clean clone, empty HOME, while other jobs loaded the machine | 14 min 15 s | 37.1 min | SIGNOFF OPEN, pytest 615 passed in 128 s, spec 347 s, three faults 156 s |

Within the first run the virtual environment and the layout build took under a minute, pytest 9.3 s, DRC 8 s, LVS and extraction 1 s each, the spec check 212 s and the quarter-width fault 48 s. In the run of commit 875bebd pytest took 44.5 s, the layouts of the comparator and its three boundary cells a few seconds, and the quarter-width fault 56 s. The 60-minute limit leaves room for the benches still to come.
