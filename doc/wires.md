# Wire models

A net is timed as an RC tree rooted at its driver. The tree comes from a SPEF `*D_NET`, where resistors carry no capacitance of their own and every capacitance sits on a node, or from a wire description in `tests/cases/`, where a segment is given by layer and length (or by resistance and capacitance per µm) and keeps its capacitance spread along it. On top of the tree sit three models: the Elmore delay in segment form, a two-pole fit per load, and the reduced pi that the driver sees. `basalt-arrival time` uses them in its delay pass, and `basalt-arrival wire` times bare nets from an ideal ramp.

```
basalt-arrival time ... --spef PARASITICS [--wire-model lumped|elmore|two-pole]
basalt-arrival wire --spef PARASITICS [--net NAME ...] --model elmore|two-pole [--input-slew SECONDS] --json FILE
```

With a SPEF the default is two-pole, and `lumped` gives the behaviour of OpenSTA's `lumped_cap`: the driver sees the net's total capacitance and the loads see its slew with no wire delay.

| file | step |
|---|---|
| `wire/tree.py` | the tree from a SPEF network, rooted at the driver, breadth first |
| `wire/description.py` | the tree from a wire description (TOML), with layer RC from `wire/layers.py` |
| `wire/elmore.py` | Elmore delay in segment form |
| `wire/moments.py` | transfer moments of every node and driving-point admittance moments |
| `wire/two_pole.py` | the per-load fit, the ramp response and its crossings |
| `wire/pi.py` | the O'Brien and Savarino pi |
| `wire/model.py` | delay and slew at every load of a net for a driver ramp |
| `timing/wires.py` | the forward pass's side: receivers, rails, thresholds, notes and JSON |

## Trees

The reader already refuses a net that is not connected through resistors. Building the tree refuses the rest: a net with no driver in `*CONN`, a resistor loop, and a node that the driver does not reach. Resistors in parallel between the same two nodes are first merged into one, as OpenSTA reads them. The message names the file, the line of the `*D_NET` and the nodes.

## Elmore delay

One pass from the leaves sums the capacitance beyond each node, side branches and their wires included. One pass from the driver gives each node its parent's delay plus `R × (C_own / 2 + C_beyond)` for the segment that reaches it. A side branch so counts as its whole capacitance lumped where it leaves the path, and its own resistance never enters. On the worked tree of the wire-practice page (FW1, section FN10-8: 0.19 Ω/µm and 0.1 fF/µm, 2000 µm to X, 3000 µm on to B, 4000 µm on to C, 100 fF at B and at C) this gives 522.5 ps to B and 608 ps to C, from the description and from its SPEF with one pi section a segment (`tests/cases/worked_tree`). The two planted faults turn B into 332.5 ps (side branch dropped) and 646 ps (half weight dropped).

In the forward pass the Elmore model gives each load the Elmore delay itself, as the page quotes it, with no ln 2, plus the offset of the load's threshold along the driver's ramp. Its slew follows PERI: the driver's slew and the one-pole step slew, `T_D × ln((1 − lower) / (1 − upper))`, added in quadrature.

## Moments and the two-pole fit

For the higher moments a distributed segment is split into ten pi sections, which keeps the Elmore delay exact. Each order of transfer moment takes two passes, as RICE does: from the leaves, the current that the previous order's voltages draw below each node; from the driver, the drop along the path. The driving-point admittance moments are the node capacitances weighted by the same moments.

At each load the [1/2] Padé fit of m1 to m3 gives `(1 + a1 s) / (1 + b1 s + b2 s²)`. It is kept when both poles are real and negative and the zero does not come after the slow pole, so the step response has no overshoot. A zero in the right half plane is kept: it gives a small dip at the start and, on random trees, a far better fit at far loads than dropping moments. Otherwise the load takes two real poles from m1 and m2 alone, and where they are not real either, one pole at the Elmore time constant. A load whose moments are exactly those of one pole (a single resistor into its capacitance) takes that pole and is not a fallback. Every fallback is printed by net, load and edge after the paths, and named in the JSON.

The driver's output is a saturated ramp whose full swing takes `slew × slew_derate / (upper − lower)`, and whose delay threshold is crossed at the cell's arrival. The load's waveform is that ramp through the fitted response, in closed form, and each crossing is found by Newton steps kept inside a bracket, at most 60. Wire delay is the load's delay-threshold crossing less the driver's, and wire slew the time between the load's slew thresholds, divided by its library's `slew_derate_from_library`. Thresholds are fractions of each pin's own rail, so a 1.5 V receiver on a 1.8 V driver crosses at 0.417 of the driver's swing.

## Receivers

Our Liberty gives each timing arc Liberty's receiver model for its input pin: `receiver_capacitance1` between the lower slew threshold and the delay threshold, `receiver_capacitance2` between the delay threshold and the upper slew threshold, rise and fall, over input slew and over the load on the arc's output (Characterisation, section Receiver capacitance). The output load matters because the receiver's own switching draws Miller charge, and its output load sets when and how fast that happens. A clkinvkapwr_8 input at a 479 ps falling edge shows 32.0 fF in the second window with 0.5 fF on its output, 21.8 fF with 200 fF and 19.8 fF with 1.7 pF. Each receiver is looked up at the load its own output drives, taken from the same load pass that sets the drivers' loads.

The wire model times each net three times over: with the receivers at their first capacitance for the lower crossing, at their second for the upper one, and at the mean of the two for the delay crossing itself, because the current at that moment charges what the receiver shows at its threshold. The lower and upper crossings are placed before and after the delay crossing by their own tree's times. On the first stage set the mean cut the load edges past the 2 ps wire-delay bound from 116 to 107 against using the first capacitance there.

The same model sets the driver's load. A cell arc's delay is looked up with the receivers at their first capacitance, and its slew is the mean of the slews with the receivers at their first and at their second, since each half of the 20% to 80% swing sees one. Each capacitance is looked up at the slew its own half of the swing has, found in three fixed-point steps. On a clkbufkapwr_2 driving 98 µm of met3 into a clkinvkapwr_8 and a clkbufkapwr_2, ngspice gave a falling delay of 162.1 ps where the pin capacitance gives 180.0 ps, and the receiver model 161.7 ps. The lumped model keeps pin capacitances throughout, so that it stays equal to OpenSTA's `lumped_cap`. With a library that has no receiver model (the kit's), pin capacitance stands, and the report says how many load pins took it.

The model does not follow every receiver. On falling edges of a clkbufkapwr_2 into several clkinvkapwr_8, the driver's slew in ngspice stays 5.5% to 8.3% longer than the model gives. The reviewer saw the receivers' inputs stall near their threshold while their outputs switch, and we take it that the charge averaged over a window does not follow that; it was not measured further. Each stage therefore also carries a receiver figure, the spread between its receivers' two capacitances over the driver's whole load, and the supported class is bounded by it.

## Reduced pi and the shielding figure

The first three admittance moments give the O'Brien and Savarino pi: `C2 = y2² / y3`, `C1 = y1 − C2`, `R = −y3² / y2³`. The driver's lookup stays at the total capacitance in this release, and each stage carries its shielding figure, `R · C2` over the driver's output transition from its table. The transition is used because a table delay can be near zero or negative. A net with no resistance, or with no capacitance behind its resistance, has no C2 and a shielding figure of zero. The JSON of `time` gives, for every net with parasitics, the pi and shielding figure by edge, the receiver figure (the spread between the receivers' two capacitances over the driver's load), whether each load had a receiver model, and each load's wire delay, slew and fit.

## How the models are held

| check | what | where |
|---|---|---|
| worked tree | 522.5 ps and 608 ps, both descriptions | `tests/test_wire.py`, and the two planted faults in sign-off |
| hand cases | moments, pi, one-pole ramp crossings, receivers' windows, rails | `tests/test_wire.py`, `tests/test_wire_timing.py` |
| independent Elmore and pi | linear algebra on random trees, 0.01 ps and 0.1% | `tests/test_wire_independent.py` |
| random bare trees | two-pole against ngspice from a 50 ps ramp, a score with every miss listed | `scripts/random_trees.py`, Random RC trees report |
| reduced pi | ngspice of the driver into the pi against the driver into the full net, met1_1000_inv8 | `pi-check` step of the test command |
| stages | wire delay within 2 ps and wire slew within 5% or 2 ps at every load, and the driver's delay and slew within 5% or 2 ps, in the supported class | `basalt-arrival stage-gate`, Stages at tt report |

## The supported class

A stage edge is in the supported class when its shielding figure and its receiver figure are both below their limits. The limits come from the fit half of the 38 nets: the two least-shielded stage edges of that half that miss a bound set them, the first by its receiver figure and the second by its shielding figure, so both stay outside. On the stage decks of 2026-12-20 that gives a shielding limit of 0.0163 and a receiver limit of 0.274, and 54 stage edges on met1, met2 and met3, 26 of them from the check half (`tests/cases/stages/gated.toml`). Each limit is the figure of a miss, so it is written again (`stage-gate --write-gated`) whenever the library's tables move. After gmin moved to 1e-16 the least-shielded miss, met1_chain4_buf2 falling, came out 1.4e-11 below its old figure and so inside the old limit, where its wire slew missed the bound by up to 3.2 ps (CI run of 2026-12-20 on 2 cores at commit f1571a1). Written again from that run, the limit moved by the same amount and the 54 stage edges stayed the same. In CI, `stage-gate` holds every load edge of the class from both halves to the bounds, fails when a committed stage edge leaves the class or is not compared, fails when no load edge of the class has more than 2 ps of wire delay in ngspice (47 of 245 have, up to 14.7 ps), and fails when a class with stage edges outside has no pending row. The li1 stages, the long met1 stages and the falling edges into many clkinvkapwr_8 stand outside, listed by layer and driver with their errors (`wire:class:...`).

An earlier rule took the pair of limits that kept the most fit-half stage edges inside (0.0304 and 0.257). The check half then showed two misses inside: met1_tree3_inv8 falling, 5.2% short in wire slew, and met1_chain6_buf2 rising, 4.4 ps short in wire delay behind seven loaded receivers. The present rule was chosen after that, so the check half is no longer blind to it, and both stages stay outside and listed.

The gate and the class are set out with every model's and every OpenSTA calculator's errors in Stages at tt (`doc/reports/stages_tt.md`).

## Speed

`scripts/bench_wire.py` generates a design of 10,000 instances with a SPEF (`scripts/generate_design.py`, seed 7) and times warm runs on the kit's Liberty. On 2026-12-20 at commit 6159855 it printed 4.9 s for `--wire-model lumped`, 7.2 s for `elmore` and 9.9 s for `two-pole`, against 1.2 s for OpenSTA with `lumped_cap` and 1.4 s with `dmp_ceff_two_pole`. The two-pole model so takes about twice the lumped run and seven times OpenSTA's.
