# Design of basalt-arrival

basalt-arrival is a static delay calculator, written in Python, for sky130 paths through the lpflow isolation and keep-alive cells, together with its own transistor-level reference. The calculator reads a structural Verilog netlist, SDC, SPEF and Liberty, times each path with our own wire models, and writes a report in the layout of OpenSTA's `report_checks` and an SDF file. The reference extracts the kit's cell layouts, characterises the five lpflow cells in ngspice into our own Liberty, and simulates whole stages and paths. Each figure the calculator prints can then be held against ngspice and against OpenSTA on the same inputs. What PDK maintainers get from us is a table of measured errors, with histograms, per cell, arc, corner and class of wire.

Only part of the project is built so far. The reference characterises `sky130_fd_sc_hd__lpflow_clkinvkapwr_8` and `sky130_fd_sc_hd__lpflow_clkbufkapwr_2` at tt_025C_1v80, and sign-off judges that library in CI. The calculator reads Verilog, SDC and SPEF and times paths on any Liberty, with lumped wires equal to OpenSTA 3.1.0 on the case set and with its own Elmore and two-pole wire models held to ngspice on the stage set. Each section below says which of its parts exist. Every planned part has a row on the pending list (`signoff/pending`), and the section that describes it gives the row's key. Effective capacitance on the reduced pi and crosstalk delay belong to the next release (`next:effective_capacitance`, `next:crosstalk`).

## Data flow

```
Verilog, SDC, SPEF ──> design readers ──> timing graph ──> forward pass ──> paths ──┬──> report and JSON
Liberty (kit's or ours) ──────────────────────┘               ▲                     └──> SDF ──> OpenSTA, Icarus
wire models (Elmore, two-pole, reduced pi) ───────────────────┘

kit layout ──> signoff extract ──> deck templates ──> job pool, cache, ngspice ──┬──> our Liberty ──> signoff run
                                                                                 └──> stage and path references
references, calculator JSON, OpenSTA ──> comparisons ──> error tables and histograms
```

The calculator never starts ngspice, and the reference sees the calculator only through its JSON report, so the two are independent and can disagree. Today the lower chain runs from extraction to our Liberty and sign-off. The upper chain runs with lumped wires and no SDF, and only the comparison with OpenSTA under `lumped_cap` is built.

## Layout

| folder | contents | state |
|---|---|---|
| `src/basalt_arrival/liberty/` | Liberty reader (on `liberty-parser`), tables and interpolation, writer | built |
| `src/basalt_arrival/spice/` | corner model lines, deck rendering, ngspice runner, deck cache | built |
| `src/basalt_arrival/characterise/` | cell set-up, decks, grid refinement, max_capacitance, pin capacitance, unseen-point gate, library assembly, report | built for the five cells at tt |
| `src/basalt_arrival/design/` | Verilog (through `pyslang`), SDC (in Python's Tcl interpreter), SPEF reader and writer | built |
| `src/basalt_arrival/timing/` | timing graph, delay and arrival passes, wire timing, latch rules, trace-back, reports | built |
| `src/basalt_arrival/sdf.py` | SDF writer | planned |
| `src/basalt_arrival/wire/` | RC trees, wire descriptions, Elmore, moments, two-pole fit, reduced pi | built |
| `src/basalt_arrival/reference/` | OpenSTA runs, path comparison, OpenSTA's wire delays by calculator, stage decks and the stage gate, random bare trees | built but for path decks |
| `decks/` | SPICE deck templates | arcs, pin and receiver capacitance, constraints, power and leakage, stages, bare trees |
| `tcl/` | OpenSTA scripts (paths read at six decimals, wire arcs by calculator); Yosys scripts | built |
| `verilog/` | one Verilog view a cell with a `specify` block, generated from the committed Liberty | built |
| `lib/` | committed Liberty, one file a corner | tt_025C_1v80 only |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list | built |
| `tests/` | pytest tests, `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` for planted patches | unit tests and own cases built |
| `scripts/` | the test command, the step-size convergence run, the characterisation, timing and wire benchmarks, the design generator, the lesson, stage and random-tree reports | built |
| `doc/` | this document, method notes, the design review, reports in `doc/reports/` | |

Bulk output goes to `build/` and is never committed. It holds the extracted netlists, the characterisation work folder with the run folders, the deck cache, the fresh library and the sign-off output.

## Cells and corners

| cell | function | arcs | output rail | state |
|---|---|---|---|---|
| `lpflow_clkinvkapwr_8` | `Y = !A` | A→Y negative unate | KAPWR | built at tt |
| `lpflow_clkbufkapwr_2` | `X = A` | A→X positive unate | KAPWR | built at tt |
| `lpflow_isobufsrc_4` | `X = A & !SLEEP` | A→X positive, SLEEP→X negative unate | VPWR | planned |
| `lpflow_inputiso0n_1` | `X = A & SLEEP_B` | A→X and SLEEP_B→X positive unate | VPWR | planned |
| `lpflow_inputisolatch_1` | latch on D, enabled by SLEEP_B | D→Q, SLEEP_B→Q, setup and hold of D, pulse width of SLEEP_B | VPWR | planned |

Our Liberty keeps the kit's full cell names (prefix `sky130_fd_sc_hd__`), so that tables can be compared with the kit's cell by cell. The KAPWR cells have no transistor on VPWR. They get `pg_pin (KAPWR)` of type `backup_power`, `related_power_pin : "KAPWR"` on their signal pins and a `voltage_map` entry. The corners are tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, as the locked limits file gives them. Device models are the kit's `libs.tech/combined` set with the corner's section. The `libs.tech/ngspice` models are not used.

## Characterisation

The netlists are the kit's layouts extracted by `signoff extract signoff/basalt.toml` into `build/extracted/`, with capacitance only. Sign-off simulates the same netlists, and plain netlists differ from them by more than the arcs check allows. Decks carry the lines of the corner's model section directly, because loading through `.lib sky130.lib.spice tt` costs seconds a process. Templates in `decks/` are filled with `string.Template`. An arc deck covers one cell, arc and input edge and sweeps up to 24 points with `alterparam`, `reset`, `tran` and `meas`, so the models load once a deck.

Delay runs from the input's 50% crossing to the output's. Slew is the 20% to 80% time divided by `slew_derate_from_library`, and the input is a straight ramp over `slew / 0.6`. Thresholds and levels follow each pin's `related_power_pin`, and KAPWR has its own source. Each arc starts on an 8 by 8 grid, log-spaced from 5 ps to 1.5 ns and from 0.5 fF to `max_capacitance`, the load at which the slower output edge reaches 1.5 ns at the fastest input. Up to three rounds of refinement then split every interval whose midpoint misses by more than half the bound (2.5% or 1 ps). Twenty committed unseen points a table, in `tests/cases/unseen/`, run in the same decks. Pin capacitance is the charge over the swing, checked against a second definition. The method is set out in Characterisation (sections Decks, Grid and Pin capacitance).

Each timing arc also carries Liberty's receiver model for its input, the charge drawn between the 20% and 50% crossings and between 50% and 80%, over input slew and output load, each held to a second definition (Characterisation, section Receiver capacitance). The other inputs of an arc sit at the one level that lets the related pin through, which for these cells is the only such level. The latch's enable arc is simulated once for each output edge, from a held state set with `.ic` on its storage node. The latch's setup, hold and pulse width are found by 14 bisection steps over ±2 ns inside one deck, refined and checked at unseen points like the delay tables, and held to direct transients at one point. Leakage is taken for every input state (the latch's six with `.nodeset` on the storage node), and internal energy for every timing group and for inputs that switch alone (Characterisation, sections Setup, hold and pulse width, and Power and leakage). One gmin is set in `[spice] options` of the sign-off configuration, and the deck renderer reads it from there. It is 1e-16, because each leakage state is also taken at a thousandth of it and held within 1%, and at 1e-15 two states missed that (Design review, row 12).

Each corner is measured for all five cells before it is built, because the kit's tables are slower than ngspice on the extracted netlists, by a median of 13.7% at ss_100C_1v60 (Design review, row 1.6). A corner that misses the kit median is left out, with its `lib` dropped, and listed as `basalt:liberty:CORNER/present` with its median. The gate is not eased and `unlike_kit` is not set. A cell that misses is listed the same way under its own name. The library is written to `build/lib/basalt_lpflow__CORNER.lib` and committed as `lib/basalt_lpflow__CORNER.lib`. After a sign-off run, `basalt-arrival report` writes the characterisation report to `doc/reports/characterisation_CORNER.md` (for example `characterisation_tt_025C_1v80.md`), with the grids, the unseen-point, constraint, capacitance and power results and sign-off's figures, and it names the run, commit and tool versions that made them.

## Job pool and cache

Decks run on a `concurrent.futures` thread pool with one worker a core, and the executor is passed in so that a cluster's executor can take its place. Each worker has its own run folder under the characterise command's work folder (`build/characterise/run/` by default). `--work` on the command line, or else `$BASALT_RUN`, moves it. ngspice runs with `OMP_NUM_THREADS=1` and `num_threads=1`. Limits are counts (points a deck, refinement rounds, bisection steps), never seconds.

The cache lives in `build/cache/`, or in `$BASALT_CACHE`. Its key is the SHA-256 of the rendered deck, of every file the deck includes (followed through nested includes) and of the ngspice version line. An entry is a small JSON file, written to a temporary name and renamed. A deck that exits non-zero, prints an ngspice error or leaves a measurement missing raises an error naming the deck, and nothing is cached for it. A garbled entry is an error too.

## Timing graph and forward pass

`basalt-arrival time` reads the netlist through `pyslang`, runs the SDC as Tcl in Python's own interpreter with the SDC commands registered as procedures (any other command stops the run with its line), and reads SPEF with our own reader. Liberty is read once and kept in the cache, pickled under the hash of the file and of the reader's source, because the kit's 12.8 MB file takes 20 s to parse. A table's axes are matched to its template's variables by name, and lookup is bilinear inside the grid and linear from the last two points outside it, as in OpenSTA.

Pins and ports are the nodes. Cell arcs and net connections from driver to load are the edges, and setup and hold arcs are checks held at their endpoint. The graph is levelised once, and a combinational loop is an error that names its pins and the line of one of its instances. Constants from `set_case_analysis` and tied pins are propagated through the cell functions first. An arc from or into a constant pin, whose `when` is false under them, or whose sense the function no longer supports, is disabled for arrivals, while slews still merge over every arc, as in OpenSTA. Clock-gating checks are inferred on combinational cells that gate a clock, recovery and removal checks are kept, and preset and clear arcs are left out, all as OpenSTA does by default.

The pass runs twice. The first computes, for each analysis, every driver's load (pin capacitances by edge, `set_load` and the SPEF's total) and every pin's slew, and looks up every arc's delay at the slew of its input pin. Max keeps the largest slew among the arcs into a pin and min the smallest, whether or not an arrival comes with them, so a port with `set_input_transition` and no input delay still sets slews downstream. Where a driver's rail or thresholds differ from its receiver's, the crossing is moved to the receiver's threshold of its own rail along the driver's ramp. The second pass carries arrivals over the stored delays, one a launching clock edge, latest for max and earliest for min, with the edge that set each. Paths are traced back from each endpoint. For `--from` and `--through` the second pass is run again over only the paths through the named pins, on the same stored slews, because the stored edge at a merge may come from another input (Design review, row 2.2). The method and its rules are set out in Timing graph and arrival times.

The latch follows OpenSTA 3.1.0 as measured on the kit's tt tables. Held open by `set_case_analysis 1` on SLEEP_B, D→Q passes in max analysis only and min finds no path. Held closed, nothing passes. With a clock on SLEEP_B, Q launches from the enable in both analyses, and D gets a set-up check against the opening edge and a hold check against the closing edge. A D that arrives after the opening edge borrows time up to the pulse width less the set-up time, and in max analysis Q is then also launched from D with the time the latch gives it. A D past the maximum borrow gives a negative slack at the latch. Any other SLEEP_B cuts the path, and the report says so. The slew at Q always comes from the enable arc at the enable's slew, which is the held port's transition under case analysis, and never from D→Q. A path-based mode, which re-times one traced path with only its own slews as a path deck does, is not built (`timing:path_based`).

Clocks are ideal unless `set_propagated_clock` names them or their source port. An ideal clock reaches each register clock pin at its edge plus its source and network latency, with the slew of `set_clock_transition`. A propagated clock is timed from its source through the clock network with the same arcs, wire models and derates as data, late and early, so each register clock pin has its own arrival and slew, and a clock gate merges its enable's slew into the clock. The launching clock is late and the capturing clock early in set-up checks, the other way round in hold checks, and `set_clock_uncertainty` comes off the set-up and onto the hold required time. Where the two clock paths share pins, the late-minus-early difference at the last shared pin is given back by OpenSTA 3.1.0's `same_pin` rule: that edge's difference where both pass the pin on the same edge, the smaller of the two where they differ, none for ideal clocks, ports or a path through a latch D→Q. Arrivals launched under a propagated clock are kept apart by launching register for this. The flow's flat gcd equals OpenSTA with its propagated clock, and the hierarchical one equals it once its couplings are written to ground, because OpenSTA 3.1.0 drops those at pins inside hierarchical instances (Timing graph and arrival times, section The flow's gcd). The path exceptions and generated clocks stop the run (`timing:path_exceptions`).

With a SPEF, nets are timed by the two-pole wire model unless `--wire-model` says otherwise. `lumped` gives OpenSTA's `lumped_cap`: the driver sees the net's total capacitance and the loads see its slew with no wire delay. With `elmore` or `two-pole` each load gets its own wire delay and slew, and the driver's arcs are looked up with the receivers at their receiver model (Wire models). Every lookup off a table's grid, above `max_capacitance` or above `max_transition` is printed by pin after the paths, and so is every load whose two-pole fit fell back to fewer moments.

## Wire models

A net is an RC tree from a SPEF `*D_NET` or from our wire description in `tests/cases/`, where a segment keeps its capacitance distributed. A net that is not one tree rooted at its driver (no driver, a resistor loop, a node the driver does not reach) is refused with its file, line and nodes. Coupling capacitance is grounded at full value, and crosstalk is left to the next release.

The Elmore delay uses the segment form: one pass from the leaves sums the capacitance beyond each node, side branches included, and one pass from the driver adds `R × (C_own / 2 + C_beyond)` for each segment. The worked tree gives 522.5 ps to B and 608 ps to C. The two-pole model takes the first three transfer moments of every node from the same passes, fits a [1/2] Padé form at each load, and keeps it when it is stable and does not overshoot. Otherwise the load takes two real poles from m1 and m2, else one pole, and the fallback is printed. The driver's saturated ramp runs through the fitted response in closed form, and each crossing is found by bracketed Newton steps. The reduced pi comes from the first three admittance moments (O'Brien and Savarino), and each stage carries its shielding figure, R·C2 over the driver's output transition.

The receivers' model, measured per arc over input slew and the receiver's own output load, enters twice. The wire model places each load's lower crossing by the tree with the receivers at their first capacitance, its upper crossing by the tree at their second, and the delay crossing by the tree at their mean. The driver's arc is looked up with the receivers at their first capacitance for the delay and at the mean of the two slews for the slew. Without a receiver model, as in the kit's Liberty, pin capacitance stands. The method, the measured reasons and the checks are set out in Wire models.

## SDF and Verilog views

The Verilog views are built: `scripts/verilog_views.py` writes one a cell from the committed Liberty, each delay and limit the table entry nearest 50 ps and 5 fF, and sign-off's `logic` check runs them against the transistors. The SDF writer is planned (`sdf:opensta`, `sdf:icarus`). It emits SDF 3.0 with `(TIMESCALE 1ns)`, an IOPATH a cell arc as `min:max:max` triples, an INTERCONNECT a driver and load, and SETUP, HOLD and WIDTH checks for the latch. Delays are written underated, because OpenSTA applies the SDC's derate itself. OpenSTA reads the file with `read_sdf` and no warning, and its arrivals must equal the sums of the written values. Icarus compiles each path twice, with `-gspecify -ginterconnect` and `-Tmin` or `-Tmax`, with views and testbench at `1ns/1fs`. Its arrivals must equal the written sums to half a digit per entry. A playback that equals an unannotated run, or a `vvp` log with an SDF message, fails. Icarus clips negative delays to zero, so such arcs are kept out of the playback and listed.

## Stage and path references

A stage deck holds the driver's extracted netlist, the net's RC from the SPEF, and each receiver's extracted netlist loaded by its own output net. Its input ramp has the slew the calculator puts there. Both input edges run in one deck, and the driver pin's 50% crossing and each load's 20%, 50% and 80% crossings are measured at each pin's own rail (`reference/stage.py`). The stage gate compares wire delay and wire slew at every load with the calculator's `time --json`, within 2 ps and within 5% or 2 ps, and the driver's own delay and slew within 5% or 2 ps, for every stage edge of the supported class: a shielding figure and a receiver figure below their limits. The limits are set from the fit half of the nets and held on the check half, and the gated stage edges are committed by name. The gate also fails when no gated load edge has more than 2 ps of wire delay in ngspice. A class with stage edges outside stands on the pending list with its measured errors. The reduced pi is checked by ngspice of the driver into the pi against the driver into the full net, on one stage. OpenSTA times the same stages with `lumped_cap`, `dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi`, and its wire delays and slews are read from the timing graph's edges, because `report_dcalc` in 3.1.0 prints no wire arc (`reference/dcalc.py`). `scripts/stage_report.py` writes Stages at tt, with each model's and each calculator's errors by class, and PNG histograms under `build/stages/histograms/`.

Path decks, which chain stages from startpoint to endpoint for the 10% path gate, are not built yet (`reference:paths`). From OpenSTA, arrivals on paths are read at the points of `find_timing_paths`, and slews from pin properties except at sequential clock pins, which take the clock transition from `report_checks -digits 6`. The scripts call `report_wns` first because OpenSTA 3.1.0 crashes on pin properties read before timing is updated.

## Case set

| case | what it shows |
|---|---|
| `worked_tree` | Elmore 522.5 ps to B and 608 ps to C, from the wire description and from its SPEF |
| `nets`, `stages` | 38 generated nets on li1, met1, met2 and met3 (chains and trees, fanout 1 to 8, up to 1000 µm) and both KAPWR cells driving each into receivers loaded from 2 fF to most of their max_capacitance at tt, with the committed gated set |
| `paths` | paths of 3 to 8 stages (planned) |
| `slew_merge` | a heavily loaded side input on SLEEP slows the reported path through A, as in OpenSTA, and a variant in which SLEEP arrives after A still reports the path through A |
| `timing_graph_lesson` | the lesson's two netlists, with en carrying a 0.05 ns transition and no input delay (0.4497 ns at ffc/D, 0.4424 ns with inv_4) |
| `latch` | the isolation latch held open, held closed and clocked, and a clocked variant that borrows |
| `review` | the eighteen cases of the review of the timing design: clock as data, clock gating, constants, three-state cells, reset flops, latches, inverted clocks, two clocks, derates |

The last four are timed against OpenSTA in `tests/test_timing_cases.py` and `tests/test_review_cases.py`, together with a generated design of 60 cells with a SPEF. The ngspice side of the slew-merge case waits for the path decks.

## Accuracy gates

| figure | bound | judged by | state |
|---|---|---|---|
| median of our delays and slews against the kit's tables, per corner | 10% | sign-off `reference` | runs at tt |
| our tables against fresh ngspice at and between grid points | 5% or 2 ps | sign-off `arcs` | runs at tt |
| worst error at the committed unseen points, per table | 5% or 2 ps | `unseen-gate` | runs at tt |
| pin capacitance against its second definition | 10% | `capacitance-check` | runs at tt |
| output slew at `max_capacitance` and the fastest input | 2% of 1.5 ns | `max-capacitance-check` | runs at tt |
| setup, hold and pulse width at unseen points | 5% or 2 ps | own check | planned |
| leakage and energy against a second simulation at one point | 10% | own check | planned |
| wire delay per stage, supported class | 2 ps | `stage-gate` | runs at tt |
| wire slew per load, supported class | 5% or 2 ps | `stage-gate` | runs at tt |
| receiver capacitance against a second definition | 10% | `capacitance-check` | runs at tt |
| reduced pi against the full net, one stage | 2 ps on the driver pin's delay | `pi-check` step | runs at tt |
| whole paths, path-based, against ngspice | 10% worst | own check | planned |
| calculator against OpenSTA `lumped_cap`, every arrival and slew on every reported path | 0.5 ps | own test | runs on the case set |
| stages against OpenSTA's calculators, kit Liberty against ngspice | reported with histograms | Stages at tt report | runs at tt |
| graph-based paths against OpenSTA | reported with histograms | comparison | planned |

The 10% kit median, the 5% or 2 ps bound at unseen points and the 10% bound over whole paths are the specification's. The other bounds are ours. A wider bound for a class of arcs needs a measured reason and is one figure for the class, at most twice the bound. An accuracy gate never stands on the pending list, and `pending-check` fails CI when one does. A cell, arc, corner or class that misses is left out and listed by name with its error.

## Sign-off and CI

Sign-off is the machine's `signoff` command. `signoff/basalt.toml` includes `signoff/basalt.limits.toml`, an exact copy of the locked file with the kind, kit, corners, cells and `parasitics = "c"`. Our file adds each built corner's `lib`, the `[[rebuilt]]` pair that compares the committed library with the fresh one, and the `[spice]` options. It also holds the `[[fault]]` entries and names the Verilog views in `[library]`. While the pending list has rows the best verdict is SIGNOFF OPEN.

CI checks the machine tools and the kit, installs the Python packages into `.venv`, and runs the test command (`make test`), which runs these steps, prints each one's wall time and fails if any fails.

| step | runs |
|---|---|
| pytest | unit tests, and the timing cases against OpenSTA |
| extract | `signoff extract` of the built cells |
| characterise | a fresh library at tt_025C_1v80 |
| signoff | `signoff run signoff/basalt.toml`, whole |
| unseen-gate, capacitance, max-capacitance | the own gates on the fresh build |
| stages, stage-timing, stage-gate | the 80 stage decks in ngspice, the calculator on the stage design with the fresh library, and the stage gate |
| pi-check | the reduced pi of one stage against its full net in ngspice |
| random-trees | the random bare-tree score against ngspice, which fails only when it cannot run |
| pending | the pending list, failing on an accuracy row |

Clean-clone CI runs on 2 cores took 2 min 25 s and 4 min 33 s on 2026-12-19, the steps of `make test` took 463 s on 2026-12-20 once the timing cases ran OpenSTA, and 494 s at commit 7afd311 with the stage decks and the random trees (Design review, row 1.7). CI must end within 60 minutes. If a measured run comes within half of that, CI characterises a fixed sample of cells and corners.

The planted faults are patches in `tests/faults/`, each saying in its first lines that it is a deliberate test bug, and sign-off applies each to a copy as a `[[fault]]`. Keeping the fastest slew at a merge (`fastest_slew_at_merge.patch`) stops the slew-merge path from slowing, and the slew-merge tests fail on the copy. The two wire faults test the Elmore model: dropping the side-branch capacitance moves B of the worked tree to 332.5 ps (`side_branch_dropped.patch`), and dropping the half weight on a segment's own capacitance moves it to 646 ps (`half_weight_dropped.patch`), and the worked-tree test fails on each.

## Errors and bad input

A Liberty file that is missing or cannot be parsed, or that has a non-monotonic index, a ragged or non-numeric table or an unknown template, stops the run with a message that names the file (and the line, for a parse error). So do a missing or garbled configuration, a corner value that is not a number, options without gmin, an unset `PDK_ROOT`, an unknown kit or process section, a missing extracted netlist and an unknown cell, which writes nothing. The design readers stop with the file and line on a parse error, a truncated file, an unknown cell, pin or net, a net with two drivers, a disconnected SPEF node, a negative resistance or capacitance, and an SDC command we do not implement, and `time` then writes nothing. A net of the netlist missing from the SPEF is an error, and a run without a SPEF has ideal wires. The wire models refuse a resistor loop, a node the driver does not reach and a SPEF net with no driver, with the file, the line of the net and the nodes. Outputs are written to a temporary name and renamed, so an interrupted run leaves no half file.
