#!/usr/bin/env python3
"""Random design of hd and lpflow cells with flops, ports and an RC tree on every net."""

from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from basalt_arrival.design.netlist import Location  # noqa: E402
from basalt_arrival.design.spef import RCNetwork, write_spef  # noqa: E402

PREFIX = "sky130_fd_sc_hd__"
# cell, inputs, output
GATES = [
    ("inv_1", ("A",), "Y"),
    ("inv_2", ("A",), "Y"),
    ("buf_1", ("A",), "X"),
    ("buf_2", ("A",), "X"),
    ("nand2_1", ("A", "B"), "Y"),
    ("nor2_1", ("A", "B"), "Y"),
    ("and2_1", ("A", "B"), "X"),
    ("or2_1", ("A", "B"), "X"),
    ("xor2_1", ("A", "B"), "X"),
    ("a21oi_1", ("A1", "A2", "B1"), "Y"),
    ("mux2_1", ("A0", "A1", "S"), "X"),
    ("lpflow_isobufsrc_4", ("A", "SLEEP"), "X"),
    ("lpflow_inputiso0n_1", ("A", "SLEEP_B"), "X"),
    ("lpflow_clkbufkapwr_2", ("A",), "X"),
    ("lpflow_clkinvkapwr_8", ("A",), "Y"),
]
FLOP_SHARE = 0.1


def generate(instances: int, seed: int, inputs: int, outputs: int):
    rng = random.Random(seed)
    lines = []
    ports = ["clk"] + [f"in{number}" for number in range(inputs)] + [f"out{number}" for number in range(outputs)]
    # signals that can feed a cell, with their fanout so far
    pool = [f"in{number}" for number in range(inputs)]
    fanout = {name: 0 for name in pool}
    drivers = {name: name for name in pool}
    loads: dict[str, list[str]] = {name: [] for name in pool}
    cells = []

    def pick() -> str:
        # mostly recent signals so that paths get deep, some old ones for reconvergence
        for _ in range(20):
            if rng.random() < 0.7:
                name = pool[max(0, len(pool) - 1 - int(rng.expovariate(1 / 12)))]
            else:
                name = rng.choice(pool)
            if fanout[name] < 6:
                return name
        return rng.choice(pool)

    flops = max(2, int(instances * FLOP_SHARE))
    drivers["clk"] = "clk"
    loads["clk"] = [f"ff{number}/CLK" for number in range(flops)]
    # flops first, so that their Q outputs start paths
    for number in range(flops):
        net = f"q{number}"
        cells.append((f"ff{number}", "dfxtp_1", {"CLK": "clk", "D": None, "Q": net}))
        pool.append(net)
        fanout[net] = 0
        drivers[net] = f"ff{number}/Q"
        loads[net] = []
    for number in range(instances - flops):
        cell, pins, output = rng.choice(GATES)
        net = f"n{number}"
        connections = {}
        for pin in pins:
            source = pick()
            connections[pin] = source
            fanout[source] += 1
            loads[source].append(f"u{number}/{pin}")
        connections[output] = net
        cells.append((f"u{number}", cell, connections))
        pool.append(net)
        fanout[net] = 0
        drivers[net] = f"u{number}/{output}"
        loads[net] = []

    # flop data pins and outputs from late signals
    for name, cell, connections in cells:
        if cell == "dfxtp_1":
            source = pick()
            connections["D"] = source
            fanout[source] += 1
            loads[source].append(f"{name}/D")
    output_nets = {}
    for number in range(outputs):
        source = pool[-1 - number]
        output_nets[f"out{number}"] = source
        loads[source].append(f"out{number}")

    # verilog
    lines.append(f"module top ({', '.join(ports)});")
    lines.append("  input clk;")
    for number in range(inputs):
        lines.append(f"  input in{number};")
    for number in range(outputs):
        lines.append(f"  output out{number};")
    wires = [net for net in drivers if not net.startswith("in") and net != "clk"]
    for net in wires:
        lines.append(f"  wire {net};")
    for name, cell, connections in cells:
        text = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {PREFIX}{cell} {name} ({text});")
    for port, net in output_nets.items():
        lines.append(f"  assign {port} = {net};")
    lines.append("endmodule")
    verilog = "\n".join(lines) + "\n"

    # constraints: half the inputs clocked, every input with a transition
    sdc = [
        "create_clock -name clk -period 2.0 [get_ports clk]",
        "set_clock_transition 0.08 [all_clocks]",
    ]
    for number in range(inputs):
        if number % 2 == 0:
            sdc.append(f"set_input_delay {0.05 + 0.01 * number:.2f} -clock clk [get_ports in{number}]")
        sdc.append(f"set_input_transition {0.02 + 0.03 * (number % 5):.2f} [get_ports in{number}]")
    for number in range(outputs):
        sdc.append(f"set_output_delay 0.3 -clock clk [get_ports out{number}]")
        sdc.append(f"set_load 0.004 [get_ports out{number}]")

    # one RC tree a net: a trunk from the driver, a branch to each load
    networks = []
    for net, driver in drivers.items():
        net_loads = loads[net]
        if not net_loads:
            continue
        name = output_nets_name(net, output_nets)
        networks.append(rc_tree(rng, name, driver, net_loads))
    return verilog, "\n".join(sdc) + "\n", networks


def output_nets_name(net: str, output_nets: dict[str, str]) -> str:
    for port, source in output_nets.items():
        if source == net:
            return port
    return net


def node(pin: str) -> str:
    if "/" not in pin:
        return pin
    instance, _, name = pin.rpartition("/")
    return f"{instance}:{name}"


def rc_tree(rng: random.Random, net: str, driver: str, loads: list[str]) -> RCNetwork:
    capacitance: dict[str, float] = {}
    resistors = []
    pins = {node(driver): driver}
    capacitance[node(driver)] = rng.uniform(0.05, 0.3) * 1e-15
    trunk = f"{net}:1"
    resistors.append((node(driver), trunk, rng.uniform(2.0, 30.0)))
    capacitance[trunk] = rng.uniform(0.2, 3.0) * 1e-15
    for number, load in enumerate(loads, start=2):
        middle = f"{net}:{number}"
        resistors.append((trunk, middle, rng.uniform(2.0, 40.0)))
        capacitance[middle] = rng.uniform(0.1, 2.0) * 1e-15
        resistors.append((middle, node(load), rng.uniform(1.0, 10.0)))
        capacitance[node(load)] = rng.uniform(0.05, 0.3) * 1e-15
        pins[node(load)] = load
    return RCNetwork(
        net=net,
        declared_capacitance=sum(capacitance.values()),
        capacitance=capacitance,
        resistors=resistors,
        pins=pins,
        driver=driver,
        location=Location(Path("generated"), 0),
    )


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--instances", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--inputs", type=int, default=8)
    parser.add_argument("--outputs", type=int, default=4)
    parser.add_argument("--out", type=Path, required=True, help="folder for design.v, design.sdc and design.spef")
    arguments = parser.parse_args()
    verilog, sdc, networks = generate(arguments.instances, arguments.seed, arguments.inputs, arguments.outputs)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "design.v").write_text(verilog)
    (arguments.out / "design.sdc").write_text(sdc)
    write_spef(arguments.out / "design.spef", "top", networks)
    print(f"wrote {arguments.out}/design.v, design.sdc and design.spef: {arguments.instances} instances, seed {arguments.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
