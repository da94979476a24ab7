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
| SDC | `design/sdc.py` in `tkinter.Tcl` | each SDC command is a Tcl procedure; any other command stops the run with its line |
| SPEF | `design/spef.py` | one RC network a net; coupling capacitance grounded at full value |

A cell comes from the first library given that holds it. A pin's capacitance is taken by edge (`rise_capacitance` for a rising signal), falling back to `capacitance`. A pin's rail is the `voltage_map` value of its `related_power_pin`, so the KAPWR cells are timed against their own supply.

## The two passes

We split the forward pass in two, because in graph-based analysis slews do not depend on arrivals.

The delay pass visits pins in level order. At each driver it sums the load: the capacitance of every pin on the net for that edge, the driver's own included (a three-state output has one), `set_load` on ports, and the net's parasitics. With a SPEF these are the total capacitance of the net's network, unless the net has a `set_load`, which stands in for them as in OpenSTA. Wires are lumped, as OpenSTA's `lumped_cap`: the load pins see the driver's slew with no wire delay. At each cell output it looks up every arc at the slew of the arc's input pin and the output's load, stores the delay, and keeps the largest slew for max and the smallest for min. Constants do not take an arc out of this merge, because in OpenSTA they only disable path search. An arc with no transition table gives a zero slew. An input port's slew is its `set_input_transition`, or the driving cell's table at the port's load. The driving cell also adds to the port's arrival the part of its delay that the load adds, that is its delay at the load less its delay at no load, derated with the cell delays. The clock pins of registers carry the ideal clock transition. Other pins on the clock network keep the slews their arcs give.

The arrival pass then carries arrivals over the stored delays. Arrivals are kept apart by launching clock and edge, as OpenSTA's tags keep them, and where edges meet max keeps the latest and min the earliest. Startpoints are input ports with `set_input_delay`, the clock pins of registers, and the clock sources themselves, so that a clock used as data is timed. A clock-to-output arc launches only from a register clock pin that an ideal clock reaches, and no data arrival enters such a pin. A port that has a transition and no input delay starts nothing: it has a slew and no arrival. `set_timing_derate` scales cell and net delays here, late for max and early for min, and `-rise` or `-fall` selects by the arc's input edge, as OpenSTA does. Preset and clear arcs are left out, as OpenSTA leaves them by default.

The lesson "The timing graph: arrival times and slew" shows why the slews must travel on their own (section "Slew travels, and merges at a pin"). Flop ffa launches through c1 and c2 into A of the nand2 g, and o after g drives ffc/D. B of g comes from w, an inv_1 whose input is the port en and which drives 32 flops as well. en has a 0.05 ns transition and no input delay, so no path from en is timed. Its slow edge still reaches g/B, and the B arc gives g/Y a rising slew of 0.0781 ns, where A's own arc gives 0.0344 ns. That slew is g/Y's max slew, so every path through g/Y uses it. o then takes 0.0368 ns instead of 0.0266 ns, and the path through A arrives at ffc/D at 0.4497 ns. With w upsized to inv_4 the B edge is sharper and the same path arrives at 0.4424 ns, although nothing on it changed. `make lesson` prints the report and the table of Timing-graph lesson (in `doc/reports/`), which puts our figures beside the lesson's and OpenSTA's.

## Endpoints and checks

An endpoint is a data pin with a setup, hold, recovery or removal arc, the gating input of a cell that gates a clock, or an output port with `set_output_delay`. Clocks are ideal: a register clock pin's arrival is the clock edge and its slew is the clock transition. A clock that passes an inverter is named clk' in the report, with its edge at the pin. For set-up the capture edge is the first one of the capture clock after the launch, and for hold the one a period before it. Where that hold edge falls before time zero, the text report moves the whole path a period later, as OpenSTA's does, while the JSON keeps the times unmoved. The set-up time is looked up at the data pin's slew and the clock pin's slew and scaled by any `-cell_check` derate. Required time is the capture edge less the set-up time or output delay for max, and the hold edge plus the hold time, or less the minimum output delay, for min. Each endpoint reports its worst path over launching edges and data edges.

A combinational cell whose output reaches register clock pins and which has one clock input gates that clock, and OpenSTA checks its other inputs. We infer the same checks from the cell's function. An and-like cell holds the gated clock low, so its enable must settle before the clock rises (set-up) and stay until it falls (hold), and an or-like cell the other way, with zero margins. These checks go into the path group gated clock, and recovery and removal checks into asynchronous. `--paths N` reports up to N endpoints in each path group, as `report_checks -group_path_count N -endpoint_path_count 1` does. OpenSTA's own groups come first, then the clock groups by name. After the paths the report names the clocked data pins that have a check and no arrival in the analysis, such as the hold check after a latch held open.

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

`reference/opensta.py` runs `tcl/opensta_paths.tcl` in OpenSTA on the same files and returns the same JSON. OpenSTA's own JSON carries four significant digits, so arrivals are read from the points of `find_timing_paths` through `get_property` at six decimals, after `report_wns`, because arrival properties read before timing is updated crash OpenSTA 3.1.0. A pin's arrival property is the worst over every tag, an unclocked input's arrival included, so it is never used as a path figure. Slews come from pin properties, except at the clock pins of sequential cells, whose slew property is zero, and there the clock transition of `report_checks -digits 6` stands. A path that starts at a register begins, in both tools' JSON, at the register's output.

`tests/test_timing_cases.py` times each case with both tools, in both analyses, and fails when any arrival or slew on a reported path differs by more than 0.5 ps, when a point or check is on one side only, or when the startpoints differ. The cases are the lesson's hook netlists (inv_1 and inv_4 driving 1, 32 and 64 sink flops) and its two-flop path, the slew-merge sweep from 1 to 64 loads and its late-SLEEP variant, the latch under its three SDC files and one where it borrows, driving cells with derates, and a generated design of 60 hd and lpflow cells with flops, ports with and without input delay, and a SPEF. `tests/test_review_cases.py` does the same for the eighteen cases of the design review's timing section (clock as data, clock gating, constants, three-state cells, reset flops, latches, inverted clocks, two clocks, derates), and both files compare the text report line for line on their cases. The planted fault `tests/faults/fastest_slew_at_merge.patch` keeps the fastest slew at a merge in max analysis, and the slew-merge tests fail on it.

## Known departures

- An SDC command outside the set the reader implements stops the run, where OpenSTA would apply it (`set_false_path`, `set_multicycle_path`, `set_clock_latency`, `create_generated_clock`, `set_clock_gating_check` and the like). A combinational loop stops the run too, where OpenSTA breaks it.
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
