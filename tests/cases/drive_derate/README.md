# Driving cells and derates

Two flops with an inverter and a nand2 between them and a buffer to the output port, on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Port `a` is driven by an `inv_2` with no input transition, port `en` by a `buf_1` with 0.2 ns and 0.3 ns input transitions, and the SDC derates cell delays by 1.1 late and 0.9 early.

OpenSTA 3.1.0 adds to an input port's arrival only the part of the driving cell's delay that the port's load adds (the delay at the load less the delay at no load), and derates it with the cell delays. `tests/test_timing_cases.py` holds both analyses to OpenSTA within 0.5 ps.
