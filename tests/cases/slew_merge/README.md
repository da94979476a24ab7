# Slew merge at an isolation cell

An `sky130_fd_sc_hd__lpflow_isobufsrc_4` (X = A & !SLEEP) whose output edge is set by its SLEEP input on a path that never passes SLEEP. Timed on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, read from the kit. All figures below were measured with OpenSTA 3.1.0 through `basalt_arrival.reference.opensta.run_opensta`.

## Side load sweep

`fanout_<loads>.v` are written by `generate.py`. Flop ffa launches through c1 and c2 (inv_1) into iso/A, and X drives o (inv_1) into ffx/D. SLEEP comes from w (inv_1), whose input is port `sleep`. w drives iso/SLEEP and `<loads> - 1` sink flop D pins, so its fanout is `<loads>`. `constraints.sdc` gives a 1 ns ideal clock with a 0.1 ns clock transition and a 0.1 ns transition on `sleep`, with no input delay on any port.

Paths `-through iso/A -to ffx/D`:

| loads | max arrival at ffx/D (ns) | max X slew, rise (ns) | min arrival (ns) | min X slew, fall (ns) | w/Y slew rise, fall (ns) |
|---|---|---|---|---|---|
| 1 | 0.523936 | 0.051088 | 0.511416 | 0.024319 | 0.087612, 0.051857 |
| 2 | 0.523946 | 0.051121 | 0.511416 | 0.024319 | 0.100404, 0.057852 |
| 4 | 0.524083 | 0.051575 | 0.511416 | 0.024319 | 0.126883, 0.071338 |
| 8 | 0.524357 | 0.052483 | 0.511416 | 0.024319 | 0.179841, 0.098311 |
| 16 | 0.525186 | 0.056672 | 0.511416 | 0.024319 | 0.287347, 0.155012 |
| 32 | 0.527361 | 0.068819 | 0.511416 | 0.024319 | 0.504019, 0.272114 |
| 64 | 0.531613 | 0.092571 | 0.511416 | 0.024319 | 0.934574, 0.509522 |

In max analysis iso/X rises at 0.492264 ns at every load. Only its slew grows, with the falling SLEEP slew, and o pays for it. Min analysis keeps the least slew at X, so its path does not move. The max arrival at ffx/D grows by 7.7 ps from 1 to 64 loads.

The arrival properties of iso/X are not path figures. SLEEP's arrival is unclocked (0 at the port), and at 64 loads its max rise arrival at X is 0.641674 ns against 0.492264 ns on the path. In min analysis the unclocked fall arrival at X is the earlier one up to 32 loads (0.147301 ns at 1 load, 0.459395 ns at 32, against 0.478215 ns on the path).

## SLEEP later than A

`late_sleep.v` (also from `generate.py`) launches SLEEP from a second flop, ffs, through w with 32 loads, so SLEEP is clocked and later than A. `late_sleep.sdc` has the same clock and no transition or delay on any port.

| selection | analysis | startpoint | arrival at ffx/D (ns) | X edge, arrival, slew (ns) |
|---|---|---|---|---|
| `-to ffx/D` | max | ffs/Q | 0.788422 | fall, 0.736810, 0.072003 |
| `-through iso/A -to ffx/D` | max | ffa/Q | 0.527352 | rise, 0.492264, 0.068772 |
| `-through iso/SLEEP -to ffx/D` | min | ffs/Q | 0.736251 | rise, 0.704578, 0.051088 |
| `-through iso/A -to ffx/D` | min | ffa/Q | 0.511416 | fall, 0.478215, 0.024319 |

The stored max arrivals at X come from SLEEP (0.704578 ns rise, 0.736810 ns fall), so the worst path at ffx/D passes SLEEP, and `-through iso/A` still finds the A path, 261 ps earlier.
