from string import Template

from ..config import ROOT
from ..errors import SpiceError

DECKS = ROOT / "decks"


def template(name: str) -> Template:
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    return Template(path.read_text())


def render(name: str, **values) -> str:
    try:
        return template(name).substitute(**{key: str(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise SpiceError(f"deck template {name}: {error}") from None


def spice_number(value: float) -> str:
    return f"{value:.6g}"
