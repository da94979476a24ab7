# basalt-arrival

basalt-arrival times sky130 paths through the lpflow isolation and keep-alive cells, and holds its numbers against ngspice and OpenSTA. It is meant for people who maintain open PDKs and want to know whether STA numbers on these cells hold.

The calculator, `basalt-arrival time`, reads a structural Verilog netlist, SDC and SPEF with any Liberty (the kit's or ours), builds the timing graph, runs one forward pass and traces the worst paths back, printing them as OpenSTA's `report_checks -fields {slew cap}` does. With lumped wires every arrival, slew and slack of the case set equals OpenSTA 3.1.0's within 0.5 ps, the OpenROAD flow's routed gcd with its propagated clock among them. With a SPEF it times each net by its own two-pole wire model (or the Elmore delay), and the driver and the wire see the receivers' capacitance model where the library has one. The methods are set out in Timing graph and arrival times and in Wire models.

The transistor-level reference characterises the cells from the netlists that `signoff extract` writes from the kit's layouts, with the kit's device models, into our own Liberty (`lib/basalt_lpflow__tt_025C_1v80.lib`). Every number in that file comes from the project's own ngspice runs. At present the library holds the five cells the specification names (`lpflow_isobufsrc_4`, `lpflow_inputiso0n_1`, `lpflow_clkbufkapwr_2`, `lpflow_clkinvkapwr_8` and `lpflow_inputisolatch_1`) at the typical corner, with their delay, constraint, power and leakage tables and the receiver model. Each cell has a Verilog view in `verilog/`, generated from the committed Liberty with a `specify` block whose paths are its arcs. Everything the specification asks for that is not built yet stands in `signoff/pending`.

## Commands

```
make run     # install, extract the cells, characterise them, run the own gates, time the lesson case
make test    # unit tests (the timing cases against OpenSTA among them), a fresh characterisation,
             # signoff run, the own gates, the pending list
```

`make test` prints the wall time of each step and fails if any step fails. CI runs `.ci/run`, which checks the machine tools, installs the Python packages into `.venv` and runs `make test`.

The steps are subcommands of `basalt-arrival` (in `.venv/bin`), and `basalt-arrival COMMAND --help` lists each one's options with their defaults.

| subcommand | does |
|---|---|
| `time --liberty L --verilog V --top T --sdc S [--spef P --wire-model lumped\|elmore\|two-pole] [--analysis max\|min] [--from/--through/--to PIN] [--paths N] [--json F]` | times a design and prints its worst paths; `--json` writes the paths, every pin's arrival and slew and every net's wire figures in seconds, farads and ohms |
| `wire --spef P [--net N ...] --model elmore\|two-pole [--input-slew S] --json F` | times bare nets from an ideal ramp and gives each one's reduced pi |
| `stage-gate --timing F` | the stage gate: wire delay and slew of the supported class against the ngspice stage table |
| `characterise --corner C --cells ...` | characterises the cells at one corner and writes the corner's Liberty |
| `unseen-gate` | worst error of every table at the committed unseen points, against 5% or 2 ps |
| `capacitance-check` | pin capacitance and the receiver model against their second definitions, within 10%: `receiver_capacitance1` against the capacitor with the same 20% to 50% time through a resistor, `receiver_capacitance2` against the charge through a small series resistor |
| `power-check` | leakage at a thousandth of gmin (1%), one state against the current returned through the grounds (1%), and every internal energy against a window three times as long (10%); a failure listed on the pending list is printed and does not fail |
| `max-capacitance-check` | output slew at `max_capacitance` and the fastest input, from the written tables |
| `pending-check` | prints the pending list and fails if an accuracy check stands on it |
| `report --corner C` | writes the characterisation report of the last build and sign-off run to `doc/reports/characterisation_C.md` |
| `unseen-points` | draws the unseen points again from a library's grids |

`characterise` must be given every cell of the corner's library. A run on fewer cells refuses to write over a library that holds more, and names the cells it would drop, so to build a subset give another `--out` or remove the old file first. After a change that moves the tables, `make update-lib` copies the fresh build over the committed library, which sign-off's `rebuilt` check compares with every new build, and writes the Verilog views again from it (`scripts/verilog_views.py`, which takes every delay and limit from the table entry nearest 50 ps and 5 fF). When a grid changes, `make unseen-points` draws the unseen points again from the committed library. `scripts/bench_characterise.py` prints the wall time of a characterisation from an empty and from a full cache.

CI maps a small design (`tests/cases/mapping/design.v`: AND, inverter and buffer logic and one latch) with the fresh Liberty, through `read_liberty -lib`, `synth`, `dfflibmap` and `abc -liberty` (`tcl/yosys_map.tcl`), and `python -m basalt_arrival.reference.mapping` fails unless the mapped netlist holds only our cells, with the latch mapped to `lpflow_inputisolatch_1`.

The SDC commands understood are `create_clock`, `set_propagated_clock`, `set_clock_latency` (on clocks; `-source` with `-early` and `-late`, network latency with `-min` and `-max`), `set_clock_uncertainty` (on clocks, and between clocks with `-from`, `-to`, `-rise_from`, `-fall_from`, `-rise_to` and `-fall_to`), `set_clock_transition`, `set_input_delay`, `set_output_delay`, `set_input_transition`, `set_driving_cell`, `set_load`, `set_timing_derate` (design-wide), `set_case_analysis`, `set_units` and `current_design`, with the finders `get_ports`, `get_pins`, `get_cells`, `get_nets`, `get_clocks`, `all_inputs`, `all_outputs` and `all_clocks`. Any other command, and latency or uncertainty on ports and pins, stops the run with its file and line. The path exceptions and `create_generated_clock` stand on the pending list.

`scripts/flow_gcd.sh` routes the OpenROAD flow's sky130hd gcd on this machine, hierarchical as the flow stands and flat, and copies each routed netlist, SPEF and SDC into `tests/fixtures/` (about 4.5 minutes for the two, run side by side with `NUM_CORES=3` each on 2026-12-20; CI does not run it).

`make lesson` times the hook netlist of the lesson "The timing graph: arrival times and slew" and prints our figures beside the lesson's and OpenSTA's (`scripts/lesson_case.py`, whose output is committed as `doc/reports/timing_lesson.md`). `scripts/generate_design.py` writes a random design of hd and lpflow cells with flops and a SPEF, and `scripts/bench_time.py` times `time` against OpenSTA on generated designs of 1,000 and 10,000 instances. `scripts/bench_wire.py` times `time --wire-model two-pole` against `lumped` and against OpenSTA's `dmp_ceff_two_pole` on a generated design of 10,000 instances.

The wire models are held to ngspice on stages and bare trees. `python -m basalt_arrival.reference.stage` runs the 80 stage decks of `tests/cases/stages` (both KAPWR cells driving the nets of `tests/cases/nets` into receivers whose own output loads run from 2 fF to most of their max_capacitance) and writes `build/stages/measured.json`. `stage-gate` compares the calculator with it. `make stage-report` (`scripts/stage_report.py`) writes Stages at tt, which puts our three wire models, our two-pole on the kit's Liberty and OpenSTA's four delay calculators beside ngspice, with histograms in `build/stages/histograms/`. `scripts/random_trees.py` times random bare RC trees in ngspice and with `wire`, and prints the share of loads within the bounds and every load outside (Random RC trees report).

## Outputs, time and disk

Everything a run writes goes to `build/`, apart from the virtual environment.

| path | written by | contents |
|---|---|---|
| `.venv/` | `make install` | the package and its Python dependencies, about 340 MB |
| `build/extracted/CELL.spice` | `signoff extract` | the cells' netlists extracted from the kit's layouts |
| `build/lib/basalt_lpflow__CORNER.lib` | `characterise` | the fresh Liberty, which sign-off judges |
| `build/characterise/CORNER/` | `characterise` | `summary.json` (command, capacitances, grids) and `unseen.json` (the simulated unseen points) |
| `build/characterise/run/workerN/` | `characterise` | each worker's decks and ngspice output, a few MB |
| `build/cache/` | `characterise` | one small JSON file a deck, keyed by the deck's hash, under 1 MB |
| `build/signoff/basalt/` | `signoff run` | sign-off's `report.json` and each tool's script and log |
| `build/stages/` | stage decks, `stage-gate`, `scripts/stage_report.py` | the ngspice stage table, the calculator's JSON, OpenSTA's figures and the histograms |
| `build/random_trees/` | `scripts/random_trees.py` | the random trees' SPEF and the wire command's JSON |
| `build/cache/liberty/` | `time` | each Liberty file read, pickled under the hash of the file and of the reader, about 7 MB for the kit's tt file; an entry from an older reader is not reused and can be deleted |

`--out` moves the Liberty and `--work` the summary and the run folders. `$BASALT_RUN` moves the run folders when `--work` is not given, and `$BASALT_CACHE` moves the cache. On this 8-core machine `scripts/bench_characterise.py` characterised the five cells at tt, constraints and power included, in 284 s from an empty cache and 12.9 s from a full one (2026-12-20, commit 0bbf493), against targets of 2 minutes and 10 s. The latch's constraint bisections take about 11 minutes of CPU, in rounds that each wait for their slowest deck, and the full-cache time is mostly rendering and hashing about a thousand decks. On 2026-12-20 a clean clone held to 2 cores (`taskset -c 0,1`) ran the steps of `make test` in 1821 s at commit 0358e05: pytest 421 s (the timing cases run OpenSTA a few hundred times, the flow's gcd among them, and parse the kit's Liberty once), characterisation of the five cells 1000 s from an empty cache, `signoff run` 93 s, the 80 stage decks 232 s and the random trees 49 s. The characterisation stays under a third of CI's 60 minutes on 2 cores, so CI builds the whole library rather than a sample. In an earlier such run (commit f1571a1) the stage gate failed on a limit that the new tables had moved, and the limits were written again from it (Wire models). A run stopped with Ctrl-C kills its ngspice processes, writes nothing and exits with 130.

## Sign-off

The project's sign-off is the machine's `signoff` command, configured in `signoff/basalt.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While the pending list holds rows the verdict is SIGNOFF OPEN at best. `signoff/basalt.limits.toml` is a copy of the locked limits file and must not be edited here.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | extraction of the cells, and the sign-off of every Liberty file written |
| OpenSTA (`sta`) | the peer the calculator is compared with |
| Yosys | maps a small design with our Liberty |
| Icarus Verilog 13 | plays SDF back |
| sky130A at `$PDK_ROOT` | layouts, device models (`libs.tech/combined`), LEF |
| Python 3.11 or newer with Tcl (`tkinter`) | the package, with `liberty-parser`, `matplotlib`, `pyslang`, `numpy`, `scipy`, `tqdm` and `pytest` from PyPI, pinned in `pyproject.toml`; SDC runs in Python's own Tcl interpreter, and `.ci/run` installs `python3-tk` where it is missing |

Every Python package this part uses is served by PyPI here, so no substitute was needed.

## Layout

| folder | contents |
|---|---|
| `src/basalt_arrival/liberty/` | Liberty reader, table interpolation, writer |
| `src/basalt_arrival/spice/` | corner model lines, deck rendering, ngspice runner, result cache |
| `src/basalt_arrival/characterise/` | cell set-up, grids and refinement, max capacitance, pin capacitance, library assembly, unseen-point gate |
| `src/basalt_arrival/design/` | Verilog, SDC and SPEF readers, SPEF writer |
| `src/basalt_arrival/timing/` | timing graph, delay and arrival passes, latch rules, paths, reports |
| `src/basalt_arrival/reference/` | OpenSTA runs, the path comparison, the SPEF copy with couplings grounded |
| `tcl/` | the OpenSTA scripts that read paths at six decimals and nets' wire capacitance |
| `decks/` | SPICE deck templates |
| `lib/` | committed Liberty, rebuilt and compared by sign-off |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` the flow's routed gcd, `tests/faults/` the planted patches |
| `doc/` | method notes, the design review table, reports |

Bulk output goes to `build/` and is never committed. The project's own design is set out in Design of basalt-arrival, the characterisation method in Characterisation and the calculator in Timing graph and arrival times.
