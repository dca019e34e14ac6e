# Capacitor DAC

Each cdacN is one side of the differential top-plate-sampled DAC of an N-bit converter, for N = 5 to 8. It switches N - 1 bits. The array is binary and split by a bridge capacitor into an MSB section on the top plate (TOP) and an LSB section on the bridge node (mid). The LSB section holds its switched units and one termination unit, whose bottom plate sits on SHIELD, so that the B0 weight times 2^(N-1) is the full scale. Every capacitor is built of sky130_fd_pr__cap_mim_m3_1 units of one size, and the bridge too is built of units, in parallel and in series, to the value that the predicted parasitics need.

`segment-sizer dac --bits N [--kit sky130] [--out-dir DIR]` writes cdacN.spice, cdacN.gds and cdacN.lef into DIR (build/dac by default). A bit count outside 5 to 8 or a kit other than sky130 ends with a message and exit status 1, and nothing is written. `make` compiles the four sizes, copies the GDS to build/gds and the LEF to build/lef, and views/ holds the committed LEFs, which a [[rebuilt]] entry of signoff/sar7.toml holds equal to the built ones.

## Ports

| Port | Direction | Layer | Description |
|---|---|---|---|
| TOP | analog | met4, top edge | top plate, to the comparator and the sampling switch |
| B[N-2:0] | input | met2, bottom edge | bottom plates, B0 the LSB; the subcircuit lists them MSB first (B5 to B0 for cdac7) |
| SHIELD | ground | met4, top edge | dummy ring, termination, metal 3 and metal 5 shields |

The subcircuit is `.subckt cdacN TOP B(N-2) ... B0 SHIELD`. A MIM instance names its capm plate first, and `m` counts parallel units, since the model's mult scales only the mismatch term.

## Plan

segment_sizer/dac/plan.py chooses the split, the unit, the floorplan and the bridge, and predicts the weights, the gain and the linearity. The plan is the data that the netlister, the tiler and the LEF writer share.

- The sampled capacitance Ct must hold the kT/C noise of one side below 0.2 mV at 125 C, which needs 137.4 fF. This is checked at the kit's low capacitance corner (1.78 fF/um2, 0.055 um of edge growth), for every size.
- An MSB unit weighs 2^l LSB with l LSB-section bits, so the unit mismatch must stay below the binary array's limit scaled by sqrt((2^N - 1) / (2((2^m - 1) 4^l + 2^l - 1))). The kit's MIM mismatch (0.47 % um) meets it at every size by a factor of 5 or more, so kT/C sets the unit.
- For each split the smallest unit on the 0.01 um grid that meets both is taken, and the three smallest floorplans by area are kept.
- For each of these the bridge is searched among rows of whole units and series strings (up to three strings of up to eight units). Every candidate is laid out and its wiring estimated, and the one with the least predicted DNL is kept, with 0.003 LSB charged for each bridge unit.

The wiring estimate (segment_sizer/dac/parasitics.py) applies Magic's nominal area, fringe and sidewall coefficients to the tiler's rectangles. Magic counts metal 4 over a plate as coupled to the metal 3 plate, although capm lies between them, so each unit's own metal 4 adds about 0.45 fF in parallel with it. We follow Magic here because its netlist is the one that the benches simulate. Two shares of the fringe coefficients (0.8 of the side overlap over a plate, 0.6 of the substrate fringe in the gaps) were set against Magic's extraction of an early 7-bit floorplan, so the comparison below checks the unit counts, the topology and the bridge independently, and the parasitic part only against that setting.

The bridge network (its units, series nodes and their estimated coupling) is reduced to a transfer capacitance and two shunts, and `top_plate()` of segment_sizer/equations/sampling.py gives the weights and the gain Ct/(Ct + Cp). Cp holds 8 fF for the comparator input pair and the sampling switch, the top plate's estimated wiring, and the bridge's shunt.

| Cell | Split m + l | Unit (um) | Unit (fF) | Rows x (MSB + bridge + LSB) | Fillers | Bridge rows | Nominal bridge (units) | Effective bridge (units) | Bridge node p (fF) | Top wiring (fF) | Ct at low corner (fF) | Gain | Full-scale gain | DNL (LSB) | Unit sigma / limit (%) | Size (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdac5 | 3 + 1 | 3.06 | 20.61 | 4 x (2 + 4 + 1) | 13 | 1, 1, 4, 0 | 2.250 | 2.342 | 7.56 | 13.75 | 146.0 | 0.8888 | 0.8683 | 0.023 | 0.15 / 6.57 | 40.4 x 35.8 |
| cdac6 | 4 + 1 | 2.15 | 10.58 | 5 x (3 + 3 + 1) | 13 | 1, 1, 3, 0, 0 | 2.333 | 2.528 | 5.72 | 15.03 | 147.3 | 0.8864 | 0.8777 | 0.020 | 0.20 / 4.53 | 32.2 x 35.1 |
| cdac7 | 4 + 2 | 2.15 | 10.58 | 5 x (3 + 6 + 1) | 14 | 1, 5, 5, 6, 0 | 1.567 | 1.657 | 8.25 | 16.77 | 146.9 | 0.8787 | 0.8796 | 0.055 | 0.20 / 2.27 | 43.3 x 35.8 |
| cdac8 | 4 + 3 | 2.15 | 10.58 | 5 x (3 + 5 + 2) | 18 | 2, 2, 5, 0, 0 | 1.200 | 1.301 | 8.11 | 15.71 | 145.8 | 0.8826 | 0.8730 | 0.076 | 0.20 / 1.14 | 43.3 x 36.5 |

A bridge row lists the units in series in that row, from the bottom: 1 is a whole unit, 0 a row of fillers. The effective bridge is larger than the nominal one because each unit carries its own metal 4 coupling, and it must be, because the MSB units carry the same. The full-scale gain is 2^(N-1) times the B0 weight. It differs from Ct/(Ct + Cp) because the parasitic on the bridge node counts in Ct but switches with no bit. DNL is the largest step error of one side's codes against the end-point line, from the predicted weights.

## Layout

segment_sizer/dac/tiler.py draws the GDS with gdstk from the plan. Every unit has the same metal 3 plate, enclosing capm by 0.15 um on three sides and by 0.5 um on the fourth, where a strip carries its vias. Plates are 1.25 um apart, which keeps every capm 1.4 um from a neighbour's plate (Magic's capm.11 asks 1.34 um). capm is contacted by four via3 cuts at its centre under a 0.8 um metal 4 patch.

- The grid holds, from left to right, the MSB block in common-centroid order (each bit's mirror pairs about the block centre, the one-unit bit in the middle), the bridge block, and the LSB block beside the bridge. A ring of dummy units with both plates on SHIELD surrounds them.
- Slots that the blocks leave over are fillers, units with both plates on the block's own net (TOP in the MSB block, mid elsewhere). They sit in the top rows, so that no bottom-plate track runs under them.
- The top plate runs on metal 4: a strap across each MSB row and a spine in the gap between the MSB and bridge blocks, which leaves the array through the top ring row to the TOP pin. Metal 5 on SHIELD covers the MSB block and the spine, tied to the ring through via4 in its gaps. Above the ring the exit has metal 4 shields on both sides and a metal 3 shield below, 1.21 um from the ring's plates. Inside the array metal 3 is taken by the plates, so there is no metal 3 shield there.
- The bridge node has its own straps and spine between the bridge and LSB blocks. It is not under metal 5, which keeps its parasitic small.
- A bridge row starts with its first unit's plate on the top-plate spine, chains capm to the next plate through a metal 4 jog in the gap, and ends on the bridge-node spine over fillers.
- Bottom plates drop through via2 to metal 2 tracks under their own column (at most one track per net and column, 0.5 um pitch) and run down to metal 1 buses below the ring, one per bit. A metal 2 stub from each bus, in a gap between columns, carries the B pin at the bottom edge. The termination's track ends on the ring dummy below it, on SHIELD.
- Pins are pin-purpose rectangles (xx/16) on drawn metal at the edge with a label (xx/5) in the top cell.

segment_sizer/dac/lef.py writes the abstract: the size of the layout, each pin on its metal, and every metal rectangle as an obstruction, less the pin squares.

## Results

In the sign-off run of the working tree of commit 10441a3 (`signoff run signoff/sar7.toml --only drc,lvs,pex,lef,rebuilt,faults`) every item passed for cdac5 to cdac8 and the comparator, and the comparator's quarter-width fault was still caught.

| Cell | DRC (KLayout deck and Magic full) | LVS | Area (um2) | Wiring (fF) | LEF | Committed LEF |
|---|---|---|---|---|---|---|
| cdac5 | no violation | match, with sizes | 1441 | 92.6 | size, pins and cover pass | equal |
| cdac6 | no violation | match, with sizes | 1125 | 97.5 | size, pins and cover pass | equal |
| cdac7 | no violation | match, with sizes | 1545 | 130.7 | size, pins and cover pass | equal |
| cdac8 | no violation | match, with sizes | 1575 | 137.4 | size, pins and cover pass | equal |

The wiring figure is the whole cell's extracted wiring capacitance, most of it between bottom plates and to the substrate, which the drivers carry.

### Predicted against extracted

segment_sizer/dac/proof.py reads the netlist of `signoff extract signoff/sar7.toml cdacN`, grounds its substrate node (which signoff ties to ground through 1 mohm), loads TOP with the same 8 fF as the plan, and runs ngspice at tt. Each bottom plate steps from 0 to 1.8 V in turn, B0 first, and the top-plate step over 1.8 V is that bit's weight. An AC probe gives the total top-plate capacitance, and the gain is 1 minus (8 fF plus the netlist's wiring from TOP to SHIELD and substrate) over that total. `make characterise` runs it for the four sizes. The tolerances are 3 % on a weight and 2 % on the gain, so a weight off by a factor of 2, or two bits swapped, fails both bits.

The figures below are from that command on the extractions of commit e6162a2, whose compiler is that of commit 10441a3. The logs are in tests/fixtures/dac_proof, and tests/test_dac_proof.py holds the live plan against them.

| Cell | Gain predicted / extracted | Worst weight error | Extracted full-scale gain | Extracted DNL, INL of one side (LSB) |
|---|---|---|---|---|
| cdac5 | 0.8888 / 0.8950 (+0.69 %) | B0 -1.25 % | 0.8574 | 0.059, 0.036 |
| cdac6 | 0.8864 / 0.8936 (+0.81 %) | B0 -1.97 % | 0.8604 | 0.069, 0.048 |
| cdac7 | 0.8787 / 0.8925 (+1.58 %) | B5 +0.64 % | 0.8830 | 0.093, 0.071 |
| cdac8 | 0.8826 / 0.8930 (+1.19 %) | B0 +3.92 % | 0.9073 | 0.164, 0.142 |

The cdac8 B0 weight misses its 3 % by 0.9 %. The 8-bit array's LSB section holds eight units beside fillers, and its B0 unit couples to its neighbours more than the estimate counts. The miss belongs on signoff/pending as the row model:dac:cdac8:tt, and `make characterise` fails on it until the row is there. Every weight is within 4 % and every gain within 1.6 %, and the extracted weights of all four sizes are binary within 0.17 LSB of one side.

### Compile time

Each size was compiled alone with `python3 -m segment_sizer.cli dac --bits N` on the working tree of commit 10441a3, while a sign-off run went on beside it, timed with /usr/bin/time.

| Cell | Wall time (s) | User time (s) |
|---|---|---|
| cdac5 | 6.5 | 5.8 |
| cdac6 | 12.7 | 12.8 |
| cdac7 | 11.0 | 11.3 |
| cdac8 | 12.8 | 12.9 |

Most of the time is the bridge search, which lays out and estimates up to about 80 candidates per floorplan.

## For the linearity bench

- The extracted netlist comes from `signoff extract signoff/sar7.toml cdac7` (build/extracted/cdac7.spice, ports as above). Its substrate node untied_substrate is tied to ground inside the subcircuit.
- A bit is stepped by driving its B port, with every other B port and SHIELD held, and reading TOP. `proof.deck()` and `proof.netlist_file()` show the form: TOP and every inner node need a 1e15 ohm path to ground and the transient runs with uic.
- The plan's predicted weights are `plan.plan(7).weights`, B0 first. The bridge is given by `Plan.bridge` (units in series per row) and drawn by `floorplan.build()`, so a changed bridge reaches the netlist and the GDS alike.
- The compiler runs as `.venv/bin/python -m segment_sizer.cli` from the project's root, so a patched copy of the project compiles its own sources.
