import re
from dataclasses import dataclass, field
from pathlib import Path

from ..config import ROOT
from ..errors import ConfigError, SpiceError

EXTRACTED = ROOT / "build" / "extracted"

GROUND_PINS = {"VGND": 0.0, "VNB": 0.0}
POWER_PINS = ("VPWR", "VPB", "KAPWR")


@dataclass(frozen=True)
class Arc:
    """One timing arc as it is simulated.

    A non-unate edge arc (the latch's enable) is two of these, one for each
    output edge, each with its own side levels and stored state (`initial`,
    the level of the output before the edge).
    """
    related: str
    output: str
    sense: str
    side: tuple[tuple[str, int], ...] = ()
    timing_type: str = "combinational"
    edge: str | None = None
    initial: int | None = None

    def output_edge(self, input_edge: str) -> str:
        if self.edge is not None:
            return self.edge
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def input_edges(self) -> tuple[str, ...]:
        if self.timing_type == "rising_edge":
            return ("rise",)
        if self.timing_type == "falling_edge":
            return ("fall",)
        return ("rise", "fall")

    def key(self, input_edge: str) -> str:
        """Name of one table pair in the unseen points and the summary."""
        if self.edge is not None:
            return f"{self.related}/{input_edge}/{self.edge}"
        return f"{self.related}/{input_edge}"

    def group(self) -> tuple[str, str, str]:
        """Arcs written into one Liberty timing group."""
        return (self.related, self.output, self.timing_type)


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str
    arcs: tuple[Arc, ...]
    signal_power: str
    pg_pins: tuple[tuple[str, str], ...] = field(default=())
    # a latch: its data pin, its enable and the node that holds the inverse of the output
    latch: tuple[str, str, str] | None = None
    enable_pin: str | None = None

    def evaluate(self, levels: dict[str, int]) -> int:
        expression = self.function
        for pin, level in levels.items():
            expression = re.sub(rf"\b{pin}\b", str(level), expression)
        expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        return int(bool(eval(expression, {"__builtins__": {}})))


KAPWR_PG = (("KAPWR", "backup_power"), ("VGND", "primary_ground"), ("VNB", "pwell"),
            ("VPB", "nwell"), ("VPWR", "primary_power"))
VPWR_PG = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))

# storage node of the extracted latch: the output inverter's gate, so it holds !Q
LATCH_STORAGE = "a_476_47"

CELLS = {
    spec.name: spec for spec in (
        CellSpec("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", ("A",), "Y", "(!A)",
                 (Arc("A", "Y", "negative_unate"),), "KAPWR", KAPWR_PG),
        CellSpec("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", ("A",), "X", "(A)",
                 (Arc("A", "X", "positive_unate"),), "KAPWR", KAPWR_PG),
        CellSpec("sky130_fd_sc_hd__lpflow_isobufsrc_4", ("A", "SLEEP"), "X", "(A&!SLEEP)",
                 (Arc("A", "X", "positive_unate", (("SLEEP", 0),)),
                  Arc("SLEEP", "X", "negative_unate", (("A", 1),))), "VPWR", VPWR_PG, enable_pin="SLEEP"),
        CellSpec("sky130_fd_sc_hd__lpflow_inputiso0n_1", ("A", "SLEEP_B"), "X", "(A&SLEEP_B)",
                 (Arc("A", "X", "positive_unate", (("SLEEP_B", 1),)),
                  Arc("SLEEP_B", "X", "positive_unate", (("A", 1),))), "VPWR", VPWR_PG, enable_pin="SLEEP_B"),
        CellSpec("sky130_fd_sc_hd__lpflow_inputisolatch_1", ("D", "SLEEP_B"), "Q", "IQ",
                 (Arc("D", "Q", "positive_unate", (("SLEEP_B", 1),)),
                  Arc("SLEEP_B", "Q", "non_unate", (("D", 1),), "rising_edge", "rise", 0),
                  Arc("SLEEP_B", "Q", "non_unate", (("D", 0),), "rising_edge", "fall", 1)),
                 "VPWR", VPWR_PG, latch=("D", "SLEEP_B", LATCH_STORAGE), enable_pin="SLEEP_B"),
    )
}


def cell_spec(name: str) -> CellSpec:
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise ConfigError(f"cell {name} has no characterisation set-up (known: {known})")
    return CELLS[name]


def extracted_netlist(name: str, folder: Path = EXTRACTED) -> Path:
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SpiceError(f"extracted netlist missing: {path} (run: signoff extract signoff/basalt.toml {name})")
    return path


def subcircuit_ports(path: Path, name: str) -> list[str]:
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError(f"{path}: no .subckt {name}")
    return match.group(1).split()
