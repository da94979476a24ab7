"""Writes the slew-merge netlists: fanout_<loads>.v and late_sleep.v."""
from pathlib import Path

LOADS = (1, 2, 4, 8, 16, 32, 64)
LATE_SLEEP_LOADS = 32


def netlist(loads: int, late_sleep: bool = False) -> str:
    # iso/SLEEP is one of the loads of w; the others are flop D pins
    sinks = "".join(f"  sky130_fd_sc_hd__dfxtp_1 s{index} (.CLK(clk), .D(ns), .Q());\n"
                    for index in range(loads - 1))
    if late_sleep:
        inputs, wires = "clk, din, dsleep", "qa, na1, na2, qs, ns, nx, no"
        sleep_source = ("  sky130_fd_sc_hd__dfxtp_1 ffs (.CLK(clk), .D(dsleep), .Q(qs));\n"
                        "  sky130_fd_sc_hd__inv_1 w (.A(qs), .Y(ns));\n")
        title = f"SLEEP launched by flop ffs, loads on w: {loads}"
    else:
        inputs, wires = "clk, din, sleep", "qa, na1, na2, ns, nx, no"
        sleep_source = "  sky130_fd_sc_hd__inv_1 w (.A(sleep), .Y(ns));\n"
        title = f"SLEEP from port sleep, loads on w: {loads}"
    return (
        f"// slew merge at an isobufsrc_4 output, {title}\n"
        "module slew_merge (" + inputs + ");\n"
        f"  input {inputs};\n"
        f"  wire {wires};\n"
        "  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(din), .Q(qa));\n"
        "  sky130_fd_sc_hd__inv_1 c1 (.A(qa), .Y(na1));\n"
        "  sky130_fd_sc_hd__inv_1 c2 (.A(na1), .Y(na2));\n"
        "  sky130_fd_sc_hd__lpflow_isobufsrc_4 iso (.A(na2), .SLEEP(ns), .X(nx));\n"
        "  sky130_fd_sc_hd__inv_1 o (.A(nx), .Y(no));\n"
        "  sky130_fd_sc_hd__dfxtp_1 ffx (.CLK(clk), .D(no), .Q());\n"
        f"{sleep_source}"
        f"{sinks}"
        "endmodule\n"
    )


if __name__ == "__main__":
    folder = Path(__file__).parent
    for loads in LOADS:
        (folder / f"fanout_{loads}.v").write_text(netlist(loads))
    (folder / "late_sleep.v").write_text(netlist(LATE_SLEEP_LOADS, late_sleep=True))
