# Timing-graph lesson: basalt-arrival beside OpenSTA and the lesson

Written by `scripts/lesson_case.py` at commit 9b569fb. The netlists are those of `tests/cases/timing_graph_lesson`, rebuilt from the lesson "The timing graph: arrival times and slew", timed on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` with ideal wires. Our figures come from `basalt-arrival time`, OpenSTA's from OpenSTA 3.1.0 read at six decimals, in the same run.

The hook, paths through g/A to ffc/D (section "Slew travels, and merges at a pin"), with a 0.05 ns transition on en and no input delay there:

| w | sink flops | lesson (ns) | ours (ns) | OpenSTA (ns) | lesson g/Y slew (ns) | ours g/Y slew (ns) |
|---|---|---|---|---|---|---|
| inv_1 | 1 | 0.4415 | 0.441530 | 0.441530 |  | 0.040767 |
| inv_1 | 32 | 0.4497 | 0.449720 | 0.449720 | 0.0781 | 0.078065 |
| inv_1 | 64 | 0.4562 | 0.456240 | 0.456240 |  | 0.114488 |
| inv_4 | 1 | 0.4415 | 0.441508 | 0.441508 |  | 0.040697 |
| inv_4 | 32 | 0.4424 | 0.442413 | 0.442413 |  | 0.043699 |
| inv_4 | 64 | 0.4454 | 0.445409 | 0.445409 |  | 0.053985 |

The two-flop path (section "Latest for setup, earliest for hold"), worst path to ff2/D:

| analysis | lesson arrival (ns) | ours (ns) | OpenSTA (ns) | lesson slack (ns) | ours slack (ns) |
|---|---|---|---|---|---|
| max | 0.3789 | 0.378928 | 0.378928 | 0.5329 | 0.532913 |
| min | 0.2350 | 0.235010 | 0.235010 | 0.2555 | 0.255519 |

The lesson does not give en's transition. At 0.1 ns, inv_4 with 32 sink flops arrives at 0.4427 ns here and 0.4427 ns in OpenSTA, against the lesson's 0.4424 ns, so the case uses 0.05 ns (the case's README gives the sweep).
