# dawnring-sizer

dawnring-sizer sizes, draws and signs off a ring-oscillator temperature sensor on sky130A. An odd ring of current-starved CMOS stages runs while EN is high, a counter counts its edges over a fixed window, and the count falls as the die warms up. The project draws its own leaf cells in Magic, types out their schematics from one design point (`design/sensor.point`, with the first counter bit's sizes in `design/tspc.point`), and characterises them in ngspice. The method follows "Nano-CMOS Thermal Sensor Design Optimization for Efficient Temperature Measurement" (Okobiah, Mohanty and Kougianos), moved to sky130A.

## What you need

- Tcl 8.6 with tcllib, GNU make
- Magic 8.3 and ngspice 45 on PATH
- `PDK_ROOT` set to the folder that holds `sky130A`
- `signoff`, the sign-off command of this machine. It runs DRC, LVS, extraction and the specification table. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the items in `signoff/pending` are still open.

## Commands

    make          # draw every cell and the sensor at design/sensor.point, write the netlists, run the ring bench at tt
    make test     # unit tests, then signoff run signoff/sensor.toml, then the open items

`make test` is what CI runs (`.ci/run` installs the Debian packages first).

Other targets: `make build` draws the layouts into `build/gds` and writes the netlists into `build/cells`; `make netlists` rewrites the committed schematics in `cells/` after the point changes. `bin/dawnring ring --corner ss` runs the ring bench at another corner, and `--schematic` runs it on the schematics instead of the extracted cells. `bin/dawnring optimise` and `bin/dawnring sweep` search and sweep the design grid (`make optimise` writes the point only with `WRITE=--write`); `--bias both` searches the split and the mixed bias on half the budget each, `--space wide` with `--bias` searches the widened grid (S also 3, fh also 5 and 6) in the spaces `wide_split` and `wide_mixed` where the default `--space full` searches the revision-3 grid in `full_split` and `full_mixed`, `--target-ratio`, `--target-residual` and `--target-resolution` hold those rows to a design target, `--guards PATTERN` takes each bias's guard bands from a file (`runs/study/guards-split.point` and `guards-mixed.point`, written by `benches/guard.tcl --write`), and `--out CSV --resume` carries a stopped run on from its record (the sizing study's records are `runs/study/sizing-split.csv` and `sizing-mixed.csv`, and those of its widened grid `sizing-wide-split.csv` and `sizing-wide-mixed.csv`, and `tclsh benches/study_pick.tcl RECORD...` prints their best points); `-j N` sets how many points run at once and `--corner-jobs N` how many corners of each point. `make test-optimiser` runs the optimiser's proof tests alone, and `make bench-optimiser` prints the proof's table of hit rates against random search with the same budget, on the test function and the recorded ring and split grids over 200 seeds. `tclsh benches/step_scale.tcl runs/step_scale.csv` records the hit rates of each step scale tried, on seeds of its own. `make crossings` runs the ring and sensor benches at ss and 0 C, ff and 100 C, and ff and 100 C at 1.71 V into `runs/crossings.csv` (outside CI). `tclsh benches/wiring.tcl --corner tt` runs the ring bench on the RC-extracted ring with parts of its parasitics taken away (`runs/wiring-tt.csv`) and lists each net's wiring capacitance (`runs/wiring-tt-nodes.csv`). `tclsh benches/bias_mismatch.tcl -j 3` runs the 30 mismatch samples of the ring bench at tt on the RC-extracted ring of a mixed point, as drawn and with the mismatch of the bias cell's added PMOS (Lc), its added NMOS (Ld) or both taken away, and writes `runs/bias-mismatch.csv` and a summary beside it. `--variants` picks others: each of the bias cell's devices alone (`vbp_diode_off`, `vbn_diode_off`, `la_off`, `lb_off`), its decoupling fingers (`decoupling_off`), the whole cell (`bias_off`), every transistor outside it (`stages_off`) or the whole ring (`all_off`). `--mode estimated` runs the optimiser's evaluations on schematics that carry the floorplan's junctions, wiring, coupling and resistance from `design/wiring.model`, which `tclsh benches/wiring_fit.tcl` fits again to an RC extraction of the design point; `tclsh benches/wiring_hold.tcl --out CSV POINT ...` holds the estimated mode against extraction at the given points, and `tclsh benches/estimated_samples.tcl FOLDER --samples 100` runs the estimated ring's mismatch samples for `benches/guard.tcl --samples 100 FOLDER`. `bin/dawnring collect CSV` gathers the ring bench figures of the last `signoff run` from `build/`. `signoff sim signoff/sensor.toml BENCH --corner CORNER` runs one bench (ring, counter, sensor, etail) while designing. The counter and sensor benches preset the kit flip-flops' inner nets, which the kit's schematics spell with a trailing #, so with `--schematic` they also need `-D presets=_kit` (the decks `benches/counter_kit.sp` and `benches/sensor_kit.sp`, which `tclsh benches/counter_preset.tcl` writes). Without it ngspice stops with an .ic syntax error. The schematic topology study runs outside signoff from `study/topology/sweep.tcl` (`tclsh study/topology/sweep.tcl merge` rebuilds its table `runs/topology-attempts.csv` from the part files in `runs/topology/`).

## Layout of the repository

| Path | Contents |
|---|---|
| design/sensor.point | The design point, a Tcl dict |
| design/tspc.point | Sizes of the TSPC first counter bit, which the optimiser never writes |
| layout/ | Magic Tcl: leaf drawings, the TSPC, the kit-cell rows, the tilers, the netlister |
| cells/ | Schematics typed out by layout/netlist.tcl, committed |
| benches/ | ngspice decks, the ring bench's post script, the guard-band script, the wiring bench |
| study/topology/ | Scripts of the schematic topology study, whose tables are in runs/topology/ and runs/topology-*.csv |
| lib/ | Tcl packages: point, spice, calibrate, optimise, evaluate, pool |
| signoff/ | sensor.toml, the locked limits, the open items |
| tests/ | tcltest files, known misses, cases |
| doc/ | Design notes, the topology study and the review table |
| runs/ | Small result files with the command that made them |

`build/` holds everything generated (GDS, extraction, logs) and is not committed.
