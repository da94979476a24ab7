# Timing graph and arrival times

`basalt-arrival time` is a graph-based static timer. It turns the netlist into a graph whose nodes are pins and ports and whose edges are cell arcs and net connections, walks the graph once in level order, and keeps at each pin, for each edge (rise, fall) and analysis (max, min), an arrival, a slew and the edge that set the arrival. Paths are not listed while it does this. A reported path is recovered afterwards by tracing back from its endpoint along those edges. The rules follow OpenSTA 3.1.0 so closely that every arrival and slew of every path in our case set equals OpenSTA's within 0.5 ps, and the text report equals `report_checks -fields {slew cap} -digits 4` line for line.

```
basalt-arrival time --liberty LIB [--liberty LIB ...] --verilog NETLIST --top MODULE --sdc CONSTRAINTS \
    [--spef PARASITICS --wire-model lumped] [--analysis max|min] \
    [--from PIN] [--through PIN ...] [--to PIN] [--paths N] [--json FILE]
```

## Reading the design

| input | reader | notes |
|---|---|---|
| Liberty | `liberty/reader.py`, cached by `liberty/cache.py` | SI units inside; the parsed library is pickled in the cache under the hash of the file and of the reader, so the kit's file costs 20 s once and about 1.5 s after |
| Verilog | `design/verilog.py` on `pyslang` | flattened with `/`; escaped names, buses and `assign` aliases; a library cell must be connected by name, because Liberty gives no port order |
| SDC | `design/sdc.py` in `tkinter.Tcl` | each SDC command is a Tcl procedure; any other command stops the run with its line; the README lists the commands understood |
| SPEF | `design/spef.py` | one RC network a net; coupling capacitance grounded at full value |

A cell comes from the first library given that holds it. A pin's capacitance is taken by edge (`rise_capacitance` for a rising signal), falling back to `capacitance`. A pin's rail is the `voltage_map` value of its `related_power_pin`, so the KAPWR cells are timed against their own supply.

## The two passes

We split the forward pass in two, because in graph-based analysis slews do not depend on arrivals.

The delay pass visits pins in level order. At each driver it sums the load: the capacitance of every pin on the net for that edge, the driver's own included (a three-state output has one), `set_load` on ports, and the net's parasitics. With a SPEF these are the total capacitance of the net's network, unless the net has a `set_load`, which stands in for them as in OpenSTA. Wires are lumped, as OpenSTA's `lumped_cap`: the load pins see the driver's slew with no wire delay. At each cell output it looks up every arc at the slew of the arc's input pin and the output's load, stores the delay, and keeps the largest slew for max and the smallest for min. Constants do not take an arc out of this merge, because in OpenSTA they only disable path search. An arc with no transition table gives a zero slew. An input port's slew is its `set_input_transition`, or the driving cell's table at the port's load. The driving cell also adds to the port's arrival the part of its delay that the load adds, that is its delay at the load less its delay at no load, derated with the cell delays. Under an ideal clock the clock pins of registers carry the clock transition. Under a propagated clock they keep the slews their arcs give, as every other pin on the clock network does, so a clock gate merges its enable's slew into the clock like any gate.

The arrival pass then carries arrivals over the stored delays. Arrivals are kept apart by launching clock and edge, as OpenSTA's tags keep them, and where edges meet max keeps the latest and min the earliest. Startpoints are input ports with `set_input_delay`, the clock pins of registers, and the clock sources themselves, so that a clock used as data is timed. A clock-to-output arc launches only from a register clock pin that a clock reaches, and no data arrival enters such a pin. A port that has a transition and no input delay starts nothing: it has a slew and no arrival. `set_timing_derate` scales cell and net delays here, late for max and early for min, and `-rise` or `-fall` selects by the arc's input edge, as OpenSTA does. Preset and clear arcs are left out, as OpenSTA leaves them by default.

The lesson "The timing graph: arrival times and slew" shows why the slews must travel on their own (section "Slew travels, and merges at a pin"). Flop ffa launches through c1 and c2 into A of the nand2 g, and o after g drives ffc/D. B of g comes from w, an inv_1 whose input is the port en and which drives 32 flops as well. en has a 0.05 ns transition and no input delay, so no path from en is timed. Its slow edge still reaches g/B, and the B arc gives g/Y a rising slew of 0.0781 ns, where A's own arc gives 0.0344 ns. That slew is g/Y's max slew, so every path through g/Y uses it. o then takes 0.0368 ns instead of 0.0266 ns, and the path through A arrives at ffc/D at 0.4497 ns. With w upsized to inv_4 the B edge is sharper and the same path arrives at 0.4424 ns, although nothing on it changed. `make lesson` prints the report and the table of Timing-graph lesson (in `doc/reports/`), which puts our figures beside the lesson's and OpenSTA's.

## Endpoints and checks

An endpoint is a data pin with a setup, hold, recovery or removal arc, the gating input of a cell that gates a clock, or an output port with `set_output_delay`. A register clock pin's arrival and slew come from its clock, ideal or propagated (next section). A clock that passes an inverter is named clk' in the report, with its edge at the pin. For set-up the capture edge is the first one of the capture clock after the launch, and for hold the one a period before it. Where that hold edge falls before time zero, the text report moves the whole path a period later, as OpenSTA's does, while the JSON keeps the times unmoved. The set-up time is looked up at the data pin's slew and the capture clock's slew at the clock pin, and scaled by any `-cell_check` derate. The capture clock runs early in a set-up check, so the set-up time is read at the pin's min slew, and the hold time at its max slew, as OpenSTA reads them. Required time is the capture clock's arrival at the clock pin less the uncertainty, plus the pessimism credit, less the set-up time or output delay for max. For min it is the capture clock's arrival plus the uncertainty, less the credit, plus the hold time or less the minimum output delay. Each endpoint reports its worst path over launching edges and data edges.

A combinational cell whose output reaches register clock pins and which has one clock input gates that clock, and OpenSTA checks its other inputs. We infer the same checks from the cell's function. An and-like cell holds the gated clock low, so its enable must settle before the clock rises (set-up) and stay until it falls (hold), and an or-like cell the other way, with zero margins. These checks go into the path group gated clock, and recovery and removal checks into asynchronous. `--paths N` reports up to N endpoints in each path group, as `report_checks -group_path_count N -endpoint_path_count 1` does. OpenSTA's own groups come first, then the clock groups by name. After the paths the report names the clocked data pins that have a check and no arrival in the analysis, such as the hold check after a latch held open.

## Clocks

A clock is ideal unless `set_propagated_clock` names it or its source port. An ideal clock reaches every register clock pin at its edge plus its latency, with the slew of `set_clock_transition`. A propagated clock is timed like data from its source through the buffers, inverters, gates and wires of the clock network, with the same arcs, delays and derates (the `-clock` ones), so each register clock pin gets its own arrival and slew. The port's own slew is its `set_input_transition`, and `set_clock_transition` plays no part. We keep two clock arrivals at each pin of the network, late (max delays, late derates, the largest slews) and early (min delays, early derates, the least slews), each with the pin it came from.

The launching clock is late in set-up and early in hold, and the capturing clock the other way round. Latency follows the same split. `set_clock_latency -source` is taken as its max-late value on the late side and its min-early value on the early side, and network latency (no `-source`) as its max and min values. OpenSTA 3.1.0 keeps the other two source values but never reads them. Both kinds are keyed by the clock's edge at its source, not by the edge at the pin. An ideal clock adds source and network latency, and a propagated one adds only the source latency, whose arrival then travels down the network. The same latency moves input and output delays, so a propagated clock puts its source latency under the input external delay. A clock used as data leaves its source at the edge plus the source latency alone, ideal or propagated, and the report shows that as `clock source latency`. `set_clock_uncertainty -setup` comes off the set-up required time and `-hold` is added to the hold required time. Uncertainty between two clock edges (`-from`, `-rise_from` and the rest) stands in for the capture clock's own, and the report names it inter-clock uncertainty.

Where the launch and capture clock paths share pins, part of the late-minus-early spread is counted twice, and OpenSTA 3.1.0 gives back the spread at the last shared pin. We follow its default `same_pin` rule. Both clock paths are walked back from their register clock pins, the deeper one first by level, until they meet. When both paths pass that pin on the same edge, the credit is that edge's late-minus-early difference. When they pass it on opposite edges it is the smaller of the rise and fall differences, so the credit never depends on which of the two launched. The difference includes the spread of source latency, and a clock used as data under a propagated clock starts its clock path at the source, where that spread is the whole credit. Ideal clocks get no credit, and neither do paths from input ports or to output ports, nor a path that passes a latch's D→Q. Arrivals launched under a propagated clock are therefore kept apart by launching register, as OpenSTA's clock tags keep them, because each register's credit differs.

The clock-tree case (`tests/cases/clock_tree`) shows each rule against OpenSTA. Its shared `lpflow_clkbufkapwr_2` output has a late-minus-early spread of 55.7 ps rising and 51.8 ps falling under derates of 1.05 and 0.95 and 30 ps of source latency spread. A path between two rising-edge flops on it gets 55.7 ps back, a path from a rising-edge flop to one behind the `lpflow_clkinvkapwr_8` gets 51.8 ps, and a path through the isolation latch held open gets none. An `and2_1` clock gate whose enable has a 1.5 ns transition puts 104.3 ps at its flops' clock pins, where its twin with a 0.05 ns enable puts 87.9 ps.

We refuse latency and uncertainty on ports and pins and `set_propagated_clock` on a pin inside the clock network, each with its file and line, and a clocked latch under a propagated clock, clock latency or uncertainty, named by its instance, because we still take its opening edge at the ideal edge (pending row `timing:clock_forms`).

## Through a pin

The path stored at an endpoint is the worst one, and the edge stored at a merge may come from the other input. In the slew-merge case with SLEEP launched late from a second flop, the stored arrival at the isobufsrc_4's X comes from SLEEP, so tracing back from ffx/D never passes A. `--from`, `--through` and `--to` therefore run the arrival pass again, keeping only arrivals that start at the `--from` pin and have passed the `--through` pins in order, on the same stored delays and slews. The path through A is then found at 0.527 ns against 0.788 ns through SLEEP, with X's slew still the merged one.

## Constants and conditions

`set_case_analysis` values and pins tied to `1'b0` or `1'b1` are carried forward through the cells' `function` in three values. An arc from or into a constant pin is disabled, and so is an arc whose `when` is false under the constants. Each other arc of a cell with a constant input has its sense worked out again from the function, over every value of the other free inputs, as OpenSTA's simulation does. An arc the output no longer follows is off (a mux input that the select has deselected), an arc whose sense the function contradicts is off (one of an xor's two arcs), and a non-unate arc keeps only the edges of the sense that is left. These rules act on arrivals only. A constant port keeps its transition as its slew, as OpenSTA does. `set_case_analysis rise` or `fall` lets only that edge through the pin.

## The isolation latch

OpenSTA times `sky130_fd_sc_hd__lpflow_inputisolatch_1` by rules of its own, and we follow them as OpenSTA 3.1.0 applied them to the kit's tt tables (the case `tests/cases/latch` gives the measured figures).

| SLEEP_B | max analysis | min analysis |
|---|---|---|
| `set_case_analysis 1` | D→Q passes, at the D arc's delay | no path through the latch |
| `set_case_analysis 0` | no path | no path |
| clocked, D before the opening edge | Q launches from SLEEP_B rising; D has a set-up check against the opening edge | Q launches from SLEEP_B rising; D has a hold check against the closing edge a period earlier |
| clocked, D after the opening edge | D borrows time; Q also launches from D with the time given to it | as above |
| neither | path cut, reported | path cut, reported |

In all of these the slew at Q comes only from the enable arc SLEEP_B→Q, looked up at SLEEP_B's slew, which is the port's transition when SLEEP_B is held and the clock transition when it is clocked. The D→Q arc never sets Q's slew, although its table gives a larger one. The set-up check of a clocked latch is made against the opening edge. A D that arrives after it borrows the difference, up to the pulse width less the library set-up time, and the check is then met with zero slack. The report adds OpenSTA's time-borrowing block. In max analysis the latch then also launches Q from D: the path starts at the opening edge, is given the borrowed time up to D, and goes on through D→Q. A D past the maximum borrow gives a negative slack at the latch, and Q launches from the end of the borrow. The same rules hold for the kit's other latches, whose enables may be inverted.

## Lookups off the grid

Every table read outside its grid, every slew above the pin's `max_transition` and every load above the driver's `max_capacitance` is printed by pin after the paths, with the tables that read there, and goes into the JSON's `notes`. An unloaded output is the usual case: the kit's load index starts at 0.5 fF, so a flop output with no load is read by extrapolation, exactly as OpenSTA reads it.

## How it is held to OpenSTA

`reference/opensta.py` runs `tcl/opensta_paths.tcl` in OpenSTA on the same files and returns the same JSON. OpenSTA's own JSON carries four significant digits, so arrivals are read from the points of `find_timing_paths` through `get_property` at six decimals, after `report_wns`, because arrival properties read before timing is updated crash OpenSTA 3.1.0. A pin's arrival property is the worst over every tag, an unclocked input's arrival included, so it is never used as a path figure. Slews come from pin properties, except at the clock pins of sequential cells under an ideal clock, whose path uses the clock transition of `report_checks -digits 6` rather than the property. Ports of hierarchical instances are not timing pins and are left out. A path that starts at a register begins, in both tools' JSON, at the register's output. The comparison holds every arrival and slew of each path and every endpoint's slack within 0.5 ps.

`tests/test_timing_cases.py` times each case with both tools, in both analyses, and fails when any arrival or slew on a reported path differs by more than 0.5 ps, when a point or check is on one side only, or when the startpoints differ. The cases are the lesson's hook netlists (inv_1 and inv_4 driving 1, 32 and 64 sink flops) and its two-flop path, the slew-merge sweep from 1 to 64 loads and its late-SLEEP variant, the latch under its three SDC files and one where it borrows, driving cells with derates, and a generated design of 60 hd and lpflow cells with flops, ports with and without input delay, and a SPEF. `tests/test_review_cases.py` does the same for the eighteen cases of the design review's timing section (clock as data, clock gating, constants, three-state cells, reset flops, latches, inverted clocks, two clocks, derates), and again for fifteen of them with the clock propagated and source latency added, and with ideal source and network latency and uncertainty (the three clocked-latch cases are refused there), and both files compare the text report line for line on their cases. `tests/test_clock_network.py` holds the clock-tree case under four SDC files (propagated and ideal, each with latency and uncertainty, one pair by edge and between edges), and `tests/test_flow_designs.py` the flow's routed gcd (next section). Their text reports are compared path by path, a number allowed one in its last printed digit, because OpenSTA's single-precision figures fall the other side of a rounding boundary now and then. The planted fault `tests/faults/fastest_slew_at_merge.patch` keeps the fastest slew at a merge in max analysis, and the slew-merge tests fail on it. `tests/faults/launch_edge_credit.patch` credits the launch edge's difference at the last shared pin whatever edge the capture path passes it on, and the clock-tree case against OpenSTA fails on it.

## The flow's gcd

`scripts/flow_gcd.sh` routes the OpenROAD flow's sky130hd gcd on this machine with `WORK_HOME` under `build/flow/`, once as the flow's configuration stands (a hierarchical netlist) and once flat (without `SWAP_ARITH_OPERATORS` and `OPENROAD_HIERARCHICAL`), and copies each routed netlist, SPEF (OpenRCX, coupling included) and SDC into `tests/fixtures/gcd_hier` and `tests/fixtures/gcd_flat`. CI does not run the flow. The SDC is the flow's `6_final.sdc` as written, with `set_propagated_clock` on its 1.1 ns clock. Both designs miss timing badly at that period (worst set-up slack about -2.4 ns flat and -1.7 ns hierarchical), which makes no difference to the comparison. Timing them with the clock ideal instead, the SDC without its `set_propagated_clock` line, moves the worst hold slack by 64.9 ps on the hierarchical gcd and by 10.4 ps on the flat one, and single endpoints by up to 0.33 ns on both (our `time` with lumped wires on the fixtures, 2026-12-20), so a routed design is timed with its propagated clock.

On the flat gcd every arrival and slew on the worst path to each of the 85 endpoints, and every slack, equals OpenSTA `lumped_cap` with propagated clocks within 0.5 ps in both analyses. This is an accuracy gate.

On the hierarchical gcd OpenSTA 3.1.0 leaves out every coupling capacitance whose own node is a pin inside the hierarchical instance `_119_`, on a net named above it. In the fixture 43 of 504 nets are short, by 39.6 fF of 2001.4 fF (1.98%), the largest `net_1` at 33.03 fF against the SPEF's 41.07 fF, and net `_010_` reads 1.43 fF against 4.31 fF. We keep the SPEF's `*D_NET` totals. `tests/test_coupling.py` lists the nets where the two differ, and `tests/test_flow_designs.py` holds every figure to OpenSTA on a copy of the SPEF in which each coupling is written as a ground capacitance on its own net's node, which OpenSTA then keeps (`reference/coupling.py` writes the copy). On the SPEF as written the two tools part, and a test says so, so that the note is changed when OpenSTA changes.

## Known departures

- An SDC command outside the set the reader implements stops the run, where OpenSTA would apply it (`set_false_path`, `set_multicycle_path`, `set_max_delay`, `set_min_delay`, `group_path`, `set_disable_timing`, `create_generated_clock`, `set_clock_gating_check` and the like; pending row `timing:path_exceptions`). A combinational loop stops the run too, where OpenSTA breaks it.
- On a hierarchical netlist OpenSTA 3.1.0 drops the couplings at pins inside hierarchical instances (previous section). We keep them, and the SPEF's total is the net's capacitance.
- Where a driver's rail or thresholds differ from its receiver's, which never happens with the kit's library alone, the shifted crossing and the rescaled slew appear in the report as part of the receiving cell's delay and its input slew. OpenSTA has no such rule.
- `set_units` rescales the SDC lines after it. OpenSTA 3.1.0 warns and keeps the library's units, so an SDC whose units differ from the Liberty file's reads differently in the two tools.
- Set-up and hold edges are paired over the clocks' common period, as in OpenSTA (a case of 2 ns and 3 ns clocks equals it). Periods with no common multiple within a thousand launch periods are paired one launch deep (`timing:multi_clock`).
- Only graph-based analysis is built. The path-based mode that the ngspice path decks need is not (`timing:path_based`).
- Wires are lumped. The Elmore, two-pole and reduced-pi models plug into the delay pass later (`wire:elmore`, `wire:two_pole`, `wire:reduced_pi`).

## Speed

`scripts/bench_time.py` times both tools on generated designs with a SPEF, cold (empty parsed-Liberty cache) and warm (the same command again). Its run of 2026-12-20 at commit ae91034 gave the figures below. It ran on this 8-core machine with every process single-threaded and nothing else running.

| instances | ours cold (s) | ours warm (s) | OpenSTA cold (s) | OpenSTA warm (s) | warm ratio |
|---|---|---|---|---|---|
| 1,000 | 23.9 | 3.0 | 1.0 | 1.0 | 2.8 |
| 10,000 | 24.4 | 8.5 | 2.3 | 3.3 | 2.6 |

The target is a warm ratio within 5 at 10,000 instances. A cold run spends about 20 s parsing the kit's Liberty once.
