# segment-sizer

segment-sizer is a Python sizing tool and capacitor-array compiler for SAR ADCs on SKY130. It turns design equations into device sizes, writes the netlists and Magic layouts of the converter's cells, and carries them through the project's sign-off. It is proved on sar7, a 7-bit differential SAR ADC for a low-noise sensor digitiser beside a 1.8 V microcontroller (Vref 1.8 V, Vcm 0.9 V, at least 5 MS/s).

The cells in place are the double-tail comparator (doc/comparator.md), the capacitor DACs cdac5 to cdac8 (doc/dac.md) and the bootstrapped sampling switch (doc/bootstrap.md). The rest of the converter is listed on signoff/pending until it is built.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | creates the Python environment (.venv), regenerates the netlists of the comparator and the sampling switch from their size tables, compiles the capacitor DACs cdac5 to cdac8 (netlist, GDS and LEF) and builds every layout into build/ |
| `make check` | runs pytest, the dummy-ring check of the DAC layouts, the design equations against ngspice at tt and ss_125_1v62, then `signoff run signoff/sar7.toml` on what `make` built |
| `make size` | reruns the comparator optimiser, `segment-sizer size comparator --spec cells/comparator.spec` (about 24 CPU-minutes), which rewrites cells/comparator.sizes and cells/comparator.spice; neither `make` nor CI runs it |
| `make characterise` | long runs outside CI: transient noise of the extracted comparator by the probability-of-one method, the decision-time hand check and the design equations at all nine corners, whose figures go into doc/ |

`.ci/run` installs what it needs, runs `make check` and prints signoff/pending.

## Tools the project needs

- `signoff`, the machine's sign-off command. It runs the kit's DRC and LVS, extracts parasitics and runs our benches on the extracted netlists at every corner and Monte Carlo sample of signoff/sar7.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which CI prints, and no release is cut while that list holds a row.
- ngspice 45, Magic 8.3, netgen and KLayout, with the sky130A kit under $PDK_ROOT.
- Python 3.11 with numpy, scipy, sympy, gdstk and pytest, installed from PyPI into .venv by `make`.

## Layout of the repository

| Folder | Contents |
|---|---|
| segment_sizer/ | the Python tool (kit data, the ngspice runner, design equations, cell netlisters, the DAC compiler, analysis of bench results, command line) |
| cells/ | size tables and the SPICE schematics generated from them |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks |
| views/ | committed LEF views of the DACs, held to the built ones by signoff's rebuilt check |
| signoff/ | sar7.toml, the locked limits and the pending list |
| doc/ | design notes, the review table and run records |
| tests/ | pytest; tests/cases for our own inputs, tests/fixtures for recorded tool output, tests/faults for planted faults |

The comparator netlist is regenerated from its size table with `segment-sizer netlist comparator`, and `segment-sizer dac --bits N` compiles the N-bit capacitor DAC (5 to 8 bits). `segment-sizer size bootstrap` sizes the sampling switch and its boost capacitor with ngspice and writes cells/bootstrap.sizes, and `segment-sizer netlist bootstrap` writes its netlist. Design notes are in doc/: the design equations and their ngspice checks (equations.md, with the generated tables in equations_tables.md), the comparator (comparator.md), the capacitor DACs with their linearity bench and faults (dac.md), the sampling switch with its sampling bench and the stress attempts (bootstrap.md and bootstrap_stress_1.md to _3.md), the review findings and how each is covered (design_review.rst), and the measured run times (runs.md).
