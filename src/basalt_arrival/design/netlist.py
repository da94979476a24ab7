"""Flat netlist: ports, instances and nets, bit-blasted."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from basalt_arrival.errors import DesignError

DIRECTIONS = ("input", "output", "inout")


@dataclass(frozen=True)
class Location:
    path: Path
    line: int

    def __str__(self) -> str:
        return f"{self.path}, line {self.line}"


@dataclass(eq=False)
class Port:
    """A top-level port bit; its pin name is its own name, such as data[3]."""

    name: str
    direction: str
    net: str


@dataclass(eq=False)
class Instance:
    """A leaf cell; pins maps each library pin to its net, None where unconnected."""

    name: str
    cell: str
    pins: dict[str, str | None]
    location: Location | None = None


@dataclass(eq=False)
class Net:
    """Driver and loads are pin names: inst/PIN for a cell pin, the port name for a port."""

    name: str
    driver: str | None = None
    loads: list[str] = field(default_factory=list)


@dataclass(eq=False)
class Netlist:
    top: str
    path: Path
    ports: dict[str, Port] = field(default_factory=dict)
    instances: dict[str, Instance] = field(default_factory=dict)
    nets: dict[str, Net] = field(default_factory=dict)
    # every other name of a net (assign, hierarchy) to the name kept
    aliases: dict[str, str] = field(default_factory=dict)
    # pins tied to 1'b0 or 1'b1, as "0" or "1"
    constants: dict[str, str] = field(default_factory=dict)

    def net_name(self, name: str) -> str:
        return self.aliases.get(name, name)

    def net(self, name: str) -> Net:
        try:
            return self.nets[self.net_name(name)]
        except KeyError:
            raise DesignError(f"{self.path}: no net {name} in {self.top}") from None

    def pin_net(self, pin: str) -> str | None:
        """Net on a pin, given as inst/PIN or a port name."""
        if pin in self.ports:
            return self.ports[pin].net
        instance_name, _, pin_name = pin.rpartition("/")
        instance = self.instances.get(instance_name)
        if instance is None or pin_name not in instance.pins:
            raise DesignError(f"{self.path}: no pin {pin} in {self.top}")
        return instance.pins[pin_name]


def split_pin(pin: str) -> tuple[str, str]:
    """inst/PIN into (inst, PIN); the instance name may hold slashes itself."""
    instance, _, pin_name = pin.rpartition("/")
    return instance, pin_name
