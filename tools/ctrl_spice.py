#!/usr/bin/env python3
# ============================================================================
# ctrl_spice.py  gate netlist of ctrl typed out as SPICE
# ============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ["VDD", "VSS", "CLK", "PD", "EN_BIAS", "RUN", "RDY"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PREFIX = "sky130_fd_sc_hd__"
REGISTERED = ["EN_BIAS", "RUN", "RDY"]
REGISTER = re.compile(r"^sky130_fd_sc_hd__df")
# Cells with no logic, which a placed netlist may still hold.
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill|tap|decap|diode)")

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = f"{LIBRARY}/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = f"{LIBRARY}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*(.*?)\s*\)$", re.S)
NET = re.compile(rf"^{IDENTIFIER}(?:\s*\[\d+\])?$")


class NetlistError(Exception):
    pass


# ---- kit views ----
def read_pin_orders(path):
    """Pin order of every standard cell in the kit's SPICE."""
    orders = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            orders[fields[1]] = [pin for pin in pins if "=" not in pin]
    if not orders:
        raise NetlistError(f"{path}: no .subckt found")
    return orders


def read_directions(path):
    """Direction of every pin of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = re.match(r'\s*pin\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError(f"{path}: no Liberty cell found")
    return directions


# ---- Verilog gate netlist ----
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(text):
    text = text.strip()
    if not NET.match(text):
        raise NetlistError(f"not a single net: {text!r}")
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"\s+", "", text)


def read_verilog(path, module="ctrl"):
    """Ports, instances and net aliases of one flat gate-level module."""
    try:
        text = strip_comments(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}")

    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"{path}: no module {module}")
    ports = [name.strip() for name in match.group(1).split(",") if name.strip()]

    instances, aliases = [], []
    for statement in match.group(2).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "wire"):
            if statement[len(keyword):].lstrip().startswith("["):
                raise NetlistError(f"{path}: bus declaration not expected: {statement!r}")
            continue
        if keyword == "assign":
            left, _, right = statement[len("assign"):].partition("=")
            aliases.append((net_name(left), net_name(right)))
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise NetlistError(f"{path}: statement not understood: {statement[:80]!r}")
        cell, name, body = found.groups()
        pins = {}
        for part in split_connections(body):
            connection = CONNECTION.match(part.strip())
            if not connection:
                raise NetlistError(f"{path}: connection not understood in {name}: {part!r}")
            pin, net = connection.groups()
            if net:
                pins[pin] = net_name(net)
        instances.append((cell, name.lstrip("\\"), pins))
    if not instances:
        raise NetlistError(f"{path}: module {module} has no cell")
    return ports, instances, aliases


def split_connections(body):
    parts, depth, start = [], 0, 0
    for index, char in enumerate(body):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(body[start:index])
            start = index + 1
    parts.append(body[start:])
    return [part for part in parts if part.strip()]


# ---- SPICE ----
def spice_name(name):
    return re.sub(r"[^\w]", "_", name)


def resolve_aliases(aliases, ports):
    """Map each net to the net it is joined to, a port where there is one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return root


def type_out(verilog, pin_orders, directions, source_label):
    ports, instances, aliases = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS[2:]):
        raise NetlistError(f"{verilog}: ports {ports}, expected {PORTS[2:]}")
    root = resolve_aliases(aliases, set(ports))

    nodes = {}
    drivers = {}

    def node(net):
        net = root(net)
        name = spice_name(net)
        if net not in ports and (name in PORTS or name.startswith("open_")):
            raise NetlistError(f"net {net} would take the reserved name {name}")
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {nodes[name]} and {net} both become {name}")
        return name

    lines = []
    opens = 0
    for cell, name, pins in instances:
        if PHYSICAL.match(cell):
            continue
        if not cell.startswith(PREFIX) or cell not in pin_orders:
            raise NetlistError(f"{name}: {cell} is not a cell of the kit's SPICE")
        order = pin_orders[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)}")
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in pins:
                nets.append(node(pins[pin]))
                if directions.get(cell, {}).get(pin) == "output":
                    drivers[root(pins[pin])] = (cell, pin)
            elif directions.get(cell, {}).get(pin) == "output":
                opens += 1
                nets.append(f"open_{opens}")
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        lines.append(f"X{spice_name(name)} {' '.join(nets)} {cell}")

    for port in ports:
        if port not in nodes.values():
            raise NetlistError(f"{verilog}: port {port} reaches no cell")

    # The analog blocks take these straight from a register, so no gate may
    # stand between a flip-flop and the port.
    for port in REGISTERED:
        cell, pin = drivers.get(port, ("nothing", ""))
        if not (REGISTER.match(cell) and pin == "Q"):
            raise NetlistError(f"{verilog}: {port} is driven by {cell} {pin}, not a register")

    header = [
        "* " + "=" * 76,
        "* ctrl.spice  generated gate netlist of the power-up sequencer",
        "* " + "=" * 76,
        f"* Generated by tools/ctrl_spice.py from {source_label}.",
        "* Every instance is a kit standard cell. Remake it with make ctrl-spice.",
        f".subckt ctrl {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + [".ends ctrl", ""])


def main(argv=None):
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog of ctrl")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", default=f"{pdk}/{KIT_SPICE}", help="the kit's cell SPICE")
    parser.add_argument("--liberty", default=f"{pdk}/{KIT_LIBERTY}", help="the kit's Liberty")
    parser.add_argument("--source", help="source named in the header (default: the Verilog path)")
    args = parser.parse_args(argv)

    try:
        for path in (args.verilog, args.cells, args.liberty):
            if not Path(path).is_file():
                raise NetlistError(f"{path}: no such file")
        text = type_out(args.verilog, read_pin_orders(args.cells),
                        read_directions(args.liberty), args.source or args.verilog)
    except NetlistError as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
