# Run records

These are the measured costs of the benches and of CI on this machine (8 cores). Each figure names the run that made it.

## Noise bench

One run covers six common modes, each with two DC sweeps, one to five transients of 42.5 ns and one .noise analysis.

| Run | CPU time | Budget |
|---|---|---|
| benches/noise.sp at tt on the extracted comparator, run alone from its sign-off folder with one thread | 9.2 s (0.15 CPU-minutes) | 0.3 CPU-minutes |

In the sign-off runs below the spec check makes 49 noise runs (nine corners and 40 Monte Carlo samples at tt), eight at a time, in 212 s of wall time.

## Sampling bench

One run makes two AC analyses, two transients of 64 conversions (12.8 us at 5 MS/s and 10.24 us at 6.25 MS/s), the pair stresses of both switches and a 190 ns on-resistance and leakage run, on the extracted bootstrap, cdac7 and comparator.

| Run | CPU time | Budget |
|---|---|---|
| benches/sampling.sp at tt, run alone with one thread on a copy of its folder of the sign-off run of the working tree of commit d55d9ba, with the sign-off's .spiceinit, timed with /usr/bin/time | 38.7 s (0.65 CPU-minutes) | 1 CPU-minute for both rates |
| the same at ss_n40_1v62 | 41.0 s (0.68 CPU-minutes) | 1 CPU-minute for both rates |

These are the committed design, attempt 3 of the stress work with the 12.79 um boost capacitor. Without the .spiceinit, so without ngspice's HSPICE compatibility mode, the same runs took 31.0 and 33.2 s. On the design of commit 4f8ff9c, before the stress attempts, the same timing from the run's own folder gave 33.1 s at tt and 37.5 s at ss_n40_1v62. Whether ngspice read the .spiceinit then was not recorded.

With a 0.5 ns largest step in the long transients the same run at ss_125_1v62 took 66.6 s on the working tree of commit b9cfb80, over the budget. With 1 ns its figures moved by 0.08 dB of SNDR and less than 0.001 LSB and 0.001 V.

`signoff run signoff/sar7.toml --only spec -j 2`, with the 49 noise runs and the 9 sampling runs on two cores, took 874 s on the working tree of commit 4f8ff9c and 1009 s on that of commit d55d9ba, while other work shared the machine. The CI wall time with this bench has not been measured.

## CI

| Run | Wall time | CPU time (user) | Verdict |
|---|---|---|---|
| .ci/run of commit 6641902 on a clean clone, empty HOME | 5 min 19 s | 30.4 min | SIGNOFF OPEN, pytest 62 passed |
| .ci/run of commit 4e18356 on a clean clone, empty HOME | 5 min 4 s | 28.9 min | SIGNOFF OPEN, pytest 71 passed |

Within the first run the virtual environment and the layout build took under a minute, pytest 9.3 s, DRC 8 s, LVS and extraction 1 s each, the spec check 212 s and the quarter-width fault 48 s. The 60-minute limit leaves room for the benches still to come.
