# durablesizer

durablesizer is a radiation-tolerant cell library for IHP SG13G2 at 1.2 V, and the Tcl sizing loop that makes it. The cells serve the configuration memory and routing of a radiation-tolerant eFPGA tile. They come from the temporal pulse latch with redundant skewed clocks (Redundant Skewed Clocking of Pulse-Clocked Latches, sections 2.2 and 3.2 to 3.4), re-sized for the kit's sg13_lv devices.

Every cell is a row cell on the kit's CoreSite (0.48 um by 3.78 um). It carries its own well ties and abuts sg13g2_stdcell on both sides. Each layout is drawn by a Magic Tcl script that the project's layout procedures (`layout/`) generate from the cell's sizing variables and the template (`template/sg13g2.tcl`), which is derived from the kit's LEF and GDS.

## Cells

| Cell | Function | Ports | State |
|---|---|---|---|
| dur_maj3_1 | three-input majority | A, B, C, X | sized by the loop |
| dur_celem_1 | static Muller C-element, X follows A when A equals B | A, B, X | drawn |
| dur_plat_1 | pulse-clocked latch, transparent while P is high | D, P, Q | drawn |
| dur_pgen_2 | pulse generator for 16 latches | CK, P | drawn |
| dur_cfgbit_1 | three pulse latches, voter with non-redundant mode, readback | D, PA, PB, PC, NRM, RE, Q, RB | drawn |
| dur_rmux2_1, dur_rmux4_2, dur_rbuf_4, dur_dfilt_1, dur_pdly_1, dur_majnr_1 | routing and clocking cells | | not built |

What is not built or not met yet stands in `signoff/pending`.

## Tools

The flow needs these on PATH, as installed on the project's machines:

- Magic 8.3 with the kit's ihp-sg13g2 setup, netgen, KLayout and ngspice
- tclsh 8.6 and GNU make
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- a Python with the klayout module in `$PYTHON_EXE`
- Yosys and OpenSTA (`sta`), which the tests use to read the Liberty files as the flow's synthesis and timing do
- `signoff`, the machine's sign-off command (`signoff help`)

## Sizing a cell

The library's main job is `make size CELL=NAME`. It draws every point of the grid in `cells/NAME/spec.tcl`, each in its own folder `build/size/NAME/pNNNN`, and judges it after extraction:

1. Magic draws the point and the kit's pSD bands are added.
2. Magic extracts it with coupling capacitance, and netgen compares it with the point's CDL.
3. ngspice simulates the spec's arcs at its slew and load, one session at tt and one at ss, for the worst delay and the mean switching energy per output transition.
4. The point's LEF is written and its pin access counted.
5. The kit's run_drc.py checks the layout, unless the point is already rejected.
6. The spec's bounds must hold at both corners, and every signal pin must offer two Metal2 tracks.

A point that fails a check is rejected with its reason. A tool that crashes or passes its watchdog stops the run, and nothing is written. The accepted points form a Pareto archive on delay and energy at tt, area and access, and the spec's choice rule picks one member, ties going to higher access.

The run prints one line per point with its figures and CPU seconds by step, then the points done, the size of the front and the total CPU seconds. It writes `cells/NAME/loop.log` (the commit, grid, seed and bounds, a line per point with every figure at both corners, its verdict and reason, then the front and the choice) and `cells/NAME/chosen.tcl`. A grid with no feasible point exits non-zero and leaves `chosen.tcl` as it was. `MODE=sweep` is the only mode so far, and `WORKERS` sets how many points run at once. Evaluations are cached in `build/size/cache` under a digest of every file and tool version they read, so a second run only evaluates what changed. After a new choice, `make` and `make views` rebuild and commit the cell's views.

## Use

```
make size CELL=NAME   # size one cell: rewrites cells/NAME/chosen.tcl and loop.log
make                  # build every cell, characterise it and write its views under build/
make test             # the tcltest suite, then signoff run signoff/durable.toml
make views            # copy the generated scripts, LEF, Liberty and Verilog into the committed folders
```

`make` writes only under `build/`: the generated Magic script, the GDS with the kit's flat pSD bands, the LEF written from that GDS, the CDL with the chosen sizing values (`build/cdl/NAME.cdl`, the schematic that sign-off compares the layout with), the netlist that `signoff extract` writes, one ngspice session per cell and corner, and the Liberty and Verilog written from those sessions. Setup, hold and minimum pulse width are characterised with 1 fF on every output. A heavier load on Q of dur_plat_1 moves its hold later at slow P edges. Single steps are `make cells`, `make extract`, `make char` and `make views-build`. `WORKERS` sets how many ngspice sessions run at once (one thread each).

The committed views (`cells/NAME/NAME.magic.tcl`, `lef/`, `lib/`, `verilog/`) are copies made by `make views`, and sign-off checks that they equal the rebuilt ones.

## Parts of the sizing loop

The sizing loop judges each point with four parts, which also run on their own:

| Part | Command | Verdict |
|---|---|---|
| Magic extraction | `tclsh extract/extract.tcl GDS CELL FOLDER ?PORT ...?` | netlist with coupling capacitance, read by `extract/reader.tcl` |
| LVS | `tclsh sizer/lvs.tcl NETLIST CDL CELL FOLDER` | passes only on a unique match with no property or pin error |
| DRC | `tclsh sizer/drc.tcl GDS CELL FOLDER` | the kit's run_drc.py without density rules, read from its merged database |
| Pin access | `tclsh access/count.tcl LEF ?MACRO ...?` | Metal2 tracks with a free Via1 crossing per signal pin |

`make parts CELL=NAME` runs all four on one built cell, and each prints its CPU seconds. `make access` counts every cell's pins. The access bench of sign-off runs the same counter, with the floor of two tracks per signal pin.

`tclsh views/screen.tcl LIBERTY ...` lists every delay, transition and energy per cycle (rise plus fall of one internal_power group) below zero, and exits 1 if it finds any. The characteriser already stops on such a figure, and the test suite screens the committed Liberty files with it.

The test command is `make test`. Its tcltest runner (`tests/all.tcl`) ends with a line "N passed, N failed". A failing case that stands in `signoff/pending` is printed as a listed miss and does not fail the run.

## Sign-off

The library is judged by `signoff run signoff/durable.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff/durable.limits.toml` is the specification's part and is kept equal to the locked copy.
