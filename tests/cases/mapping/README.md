# Mapping case and round-number library

`design.v` is a small design for Yosys: an AND (`both`), an AND with one input inverted (`masked`), an inverter (`inverted`), a port copied to another port (`copied`), and one latch that is transparent while `enable` is high, loaded from `both`, with its output on `held` and inverted on `held_inverted`.

`tcl/yosys_map.tcl` maps it onto one Liberty file with `read_liberty -lib`, plain `read_verilog`, `synth -flatten`, `dfflibmap -liberty` and `abc -liberty`. Then `insbuf` puts the library's smallest buffer on every net that runs straight from one port to another, because Yosys would otherwise leave `copied` as a bare `assign`. The check (`python -m basalt_arrival.reference.mapping --liberty FILE`) fails when the mapped netlist holds an internal `$` cell, a cell or module that is not in the Liberty, an instance whose pins are not exactly the cell's, or anything but one `lpflow_inputisolatch_1` for the latch. It also fails on every Yosys or ABC warning and error but the inferred latch and ABC's note that the logic it is given has no registers.

`lpflow_round.lib` holds the five lpflow cells in the layout of our Liberty, with the functions, pins and arcs of the real cells and made-up round numbers in every table. It is a test input only, for the view generator and the mapping check, and no model of the cells. Its index points are chosen so that the entry nearest 50 ps and 5 fF is never a corner of a table, and its entries all differ, so that a wrong row, column, edge or arc shows.

## What Yosys does with it

With `lpflow_round.lib`, Yosys 0.69 maps the design onto two clkinvkapwr_8, one each of isobufsrc_4 (`masked`), inputiso0n_1 (`both`) and clkbufkapwr_2 (`copied`), and the latch. `dfflibmap` maps the latch directly:

```
cell sky130_fd_sc_hd__lpflow_inputisolatch_1 (noninv, pins=3, area=14.00) is a direct match for cell type $_DLATCH_P_.
mapped 1 $_DLATCH_P_ cells to \sky130_fd_sc_hd__lpflow_inputisolatch_1 cells.
```

A library of the two KAPWR cells alone (the round library cut to them) is refused twice. `dfflibmap` stops with `$_DLATCH_P_) cannot be legalized: D latches are not supported`. Without the latch, ABC stops with `Library with only 2 cell classes cannot be used.` and `ABC: Error: Current library is not available.`

`tests/test_mapping.py` also plays the mapped netlist back in Icarus beside `design.v`, with the Verilog views written from the same library, over 201 single-input flips from a fixed seed. The outputs agree at every step.
