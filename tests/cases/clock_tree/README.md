# Clock tree with shared pins, a held latch and clock gates

Port `clk` drives cb (`lpflow_clkbufkapwr_2`), whose output `clk_root` clocks the rising flops r1 to r5 (`dfxtp_1`) and feeds ci (`lpflow_clkinvkapwr_8`) and two `and2_1` clock gates. ci's output `clk_inv` clocks f1 to f3 (`dfxtp_1`, so they take the falling edge of clk) and n1, n2 (`dfrtn_1`, whose CLK_N falls when clk rises; RESET_B is tied high by a `conb_1`). Gate cg has the clock on A and port `en` on B with a 1.5 ns transition and no input delay, and clocks g1 and g2. Gate cgf is its twin with port `en_fast` at 0.05 ns, clocking h1 and h2 on a net of the same parasitics. An `lpflow_inputisolatch_1` with SLEEP_B from port `sleep_b` sits between g2 and r5. `design.spef` gives every net: the clock nets as small met1-like RC trees, the data nets as short stars.

`constraints.sdc` has a 2 ns propagated clock, cell and net derates of 0.95 early and 1.05 late, source latency 0.10 ns early and 0.13 ns late, uncertainty 0.05 ns for setup and 0.02 ns for hold, input and output delays, and `set_case_analysis 1` on `sleep_b`. `ideal.sdc` is the same without `set_propagated_clock` and with a 0.05 ns `set_clock_transition`. `latency_propagated.sdc` and `latency_ideal.sdc` give the source latency by edge (0.10 and 0.13 ns rising, 0.11 and 0.17 ns falling, early and late), the ideal one network latency by edge as well (0.20 and 0.26 ns rising, 0.21 and 0.29 ns falling, min and max), and both an uncertainty between the clock's own edges (0.08 ns set-up from rise to fall, 0.03 ns hold from fall to rise). `tests/test_clock_network.py` holds all four against OpenSTA.

Every figure below comes from OpenSTA 3.1.0 runs of `run.tcl` (the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, `lumped_cap`, `report_checks -group_path_count 100 -endpoint_path_count 1 -fields {slew cap} -digits 4`, then the same with `-format full_clock_expanded`). `CLOCK_TREE_SDC` picks the SDC (`constraints.sdc` unless set) and `CLOCK_TREE_ANALYSIS` the analysis (`max` unless set). No run printed a warning.

## Shared pins

Late and early clock arrivals from the pin properties, in ns:

| pin | edge | late | early | late − early |
|---|---|---|---|---|
| cb/X | rise | 0.399700 | 0.344015 | 0.055685 |
| cb/X | fall | 1.358499 | 1.306737 | 0.051762 |
| ci/Y | rise | 1.451913 | 1.391255 | 0.060658 |
| ci/Y | fall | 0.489193 | 0.424984 | 0.064209 |

At cb/X the difference is 0.03 ns of source latency plus a tenth of cb's delay before derating (0.256857 ns rising, 0.217618 ns falling). The clock paths in the reports give cg/X and cgf/X a late rising arrival of 0.6084 ns and an early one of 0.5328 ns, 0.0756 ns apart. The pin properties of cg/X and cgf/X are not clock figures: they also hold the unclocked arrival from the enable port.

## Credit per pair

The credit is the `clock reconvergence pessimism` line, positive in setup checks and negative in hold checks, of the same size in both.

| path | last shared pin, edges | rule | credit (ns) |
|---|---|---|---|
| r1 → r2 | cb/X, rise and rise | same edge | 0.0557 |
| r2 → f1 | cb/X, rise and fall | smaller of the two, here the capture edge | 0.0518 |
| f2 → r4 | cb/X, fall and rise | smaller of the two, here the launch edge | 0.0518 |
| f1 → f2 | ci/Y, rise and rise | same edge | 0.0607 |
| n1 → n2 | ci/Y, fall and fall | same edge | 0.0642 |
| f2 → n1 | ci/Y, rise and fall | smaller of the two, here the launch edge | 0.0607 |
| n2 → f3 | ci/Y, fall and rise | smaller of the two, here the capture edge | 0.0607 |
| n2 → r3 | cb/X, rise and rise (fall at ci/Y) | same edge | 0.0557 |
| r3 → g1, r3 → h1 | cb/X, rise and rise | same edge | 0.0557 |
| g1 → g2, h1 → h2 | cg/X and cgf/X, rise and rise | same edge | 0.0756 |
| g2 → r5 through lat D→Q | cb/X, rise and rise | no credit through a latch | 0 |
| din → r1, r4 → dout | none | no credit at ports | 0 |

The path through the latch is found in max analysis only (slack 0.8677 ns); min analysis reports no path to r5/D. The worst setup slack is 0.3316 ns (n2 → f3) and the worst hold slack is −0.0100 ns (din → r1).

With `ideal.sdc` every path prints a credit of 0.0000 in both analyses, although the source latency is still 0.13 ns late and 0.10 ns early. The arrival and slew properties of cb/X, ci/Y and the register clock pins read the same as with the propagated clock; ideal paths do not use them and take the clock at its edge plus source latency, with the 0.05 ns clock transition.

## Slews at register clock pins

Slews in ns, from the pin properties (max rise, max fall, min rise, min fall):

| pins | max rise | max fall | min rise | min fall |
|---|---|---|---|---|
| r1 to r5 on cb/X | 0.262806 | 0.167726 | 0.262806 | 0.167726 |
| f1 to f3, n1, n2 on ci/Y | 0.052100 | 0.067129 | 0.052100 | 0.067129 |
| g1, g2 behind cg (`en` 1.5 ns) | 0.104286 | 0.083953 | 0.087874 | 0.052045 |
| h1, h2 behind cgf (`en_fast` 0.05 ns) | 0.087874 | 0.052888 | 0.085517 | 0.052045 |

Both gates see the same A slew and load and have the same A→X delays (0.2087 ns late, 0.1888 ns early, rising), so the gap between g and h comes from the B arc alone. Max keeps the largest slew over A and B, so the 1.5 ns enable puts 0.1043 ns at g1/CLK rising against 0.0879 ns from A, and g1's CLK→Q is 0.3436 ns against h1's 0.3372 ns. Min keeps the least, so the fast enable gives h's early clock path 0.0855 ns, below A's 0.0879 ns. The ungated flops on cb/X have the largest slew of all, 0.2628 ns, because cb drives 47.7 fF when rising (44.2 fF falling, by the pins' edge capacitances).
