# basalt-arrival

basalt-arrival will time sky130 paths through the lpflow isolation and keep-alive cells with its own wire models, and hold its numbers against ngspice and OpenSTA. It is meant for people who maintain open PDKs and want to know whether STA numbers on these cells hold.

The transistor-level reference comes first. It characterises the cells from the netlists that `signoff extract` writes from the kit's layouts, with the kit's device models, into our own Liberty (`lib/basalt_lpflow__tt_025C_1v80.lib`). Every number in that file comes from the project's own ngspice runs. At present the library holds `sky130_fd_sc_hd__lpflow_clkinvkapwr_8` and `sky130_fd_sc_hd__lpflow_clkbufkapwr_2` at the typical corner. Everything the specification asks for that is not built yet stands in `signoff/pending`.

## Commands

```
make run     # install, extract the cells, characterise them and run the own gates
make test    # unit tests, a fresh characterisation, signoff run, the own gates, the pending list
```

`make test` prints the wall time of each step and fails if any step fails. CI runs `.ci/run`, which checks the machine tools, installs the Python packages into `.venv` and runs `make test`.

After a change that moves the tables, `make update-lib` copies the fresh build over the committed library, which sign-off's `rebuilt` check compares with every new build. When a grid changes, `make unseen-points` draws the unseen points again from the committed library. `scripts/bench_characterise.py` prints the wall time of a characterisation from an empty and from a full cache.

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
| Python 3.11 or newer | the package, with `liberty-parser`, `numpy`, `scipy`, `tqdm` and `pytest` from PyPI, pinned in `pyproject.toml` |

Every Python package the plan names for this part is served by PyPI here, so no substitute was needed.

## Layout

| folder | contents |
|---|---|
| `src/basalt_arrival/liberty/` | Liberty reader, table interpolation, writer |
| `src/basalt_arrival/spice/` | corner model lines, deck rendering, ngspice runner, result cache |
| `src/basalt_arrival/characterise/` | cell set-up, grids and refinement, max capacitance, pin capacitance, library assembly, unseen-point gate |
| `decks/` | SPICE deck templates |
| `lib/` | committed Liberty, rebuilt and compared by sign-off |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs the project writes |
| `doc/` | method notes, the design review table, reports |

Bulk output goes to `build/`: the extracted netlists, run folders, the deck cache (`build/cache/`, or `$BASALT_CACHE`) and the fresh library.
