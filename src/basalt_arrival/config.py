import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ConfigError, KitError

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF_CONFIG = ROOT / "signoff" / "basalt.toml"
KIT = os.environ.get("PDK", "sky130A")
CELL_LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Settings:
    corners: dict[str, Corner]
    cells: list[str]
    spice_options: str
    extra: dict = field(default_factory=dict)
    path: Path | None = None
    included: Path | None = None

    def corner(self, name: str) -> Corner:
        if name in self.corners:
            return self.corners[name]
        files = str(self.path or SIGNOFF_CONFIG)
        if self.included:
            files += f" or the file it includes, {self.included}"
        raise ConfigError(f"corner {name} is not defined in {files} (corners: {', '.join(self.corners)})")


def _load_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such configuration") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None


def load_settings(path: Path = SIGNOFF_CONFIG) -> Settings:
    """Read the sign-off configuration and the limits file it includes."""
    path = Path(path)
    data = _load_toml(path)
    merged = dict(data)
    include = data.get("include")
    included_path = None
    if include:
        if not isinstance(include, str):
            raise ConfigError(f"{path}: include = {include!r} is not a path")
        # relative to the project's root, as sign-off reads it, wherever the file lies
        included_path = Path(include) if Path(include).is_absolute() else ROOT / include
        if not included_path.is_file():
            raise ConfigError(f"{path}: include {include} not found at {included_path} "
                              f"(include paths are relative to the project's root, {ROOT}, as sign-off reads them)")
        included = _load_toml(included_path)
        # tables merge key by key, as sign-off reads them
        for key, value in included.items():
            if key == "corner":
                continue
            if isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**value, **merged[key]}
            else:
                merged.setdefault(key, value)
        merged["corner"] = included.get("corner", []) + data.get("corner", [])

    # corners merged by name
    by_name: dict[str, dict] = {}
    for entry in merged.get("corner", []):
        if "name" not in entry:
            raise ConfigError(f"{path}: corner without a name")
        by_name.setdefault(entry["name"], {}).update(entry)

    corners = {}
    for name, entry in by_name.items():
        values = {}
        for field_name, convert in (("process", str), ("vdd", float), ("temp", float)):
            if field_name not in entry:
                raise ConfigError(f"{path}: corner {name} without {field_name}")
            try:
                values[field_name] = convert(entry[field_name])
            except (TypeError, ValueError):
                raise ConfigError(f"{path}: corner {name}: {field_name} = {entry[field_name]!r} "
                                  f"is not a {convert.__name__}") from None
        corners[name] = Corner(name, **values)
    if not corners:
        raise ConfigError(f"{path}: no [[corner]] entries")

    cells = list(merged.get("library", {}).get("cells", []))
    if not cells:
        raise ConfigError(f"{path}: no [library] cells")
    options = merged.get("spice", {}).get("options", "")
    return Settings(corners, cells, options, merged, path, included_path)


def gmin(settings: Settings) -> float:
    source = settings.path or SIGNOFF_CONFIG
    match = re.search(r"\bgmin\s*=\s*(\S+)", settings.spice_options, re.IGNORECASE)
    if not match:
        raise ConfigError(f"{source}: [spice] options sets no gmin")
    try:
        return float(match.group(1))
    except ValueError:
        raise ConfigError(f"{source}: gmin {match.group(1)!r} is not a number") from None


def kit_root(kit: str | None = None) -> Path:
    kit = kit or KIT
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT={value}")
    return root


def kit_path(*parts: str, kit: str | None = None) -> Path:
    path = kit_root(kit).joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit path missing: {path}")
    return path
