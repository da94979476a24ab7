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
    related: str
    output: str
    sense: str
    side: tuple[tuple[str, int], ...] = ()

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str
    arcs: tuple[Arc, ...]
    signal_power: str
    pg_pins: tuple[tuple[str, str], ...] = field(default=())

    def evaluate(self, levels: dict[str, int]) -> int:
        expression = self.function
        for pin, level in levels.items():
            expression = re.sub(rf"\b{pin}\b", str(level), expression)
        expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        return int(bool(eval(expression, {"__builtins__": {}})))


KAPWR_PG = (("KAPWR", "backup_power"), ("VGND", "primary_ground"), ("VNB", "pwell"),
            ("VPB", "nwell"), ("VPWR", "primary_power"))

CELLS = {
    spec.name: spec for spec in (
        CellSpec("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", ("A",), "Y", "(!A)",
                 (Arc("A", "Y", "negative_unate"),), "KAPWR", KAPWR_PG),
        CellSpec("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", ("A",), "X", "(A)",
                 (Arc("A", "X", "positive_unate"),), "KAPWR", KAPWR_PG),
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
