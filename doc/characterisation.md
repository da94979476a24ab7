# Characterisation

Our Liberty is built from ngspice runs on the netlists that `signoff extract signoff/basalt.toml` writes to `build/extracted/`. Those are the kit's layouts extracted by Magic with capacitance only, which is also what sign-off simulates, so the tables and the sign-off runs see the same circuit. The device models are the kit's `libs.tech/combined` set. A deck carries the lines of the corner's `.lib` section from `sky130.lib.spice` directly, with every include made absolute, because going through `.lib sky130.lib.spice tt` costs seconds a process. Loading the models this way takes 0.5 s to 0.9 s a deck here.

## Cells, arcs and side levels

The library holds the five lpflow cells at tt_025C_1v80. Every arc is simulated with the other inputs held at the one level that lets the related pin through. For these cells there is exactly one such level for each arc (a test enumerates the function to show it), so the slowest side state that sign-off's arcs check expects is also the only one.

| cell | arc | side level | rail | Liberty timing |
|---|---|---|---|---|
| `lpflow_clkinvkapwr_8` | A to Y | none | KAPWR | combinational, negative unate |
| `lpflow_clkbufkapwr_2` | A to X | none | KAPWR | combinational, positive unate |
| `lpflow_isobufsrc_4` | A to X | SLEEP low | VPWR | combinational, positive unate |
| `lpflow_isobufsrc_4` | SLEEP to X | A high | VPWR | combinational, negative unate |
| `lpflow_inputiso0n_1` | A to X | SLEEP_B high | VPWR | combinational, positive unate |
| `lpflow_inputiso0n_1` | SLEEP_B to X | A high | VPWR | combinational, positive unate |
| `lpflow_inputisolatch_1` | D to Q | SLEEP_B high (transparent) | VPWR | combinational, positive unate |
| `lpflow_inputisolatch_1` | SLEEP_B rising to Q | D high for Q rising, D low for Q falling | VPWR | `rising_edge`, non-unate |

The latch's enable arc is simulated as two arcs, one for each output edge. SLEEP_B starts low, so the latch is closed and its operating point is bistable. The deck therefore puts the opposite of D on the latch with an `.ic` on the storage node (`a_476_47` in the extracted netlist, the gate of the output inverter, which holds the inverse of Q), and the rising SLEEP_B then opens the latch and Q follows D. The `.ic` holds for every point of a deck, through each `reset`. Pin capacitance and the receiver model of SLEEP_B are measured under the same arc, with the held state on the instance whose SLEEP_B rises. The other instance starts transparent and keeps Q when it closes. In Liberty the latch has a `latch ("IQ","IQ_N")` group with `data_in` D and `enable` SLEEP_B, Q has the function `IQ`, and SLEEP_B is a clock pin. The isolation cells carry `is_isolation_cell`, with `isolation_cell_enable_pin` on SLEEP or SLEEP_B and `isolation_cell_data_pin` on the data input.

## Decks

Decks are rendered from the templates in `decks/` with Python's `string.Template`.

| template | what it measures |
|---|---|
| `arc.sp` with `arc_point.sp` | one cell, arc and input edge; every point is an `alterparam`, `reset`, `tran`, `meas` block, so the models load once a deck |
| `capacitance.sp` | charge drawn from a ramp source over the swing, both edges in one run |
| `capacitance_rc.sp` | the second definition of pin capacitance: charge through a resistor from a step |
| `receiver_capacitance.sp` with `receiver_capacitance_point.sp` | Liberty's receiver model of one arc: charge drawn from a ramp source between the input pin's slew thresholds, split at its delay threshold, with the arc's output loaded; every slew and load is an `alterparam`, `reset`, `tran`, `meas` block, at most 24 a deck |
| `receiver_capacitance_rc.sp` | the second definition of the receiver model: the pin's threshold crossings through a resistor, beside a plain capacitor |
| `receiver_capacitance_series.sp` | the second definition of `receiver_capacitance2`: charge through a small series resistor from a 50 ps ramp, beside a plain capacitor |

A deck holds at most 24 points, so that the grid of one arc spreads over the workers. The input is a straight ramp from rail to rail over `slew / 0.6`. Delay runs from the input's 50% crossing to the output's, and slew is the time between 20% and 80% of the rail, divided by `slew_derate_from_library` (1.0). Supplies, thresholds and levels are those of the pin's `related_power_pin`, which is KAPWR for the two clock cells and VPWR for the other three. KAPWR has its own source. VPWR is held at the rail as well in the KAPWR cells' decks, although those cells have no transistor on it.

The transient step is held to a twenty-fifth of the expected output edge, because `meas` interpolates crossings linearly between time points. The expected edge is the output slew at the fastest input, taken from the coarse load sweep that finds `max_capacitance`, or 2% of the input ramp if that is longer. Each run stops after the ramp, eight expected output edges, 100 ps and twice the delay at the fastest input from the same sweep. The last term is there for the latch, whose D to Q delay (about 280 ps at 1 fF) is far longer than its output edge. At four times finer steps the delays and slews of every arc of the five cells moved by 0.32% at most, at the grid's corners and at one middle point (`scripts/step_convergence.py`, run of 2026-12-20, whose output is kept beside the script in `scripts/step_convergence.txt`).

## Grid

Each arc and input edge has its own grid. Input slews start log-spaced from 5 ps to 1.5 ns, and loads from 0.5 fF to `max_capacitance`, eight points each. Then for up to three rounds every open interval's midpoint is simulated on every line of the other axis, together with the crossings of two open midpoints. An interval is split where bilinear interpolation misses the midpoint by more than half the bound (2.5% or 1 ps, whichever is larger), in the delay or in the slew table. An interval is judged only on the lines of the other axis, where that axis interpolates exactly, so that curvature along loads never splits slews. The crossings are simulated all the same, because they become grid points when both intervals split.

`max_capacitance` is the load at which the slower output edge reaches 1.5 ns at the fastest input. A coarse sweep from 1 fF to 4 pF brackets it and up to four secant steps close in to within 0.2%. The search fails with a message if it does not converge.

## Pin capacitance

Pin capacitance is the charge drawn from the input source over the swing, from the start of a 50 ps ramp until the output has settled, divided by the rail. Over a full settle the charge of the rising edge equals that of the falling edge, so `rise_capacitance` and `fall_capacitance` agree to a few hundredths of a percent. This is the definition that sign-off's arcs check uses too. A window that ends with the input ramp gives values 10% to 20% lower for these cells, because Miller charge keeps flowing while the output finishes.

The second definition drives the pin through a resistor from a step and integrates the voltage across the resistor until the pin reaches 99% of the swing, divided by the resistance and by 0.99 of the swing. It shares no stimulus and no probe with the first. The two must agree within 10% for each edge. That catches a factor of 2 or a lost edge. A swap of rise and fall cannot be seen in the two cells built so far, because their edges are equal under this definition, so a swap cannot change a delay either.

Each timing arc also carries Liberty's receiver model of its input pin, `receiver_capacitance1` and `receiver_capacitance2` for each edge, inside the arc's `timing ()` group. The tables are indexed by `input_net_transition` at six slews log-spaced from 5 ps to 1.5 ns and by `total_output_net_capacitance` at eleven loads log-spaced from 0.5 fF to the output's `max_capacitance`, and the output of the cell under test carries each of those loads in turn. The input is driven by a ramp as for pin capacitance, and the source current is integrated between the pin's own crossings, less the steady current before the edge over the same time. The first capacitance is the charge from the lower slew threshold (20% of the swing) to the delay threshold (50%), and the second the charge from there to the upper slew threshold (80%), each divided by 0.3 of the rail. Each run stops shortly after the ramp and steps at a hundredth of it, or at a twenty-fifth of the expected output edge if that is shorter. The pin itself carries no receiver model.

The receiver's own load matters because the Miller charge through the input transistors follows the output. With a light load the output swings while the input is still between its thresholds, and with a heavy one it has hardly moved by the time the input reaches 80%. For input slews of 153 ps and more the second capacitance of clkinvkapwr_8 falls by a third or more from the lightest to the heaviest load. It falls over a knee that moves to larger loads as the input slows. For a falling input it is halfway down at about 15 fF at 153 ps, 50 fF at 479 ps and 195 fF at 1.5 ns. Eleven loads are used because linear interpolation between them misses that knee by 2.7% at most. The count was chosen from a sweep of clkinvkapwr_8 and clkbufkapwr_2 at 61 log-spaced loads and all six slews (run of 2026-12-20 on the working tree over commit 3f13595). Against those 61 loads, linear interpolation between 6 log-spaced loads misses by up to 9.0%, between 8 by 5.7%, between 10 by 4.4% and between 11 by 2.7%, each time for clkinvkapwr_8's second capacitance. For clkbufkapwr_2 every count from 5 upwards stays within 0.8%. A run of 66 points is three decks an arc.

| cell | table | input slew (ps) | at 0.5 fF | at 200 fF | at `max_capacitance` |
|---|---|---|---|---|---|
| clkinvkapwr_8 | `receiver_capacitance2_fall` | 479 | 31.98 | 21.80 | 19.79 |
| clkinvkapwr_8 | `receiver_capacitance2_rise` | 153 | 27.41 | 17.97 | 16.88 |
| clkinvkapwr_8 | `receiver_capacitance1_rise` | 479 | 23.77 | 21.87 | 21.61 |
| clkinvkapwr_8 | `receiver_capacitance1_fall` | 479 | 16.91 | 16.73 | 16.73 |
| clkbufkapwr_2 | `receiver_capacitance2_rise` | 479 | 2.95 | 3.01 | 3.01 |
| clkbufkapwr_2 | `receiver_capacitance2_fall` | 479 | 2.71 | 2.76 | 2.76 |

The table gives the library of the run named below, in fF, with 200 fF looked up between the grid's loads. The `max_capacitance` of clkinvkapwr_8 is 1706 fF and that of clkbufkapwr_2 is 284 fF. At 200 fF a simulation of clkinvkapwr_8 gives 21.57 fF for the first row, 1.1% under the lookup. The buffer's first stage is a small inverter that drives its own second stage, so its receiver hardly sees the load on X.

The slew axis is coarser than the load axis. At the geometric midpoints between the six slews, at each of the eleven loads, interpolation misses the simulated value by up to 7.3% for clkinvkapwr_8 (`receiver_capacitance2_fall` at 271 ps and 5.7 fF) and 9.3% for clkbufkapwr_2 (`receiver_capacitance2_fall` at 848 ps and 284 fF).

`capacitance-check` holds each arc's tables against a second definition at one point, with the arc's output loaded by 5 fF in each probe's deck. The tables are looked up at the pin's slew in that deck and at 5 fF, which lies between the grid's loads. For the first capacitance the second definition is the plain capacitor which gives the same crossing times through a known resistor. The deck drives the pin from a 1 ps edge through a resistor that would give a capacitor of the pin capacitance a 20% to 80% time of 50 ps, and such a capacitor sits beside the pin on its own resistor. The plain capacitor that takes as long from 20% to 50% follows from the exact response of a ramp through a resistor and capacitor and a bisection of 60 steps. It is held against the table at the pin's own 20% to 80% time through the resistor.

For the second capacitance the deck drives the pin from a ramp with a 20% to 80% time of 50 ps through a small series resistor, whose time constant with the pin capacitance is half a percent of the ramp. The voltage across the resistor is integrated between the pin's own 50% and 80% crossings, less its steady value before the edge over the same time, and divided by the resistance and by 0.3 of the rail. The result is held against the table at the pin's 20% to 80% time in that deck. The transient steps at twice the time constant at most, so that the trapezoidal rule does not ring after the corners of the ramp. Each compared capacitance must agree within 10%. Each deck also carries a plain capacitor of the pin capacitance, on its own resistor, and the same arithmetic must read it back within 1%. The check fails when a probe's slew or load lies outside its table, or when an arc has tables but no probes or the other way round.

The resistor deck's figure for the second capacitance is printed as well, but it is reported and not bounded. Through a resistor from a step the pin takes about twice as long from 50% to 80% as from 20% to 50%, where on a ramp the two are equal, and the share of the receiver's Miller charge that falls in the window grows with its length. It measures another waveform than the table's, so a difference there is a property of the receiver. Its plain capacitor must still be read back within 1%.

In the run of 2026-12-20 (`basalt-arrival characterise --corner tt_025C_1v80 --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_8 sky130_fd_sc_hd__lpflow_clkbufkapwr_2 --jobs 4` on the working tree over commit 3f13595, then `basalt-arrival capacitance-check`), every compared row passes.

| cell | arc | table | probe | slew (ps) | table (fF) | second (fF) | difference |
|---|---|---|---|---|---|---|---|
| clkinvkapwr_8 | A to Y | `receiver_capacitance1_rise` | resistor timing | 57.1 | 20.74 | 20.44 | 1.48% |
| clkinvkapwr_8 | A to Y | `receiver_capacitance1_fall` | resistor timing | 53.6 | 16.35 | 16.50 | 0.89% |
| clkinvkapwr_8 | A to Y | `receiver_capacitance2_rise` | series resistor | 50.0 | 21.608 | 21.592 | 0.07% |
| clkinvkapwr_8 | A to Y | `receiver_capacitance2_fall` | series resistor | 50.2 | 21.747 | 21.736 | 0.05% |
| clkbufkapwr_2 | A to X | `receiver_capacitance1_rise` | resistor timing | 46.3 | 2.055 | 2.041 | 0.70% |
| clkbufkapwr_2 | A to X | `receiver_capacitance1_fall` | resistor timing | 43.1 | 1.754 | 1.766 | 0.68% |
| clkbufkapwr_2 | A to X | `receiver_capacitance2_rise` | series resistor | 50.0 | 2.0514 | 2.0521 | 0.03% |
| clkbufkapwr_2 | A to X | `receiver_capacitance2_fall` | series resistor | 50.1 | 2.0402 | 2.0398 | 0.02% |

Every plain capacitor is read back within 0.002%. The reported resistor-timing figures for the second capacitance are 27.70 fF and 27.38 fF for clkinvkapwr_8, against 21.98 fF and 21.92 fF in the table at the pin's slews through the resistor (20.6% and 19.9%), and 2.207 fF and 2.124 fF for clkbufkapwr_2 (7.7% and 4.6%). Through the resistor the inverter's pin takes about 41 ps from 50% to 80%, where a ramp of the same 20% to 80% time takes 27 ps to 29 ps.

The series probe sees the same ramp as the table, so its close agreement checks the probe, the window and the lookup, and not the stimulus, which both share. It catches a factor of 2. At 50 ps it cannot see a swap of the rising and falling second capacitance, which differ there by 0.6% in both cells, nor a swap of the first and second rising capacitance, which differ by 4.4% for clkinvkapwr_8 and 0.5% for clkbufkapwr_2. A swap of the first and second falling capacitance would show as 25% and 14%, and fail. At 5 fF the load axis is near its light end, where the tables change little with load, so the probes check the lookup in load but not the fall of the second capacitance at heavy loads. A load axis written in reverse order would put clkinvkapwr_8's second capacitances at 17.4 fF rising and 19.7 fF falling at 50 ps and 5 fF, 20% and 9% under the probes, so the rising row would fail and the falling one would not.

## Setup, hold and pulse width

The latch's constraints are found by bisection inside ngspice: a deck holds a few table points, and for each it runs the 14 steps of its bisection with `alterparam`, `reset`, `tran` and `meas` in the control block, so the models load once for all of them. Every bisection halves −2 ns to +2 ns 14 times (0.244 ps) and keeps the passing end of the last interval, so a value is at most one step pessimistic. The pulse width halves 0 to 2 ns (0.122 ps). Q carries 5 fF in every constraint deck.

Setup and hold are measured between the 50% crossings of D and SLEEP_B. The setup value is SLEEP_B's crossing minus D's and the hold value D's crossing minus SLEEP_B's, so a larger value always gives the latch more time. Each run starts with SLEEP_B high, the latch transparent and Q at the old level of D, and then moves D to its new level at the trial offset from SLEEP_B's falling edge. The reference delay is the D to Q delay with SLEEP_B held high, the delay of a D that arrives long before the closing edge, taken in the same deck at the point's D slew.

| check | the latch works when |
|---|---|
| `setup_falling` | Q has moved 50% of the way to the new D by D's crossing plus 1.1 times the reference delay (the D to Q delay grows by no more than 10%), and 90% by the end of the run |
| `hold_falling` | Q never moves more than 10% of the rail from its old level (Q does not switch, so there is no delay to degrade) |
| `min_pulse_width` of SLEEP_B high | from a closed latch that holds the opposite of D (set by `.ic` on the storage node), Q has moved 50% of the way by SLEEP_B's rising crossing plus 1.1 times the SLEEP_B to Q delay of a pulse that does not end, and 90% by the end; the table takes the wider of writing 1 and writing 0 |

`rise_constraint` is D rising and `fall_constraint` D falling. The tables are indexed by `related_pin_transition` (SLEEP_B) and `constrained_pin_transition` (D), and the pulse width by the SLEEP_B slew alone. The grids start at four log-spaced slews from 5 ps to 1.5 ns and are refined for three rounds by the rule of the delay tables. With one or two rounds, three and two of the five tables failed the unseen-point gate. The step is a twenty-fifth of the faster input ramp, but no finer than 2 ps, and 10 ps while the bisection's interval is wider than 50 ps. Against 0.5 ps steps throughout, this moved 78 values at 13 points spread over the grids by 0.49 ps at most. Every run ends off the grid of whole and half steps after its last breakpoint, because ngspice 45 stops with "timestep too small" on an end that falls on it.

| table | grid | at (5 ps, 5 ps) | at (5 ps, 1.5 ns) | at (1.5 ns, 5 ps) | at (1.5 ns, 1.5 ns) |
|---|---|---|---|---|---|
| setup, D rising | 8 × 9 | −8.3 | 189.9 | −419.2 | −264.6 |
| setup, D falling | 8 × 5 | 239.5 | 666.3 | 47.9 | 391.8 |
| hold, D rising | 7 × 10 | 31.3 | −152.3 | 448.0 | 301.3 |
| hold, D falling | 9 × 9 | −182.9 | −599.4 | 82.5 | −304.0 |

Values are in ps at (SLEEP_B slew, D slew), from the characterisation run of 2026-12-20 on the tree of commit 634d7fa. The pulse width is 233.5, 232.3, 231.9, 310.4 and 351.1 ps at SLEEP_B slews of 5, 33.5, 224.1, 862.0 and 1500 ps. Writing 0 over a stored 1 sets every point.

`constraint-check` is the second definition. At SLEEP_B and D slews of 33.5 ps each table's found value is run as a plain transient with no bisection, where the latch must work, and short of it by the bound (5% or 2 ps) and by 30% of its size, where it must be disturbed. The edge spacing read back from the crossings must match the placed spacing within 0.05 ps, and the reference delay from a second latch held open must match the bisection's within 1%. All four tables agree, with the spacing read back within 0.001 ps. Sign-off's arcs check re-simulates one grid point of each table and passes. It takes "30% short" as 30% of the value's size, whatever its sign, as we do. Below 0.81 ps that offset falls inside the last bisection step and cannot be promised, and no grid point lies there. Four points lie within 3 ps of zero (setup rising −0.98 ps, hold falling −1.22 and 2.93 ps, hold rising −1.95 ps), where 30% short is less than a step beyond the last failing trial.

## Power and leakage

Leakage is taken for every input state of each cell from one operating point a state, with each state's instance on its own supplies, as the sum of the current from every supply at the rail times the rail. The n-well counts as a supply because in some states most of the leakage flows from VPB (isobufsrc_4 with A and SLEEP low draws 10.8 of its 11.0 pW there). The KAPWR cells draw from KAPWR, VPB and VPWR alike. For the latch the six (D, SLEEP_B, Q) states of the kit's Liberty are taken, with `.nodeset` on the storage node to choose Q, because with SLEEP_B low the operating point otherwise settles in one state whatever Q is wanted. A state is refused when the output does not sit at the level that the state names. `cell_leakage_power` is the mean of the states.

The gmin of `[spice] options` in the sign-off configuration is 1e-16, and every characterisation deck and sign-off use it. Each state is also taken at a thousandth of that gmin, and the two must agree within 1%. At 1e-12 most of each figure is gmin current, and isobufsrc_4 reads 2.4 to 12 times its converged value. At 1e-15 the inverter with A low leaks 0.4637 pW against 0.4377 pW at 1e-18, 5.9% apart, and isobufsrc_4 with A and SLEEP high misses by 1.01%. At 1e-16 the worst state is that inverter state, at 0.72%. The second definition of one state a cell reads the current returned through VGND and VNB, from an operating point in a separate deck. It catches a supply left out of the sum. In both closed-latch pairs the state with Q low leaks about 12% more than the one with Q high, in the same direction as the kit's pairs.

| cell | leakage by state (pW) | `cell_leakage_power` (pW) |
|---|---|---|
| clkinvkapwr_8 | `!A` 0.441, `A` 32.486 | 16.46 |
| clkbufkapwr_2 | `!A` 5.470, `A` 2.818 | 4.14 |
| isobufsrc_4 | `!A&!SLEEP` 11.033, `!A&SLEEP` 11.007, `A&!SLEEP` 4.343, `A&SLEEP` 3.211 | 7.40 |
| inputiso0n_1 | `!A&!SLEEP_B` 2.714, `!A&SLEEP_B` 2.764, `A&!SLEEP_B` 2.752, `A&SLEEP_B` 8.310 | 4.14 |
| inputisolatch_1 | `!D&!SLEEP_B&!Q` 8.089, `!D&!SLEEP_B&Q` 7.222, `!D&SLEEP_B&!Q` 8.077, `D&!SLEEP_B&!Q` 8.158, `D&!SLEEP_B&Q` 7.219, `D&SLEEP_B&Q` 7.180 | 7.66 |

The table gives the characterisation run of 2026-12-20 at commit 872a60b.

Internal energy is written for every timing group of the output, with `related_pin` and the side level as `when`, rise and fall by the output's edge, over five input slews from 5 ps to 1.5 ns and five loads from 0.5 fF to `max_capacitance`. The latch's enable group holds both of its output edges and has no `when`. Inputs that switch without moving the output get input-pin groups with a `when` and a table over slew: the isolation cells' data input with the enable asserted and their enable with the data input low, the latch's D while it is closed (with Q low and with Q high) and its SLEEP_B with D equal to Q. The energy of one edge is the supplies' energy from the start of the input ramp to the end of a window eight expected output edges and 200 ps after the ramp, less the leakage of the state before the input's 50% crossing and of the state after it over their parts of the window, less C·V² of the load on a rising output. The output must start at its level and end within 2% of the rail. These decks use `.option method=gear`, because with the trapezoidal rule the supply currents ring from step to step after the edge and spoil the charge at the window's end. An energy can be negative: the inverter's falling output draws −18.8 fJ at 86.6 ps and 29.2 fF, because the input's gate charge flows back into KAPWR.

`power-check` holds each group's energy at 86.6 ps and the middle load against a second definition, the same edge integrated over three times the settling at half the step, with the load's charge measured through a 0 V source. The bound is 10%. Every group and edge passes but one. isobufsrc_4's X falling from SLEEP gives 1.445 fJ in the window against 1.718 fJ in the long one (15.9%), because the pull-up's middle node `a_27_297` drifts below threshold for microseconds after the edge. The window stays tied to the output edge rather than lengthened to pass, and the figure stands on the pending list. The probes cannot see a rise and fall swap of the latch's enable group, whose edges are 4.5% apart. Elsewhere a swap, a factor of 2 or C·V² on the wrong edge fails the bound. OpenSTA's `report_power` on one clkinvkapwr_8 toggling once every 10 ns at the probe point gives 2.0813 µW internal, which is (60.43 − 18.80) / 2 fJ every 10 ns, so the units are read as meant. Sign-off holds energy and three leakage states within a factor of 1.35.

## Verilog views and mapping

Each cell has a Verilog view in `verilog/`, under `timescale 1ns/1fs`, written by `scripts/verilog_views.py` from the committed Liberty. The ports are the Liberty's signal pins, and the `specify` block has one path for each arc: `(A => X)` for the combinational arcs, `(posedge SLEEP_B => (Q +: D))` for the latch's enable, and `$setup`, `$hold` and `$width` for its checks. Every delay and limit is the table entry nearest 50 ps of transition and 5 fF of load, axis by axis, and a comment on each line names the entry. Sign-off's `logic` check runs each view against the transistors, and its `liberty` check holds every specify value inside its tables' range. Icarus skips the timing checks with a warning, so they are compared with the Liberty as text only.

CI maps `tests/cases/mapping/design.v` with the fresh library in Yosys (`tcl/yosys_map.tcl`). `dfflibmap` maps the latch onto `lpflow_inputisolatch_1` through the Liberty `latch` group, and ABC takes the AND, inverter and buffer logic. The check fails on any internal `$` cell, any cell that the library lacks, or any Yosys warning but the inferred latch.

## Jobs and cache

Decks run on a `concurrent.futures` thread pool with one worker a core. Each worker has its own run folder under the characterise command's work folder (`build/characterise/run/` by default, and `--work`, or else `$BASALT_RUN`, moves it). Workers start ngspice with `OMP_NUM_THREADS=1`, and every deck sets `num_threads=1`. Results are cached in `build/cache/` (or `$BASALT_CACHE`) under the SHA-256 of the rendered deck, of every file it includes (followed through nested includes) and of the ngspice version line. An entry is written to a temporary name and renamed. A run that exits non-zero, prints an ngspice error, or leaves a measurement missing raises an error that names the deck, and nothing is cached for it. A garbled cache entry is an error too, never a rerun in disguise.

## Unseen points

`tests/cases/unseen/tt_025C_1v80.json` holds 20 points a delay and slew table, and `tests/cases/unseen/constraints_tt_025C_1v80.json` 20 points a constraint table, drawn log-uniformly inside each grid with seed 20261219 and kept clear of every grid line by 1% of the interval. `make unseen-points` writes both from the committed library, and they are redrawn only when a grid changes. The points run in the grid decks of the first round, and the constraint points are bisected in the same decks as the grid. The gate (`basalt-arrival unseen-gate`) prints the worst error of each delay, slew and constraint table and fails when one is over 5% or 2 ps, whichever is larger. It also fails when a point is missing, was not simulated, or lies on or outside the grid.

## Kit median

The Sign-off section of the characterisation report quotes sign-off's `reference` check. In the sign-off run of 2026-12-20 on the five-cell library of commit 634d7fa it reads "Kit median, tt_025C_1v80/extracted: 4.8555 % (at most 10), the median of 2100 entries", and names clkinvkapwr_8 as the cell furthest from the kit's tables, at 6.78%. The check takes the delays and slews of our Liberty and sets each against the kit's own table of the same cell, arc and corner. Every such pair is one entry, and the figure is the median of their errors, |ours − kit| / |kit|, over all cells of the corner. The 10% limit is the specification's, for netlists extracted with parasitics as ours are (sign-off's `reference_extracted_pct`). Plain netlists would be held to 25%. Sign-off writes the entries to `models/reference.CORNER.csv` in its output folder, and the report takes each cell's median from there, with its sign. Constraint entries are in that file too, but sign-off leaves them out of its median because their definitions differ from the kit's (its note puts them 32% from the kit's at the median), and so does the report.

| cell | entries | median error (%) | signed median (%) |
|---|---|---|---|
| clkbufkapwr_2 | 240 | 2.76 | −0.55 |
| clkinvkapwr_8 | 380 | 6.78 | −6.78 |
| inputiso0n_1 | 496 | 4.32 | +3.32 |
| inputisolatch_1 | 464 | 4.80 | +4.10 |
| isobufsrc_4 | 520 | 5.74 | −3.12 |

The median is mostly the kit's own offset, not an error of ours. Our tables follow ngspice on the extracted netlists, and the kit's tables differ from ngspice on those netlists by about 5.5% at tt_025C_1v80, 8% at ff_n40C_1v95 and 14% at ss_100C_1v60 (Design review, row 1.6). The sign is not the same for every cell at tt. The KAPWR inverter and isobufsrc_4 come out faster than the kit, and inputiso0n_1 and the latch slower. A comparison at nine points of each table, made by hand on 2026-12-20 and not committed, put the rising output slews of those two cells 12% to 14% above the kit's. At tt the offset leaves room under the limit, but at ss it alone is larger than 10%. That is why each corner is measured for all five cells before it is built, and a corner that misses is left out and listed rather than the gate eased.
