import os
import threading
from pathlib import Path

import numpy as np


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def quoted_list(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


class Group:
    """A Liberty group: attributes, complex attributes and subgroups, in order."""

    def __init__(self, kind: str, name: str = ""):
        self.kind = kind
        self.name = name
        self.items: list = []

    def attribute(self, name: str, value, quote: bool = False):
        if isinstance(value, bool):
            text = "true" if value else "false"
        elif isinstance(value, (int, float, np.floating)):
            text = number(float(value))
        else:
            text = str(value)
        if quote:
            text = f'"{text}"'
        self.items.append(f"{name} : {text};")
        return self

    def complex(self, name: str, *values: str):
        self.items.append(f"{name} ({', '.join(values)});")
        return self

    def group(self, kind: str, name: str = "") -> "Group":
        child = Group(kind, name)
        self.items.append(child)
        return child

    def template(self, kind: str, name: str, axes) -> "Group":
        """A table template; axes are (variable, index in SI units, unit) in order."""
        template = self.group(kind, name)
        for number, (variable, _, _) in enumerate(axes, start=1):
            template.attribute(f"variable_{number}", variable)
        for number, (_, index, unit) in enumerate(axes, start=1):
            template.complex(f"index_{number}", quoted_list(np.asarray(index) / unit))
        return template

    def table(self, kind: str, template: str, index_1, index_2, values, scale: float):
        table = self.group(kind, template)
        table.complex("index_1", quoted_list(np.asarray(index_1) / scale[0]))
        table.complex("index_2", quoted_list(np.asarray(index_2) / scale[1]))
        rows = [quoted_list(row) for row in np.asarray(values) / scale[2]]
        table.items.append("values (" + ", \\\n".join(rows) + ");")
        return table

    def lines(self, depth: int = 0) -> list[str]:
        pad = "  " * depth
        name = f'"{self.name}"' if self.name else ""
        out = [f"{pad}{self.kind} ({name}) {{"]
        for item in self.items:
            if isinstance(item, Group):
                out += item.lines(depth + 1)
            else:
                out += [f"{pad}  {part}" for part in item.split("\n")]
        out.append(f"{pad}}}")
        return out


def write_atomic(path: Path, text: str | bytes) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        if isinstance(text, bytes):
            temporary.write_bytes(text)
        else:
            temporary.write_text(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
