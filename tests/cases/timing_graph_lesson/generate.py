"""Writes the hook netlists of the timing-graph lesson: hook_<driver>_<loads>.v."""
from pathlib import Path

DRIVERS = ("inv_1", "inv_4")
LOADS = (1, 32, 64)


def hook(driver: str, loads: int) -> str:
    sinks = "".join(f"  sky130_fd_sc_hd__dfxtp_1 s{index} (.CLK(clk), .D(nb), .Q());\n"
                    for index in range(loads))
    return (
        f"// timing-graph lesson hook, B of g driven by {driver}, sink flops on B: {loads}\n"
        "module hook (clk, din, en);\n"
        "  input clk, din, en;\n"
        "  wire qa, na1, na2, nb, ny, no;\n"
        "  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(din), .Q(qa));\n"
        "  sky130_fd_sc_hd__inv_1 c1 (.A(qa), .Y(na1));\n"
        "  sky130_fd_sc_hd__inv_1 c2 (.A(na1), .Y(na2));\n"
        "  sky130_fd_sc_hd__nand2_1 g (.A(na2), .B(nb), .Y(ny));\n"
        "  sky130_fd_sc_hd__inv_1 o (.A(ny), .Y(no));\n"
        "  sky130_fd_sc_hd__dfxtp_1 ffc (.CLK(clk), .D(no), .Q());\n"
        f"  sky130_fd_sc_hd__{driver} w (.A(en), .Y(nb));\n"
        f"{sinks}"
        "endmodule\n"
    )


if __name__ == "__main__":
    folder = Path(__file__).parent
    for driver in DRIVERS:
        for loads in LOADS:
            (folder / f"hook_{driver}_{loads}.v").write_text(hook(driver, loads))
