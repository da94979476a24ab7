# Latch under three constraint sets

An `sky130_fd_sc_hd__lpflow_inputisolatch_1` (data D, enable SLEEP_B, transparent while SLEEP_B is high) between two flops. ffd launches through d1 (inv_1) into lat/D, and lat/Q drives o (inv_1) into ffy/D. SLEEP_B is port `sleep_b`. The clock `clk` has a 2 ns period and a 0.1 ns transition. Timed on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, read from the kit.

Every figure below was measured with OpenSTA 3.1.0 through `basalt_arrival.reference.opensta.run_opensta`, both analyses, with `-group_path_count 5 -endpoint_path_count 1` and no other selection.

| file | SLEEP_B |
|---|---|
| `case_analysis_1.sdc` | `set_case_analysis 1`, with a 0.1 ns `set_input_transition` |
| `case_analysis_0.sdc` | `set_case_analysis 0`, with a 0.1 ns `set_input_transition` |
| `clocked.sdc` | clock `en`, period 2 ns, rising at 1.0 ns and falling at 2.0 ns, 0.1 ns transition |

## Held open (case 1)

Max finds one path, ffd/Q to ffy/D in group clk, through D→Q.

| pin | edge | arrival (ns) | slew (ns) |
|---|---|---|---|
| ffd/Q | rise | 0.317083 | 0.038823 |
| d1/Y, lat/D | fall | 0.344576 | 0.016286 |
| lat/Q | fall | 0.628437 | 0.063467 |
| o/Y, ffy/D | rise | 0.677310 | 0.030137 |

Required 1.957240 ns, slack 1.279930 ns. The D→Q delay, 0.283861 ns, is the D arc's cell_fall at D's slew (0.016286 ns) and Q's load (0.002214 pF).

Min finds no path: OpenSTA prints "No paths found." and lat/Q and o/Y have no min arrival (the property reads INF). D→Q carries max arrivals only.

## Held closed (case 0)

No path in either analysis. The arrival properties of lat/Q and o/Y are -INF (max) and INF (min).

## Clocked

D from ffd reaches lat/D at 0.344576 ns (max) and 0.341716 ns (min), before SLEEP_B opens the latch at 1.0 ns, so no time is borrowed. Each analysis reports two checks and passes D→Q in neither. Q is launched from SLEEP_B by its rising_edge arc.

| analysis | check | startpoint | lat/Q edge, arrival, slew (ns) | arrival at endpoint (ns) | required (ns) | slack (ns) |
|---|---|---|---|---|---|---|
| max | ffy/D, group clk | lat/Q | fall, 1.323538, 0.063467 | 1.372411 | 1.957240 | 0.584829 |
| max | lat/D, group en | ffd/Q | | 0.344576 | 1.000000 | 0.655424 |
| min | ffy/D, group clk | lat/Q | rise, 1.273033, 0.050910 | 1.304652 | -0.030332 | 1.334985 |
| min | lat/D, group en | ffd/Q | | 0.341716 | 0.041282 | 0.300434 |

The max check at lat/D is against the opening edge, with "time borrowed from endpoint 0.0000" and a maximum borrow of 0.7103 ns (1.0 ns pulse less a 0.2897 ns library setup time). The min check at lat/D is a hold check against the closing edge of the previous cycle, at 0. The SLEEP_B→Q delay in max is 0.323538 ns, the enable arc's cell_fall at the 0.1 ns clock transition and 0.002214 pF.

## Slew at Q

Q's slews are the same under all three files and both analyses: 0.050910 ns rise and 0.063467 ns fall. They come from the enable arc SLEEP_B→Q at SLEEP_B's slew, never from D→Q.

Hand lookup of the fall_transition tables at Q's load of 0.002214 pF, which lies 0.42538 of the way from 0.00131045 to 0.00343455 pF:

| arc | input slew (ns) | rows at slews (ns) | values at the two loads | result (ns) |
|---|---|---|---|---|
| SLEEP_B→Q | 0.1 | 0.0531329 | 0.0562551, 0.0731141 | 0.0634266 |
| | | 0.1224740 | 0.0563117, 0.0731780 | 0.0634863 |
| | | 0.67589 of the way | | 0.0634669 |
| D→Q | 0.016286 | 0.01 | 0.0567451, 0.0733406 | 0.0638045 |
| | | 0.0230506 | 0.0568918, 0.0735237 | 0.0639667 |
| | | 0.48166 of the way | | 0.0638826 |

OpenSTA's 0.063467 ns is the enable arc's value. The D arc's value is larger, so a max merge would have taken it had D→Q set any slew at Q.

Three further runs of the held-open case, not committed, show what sets SLEEP_B's slew:

- Without `set_input_transition` on `sleep_b`, SLEEP_B's slew is 0 and Q's slews are 0.050853 and 0.063518 ns, the enable arc extrapolated to a zero input slew.
- With a 0.5 ns transition they are 0.050934 and 0.063593 ns.
- With D from a port (0.2 ns input delay) at a 0.01 ns or a 1.2 ns transition they are 0.050910 and 0.063467 ns both times, while D→Q's delay follows D's slew.

So a held SLEEP_B has a zero slew only when its port has no transition. OpenSTA 3.1.0 keeps `set_input_transition` on a port under `set_case_analysis`, reports it as the pin's slew, and looks the enable arc up at it. With a clock on SLEEP_B the slew property of the pin is 0, and the arc is looked up at the clock transition (0.063467 ns fall again, not the 0.063518 ns of a zero slew).

## Borrowing

Three more SDC files open the latch before D arrives, and `tests/test_timing_cases.py` holds them to OpenSTA in both analyses. In `borrowing.sdc` SLEEP_B opens at 0.2 ns and D borrows the time to its arrival, so the set-up at D is met with zero slack and Q is launched from D with that time given to it. In `past_max_borrow.sdc` the pulse from 0.1 ns to 0.5 ns is too short, so D borrows the most it may and the set-up check fails. In `two_periods.sdc` SLEEP_B runs at twice the period of clk, so set-up and hold edges are paired over the two clocks' common period.
