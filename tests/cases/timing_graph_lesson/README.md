# Timing-graph lesson

The two netlists of the lesson "The timing graph: arrival times and slew", rebuilt from its text and timed on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, read from the kit. All figures below were measured with OpenSTA 3.1.0 through `basalt_arrival.reference.opensta.run_opensta`.

## Hook

`hook_<driver>_<loads>.v` are written by `generate.py`. Flop ffa launches through c1 and c2 (inv_1) into A of g (nand2_1), and o (inv_1) drives ffc/D. B of g comes from w, whose input is port `en` and which also drives the D pins of `<loads>` sink flops. w is inv_1 or inv_4. ffa/D is port `din`. `constraints.sdc` gives a 1 ns ideal clock with a 0.1 ns clock transition and a transition on `en`, and no input delay on any port.

The case shows slew travelling apart from arrivals. `en` has a slew and only an unclocked arrival, so no path from `en` is constrained or reported. Its slew still reaches g/B, the B arc gives g the slowest output edge, and the path through g/A inherits it.

Max path `-through g/A -to ffc/D`:

| w | loads | arrival at ffc/D (ns) | slew at g/Y (ns) | lesson |
|---|---|---|---|---|
| inv_1 | 1 | 0.441530 | 0.040767 | 441.5 ps |
| inv_1 | 32 | 0.449720 | 0.078065 | 0.4497 ns, 0.0781 ns at g/Y |
| inv_1 | 64 | 0.456240 | 0.114488 | 456.2 ps |
| inv_4 | 1 | 0.441508 | 0.040697 | 441.5 ps |
| inv_4 | 32 | 0.442413 | 0.043699 | 0.4424 ns |
| inv_4 | 64 | 0.445409 | 0.053985 | 445.4 ps |

With inv_1 and 32 loads the report equals the lesson's line for line in the columns it prints (`-fields {slew cap}` leaves out the input pin and net lines), o/Y included at 0.0240 ns.

The min path through g/A with inv_1 and 32 loads arrives at 0.439611 ns with 0.034402 ns at g/Y, A's own slew, because min keeps the least slew at a pin.

### The transition on en

The lesson does not give it. At 0.1 ns the four-digit figures are 0.4416 (inv_1, 1 load), 0.4497 with o/Y at 0.0241 (inv_1, 32), 0.4427 (inv_4, 32) and 0.4455 (inv_4, 64), so inv_4 at 32 loads misses the lesson's 0.4424. A sweep of the transition from 0 to 0.2 ns (one OpenSTA run on a netlist holding every copy, `en` shared) matched all six arrivals, 0.0781 at g/Y and 0.0240 at o/Y at 0.02, 0.05 and 0.055 ns. From 0.03 to 0.045 ns g/Y reads 0.0780, and from 0.06 ns up inv_4 at 32 loads reads 0.4425 or more. The case uses 0.05 ns.

The lesson's plot also has points at 10 to 60 loads. At 0.05 ns five of its fourteen values there differ from OpenSTA by 0.1 to 0.2 ps at one decimal (inv_1 at 40 loads 451.5 against 451.4 ps, inv_1 at 60 455.5 against 455.4, inv_4 at 20 441.6 against 441.8, inv_4 at 30 442.2 against 442.3, inv_4 at 40 443.2 against 443.1), and no transition tried matched them all. They are not part of this case.

### How OpenSTA seeds en

`en` has a transition and no input delay. Its pin properties give an arrival of 0 for both edges in both analyses, which is an unclocked arrival, and a slew of 0.05 ns. The unclocked arrival travels on. With inv_1 and 32 loads w/Y rises at 0.3515 ns with a 0.4623 ns slew, and the max fall arrival property of g/Y is 0.4445 ns, set by B and later than any clocked path there. `report_checks -through g/B` finds no path. With `-unconstrained` it reports en to ffc/D in the group `unconstrained`.

## Two-flop path

`path2.v` and `path2.sdc` are the netlist and constraints of the section "Pins are nodes, arcs are edges": ff1 → u1 (inv_1) → A of u2 (nand2_1) → ff2, port b into B of u2, ff2/Q to port y, 0.2 ns input delays on a and b and a 0.2 ns output delay on y.

| analysis | startpoint | arrival at ff2/D (ns) | slack (ns) | lesson |
|---|---|---|---|---|
| max | ff1/Q | 0.378928 | 0.532912 | 0.3789, 0.5329 |
| min | b | 0.235010 | 0.255519 | 0.2350, 0.2555 |
