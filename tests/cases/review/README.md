# Cases of the review of the changed design

Each case was written by the fresh reviewer of the timing design (Design review, section Review of the timing design) to show one finding, and is kept here as a regression case. Every case is timed by basalt-arrival and by OpenSTA 3.1.0 on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, in both analyses with `--paths 10`, and `tests/test_review_cases.py` holds every arrival and slew of every reported path within 0.5 ps and the text report line for line.

| case | finding | what it holds |
|---|---|---|
| `iod` | R1 | a clock used as data through an and2 into a flop D, and data through the same gate |
| `cg` | R2 | clock-gating checks inferred on an and2, and an integrated clock gate's own checks |
| `isoclk` | R2 | an lpflow_isobufsrc_4 gating a clock behind an lpflow_clkbufkapwr_2 |
| `cst`, `cst3` | R3, R7 | constants that deselect a mux input and fix the sense of an xor arc; slews still merge over every arc |
| `tri3` | R4 | three-state outputs whose own pin capacitance loads them, and enable and disable arcs |
| `clr2` | R5 | reset flops: no preset or clear arcs, recovery and removal checks in the asynchronous group |
| `lat`, `lat2`, `lat3`, `lat4` | R6, R9, R12 | latches that borrow, a latch whose enable is data, an inverted enable, a latch held open |
| `sp2` (with `sp2.spef`) | R8 | a net's `set_load` standing in for its parasitics |
| `invclk` | R10, R15 | inverted clocks, falling-edge flops and hold edges a period early |
| `mc` | R11 | two clocks, path groups and `--paths` per group |
| `derate_check`, `derate_edge` | R13 | `set_timing_derate -cell_check`, and `-rise` by the arc's input edge |
| `allin` | R14 | `set_input_delay` on `all_inputs`, which holds the clock port |
| `when1` (with `whenlib.lib`) | R7 | arcs with `when` conditions under constants |

## What else the review ran

The reviewer also ran, on netlists not kept here, flop-to-flop, input and output paths with `set_load` and `set_input_transition`, falling-edge flops, `set_input_delay -clock_fall`, `-add_delay` on a virtual clock with an offset waveform, min and max delay pairs, a negative `set_output_delay -min`, an output port feeding back into logic, driving cells, nets with mixed rise and fall pin capacitance, a SPEF with a name map and coupling capacitance, `--through` with two and three pins, tie cells, the kit's other latches, the KAPWR cells at the kit's voltages, the rail rule with KAPWR at 1.6 V in a copy of our library, hierarchy with buses and escaped names, and errors on bad Liberty, Verilog and SDC. The reviewer reported that these held. After the fixes, every one of the reviewer's cases was run again with both tools and gave the same report, but for those that stop on purpose: SDC commands we do not implement, a per-object derate and a combinational loop.
