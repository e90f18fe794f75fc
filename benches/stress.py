#!/usr/bin/env python3
# ============================================================================
# stress.py  terminal stress and junction bias of every device
# ============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

SAVES_FILE = "stress_saves.ngs"

# ngspice drops a command line of about 16,000 characters or 1,000 words, and
# its source command forgets the saves made in the sourced script, so the
# script sets CHUNKS lists that the deck saves one by one.
CHUNKS = 8
CHUNK_CHARACTERS = 6000
RAW_FILE = "stress.raw"
RATED_VOLTS = 1.95

# The top level that holds the substrate and the deep n-wells. Every NMOS
# whose body is not the substrate sits in an isolated p-well, and every deep
# n-well of the IP is on VDD.
TOP_CELL = "ocosh"
SUBSTRATE_PORT = "vss"
DEEP_NWELL_PORT = "vdd"

MOS = re.compile(r"^sky130_fd_pr__(special_)?(?P<type>[np])fet_")
DIODE = re.compile(r"^sky130_fd_pr__(model__parasitic__)?diode_")
KIT = re.compile(r"^sky130_fd_pr__")

# The kit's standard cells are left out: their netlists carry no junction
# areas, and inner nodes of their flip-flops swing past the rails at clock
# edges, so the cells are not claimed within the rating. Their ports are
# still read wherever a device of the IP touches them.
STANDARD_CELL = re.compile(r"^sky130_fd_sc_")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


class StressError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================
def logical_lines(path, seen=None, title=True):
    """Lines of a deck and of the project files it includes, comments and
    control blocks removed, continuations joined, in lower case. Kit files
    are left out: they hold models, not the circuit."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise StressError(f"{path}: {error}")

    lines = []
    in_control = False
    for number, line in enumerate(raw):
        if number == 0 and title:
            continue
        text = re.split(r"\s\$(\s|$)", line)[0].split(";")[0].rstrip()
        stripped = text.strip().lower()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith(".control"):
            in_control = True
            continue
        if stripped.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number + 1}: continuation with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
            continue
        if stripped.startswith((".include", ".inc ")):
            target = text.split(None, 1)[1].strip().strip("'\"")
            if "libs.tech" in target:
                continue
            target = Path(target)
            if not target.is_absolute():
                target = path.parent / target
            lines += logical_lines(target, seen, title=False)
            continue
        lines.append(stripped)
    return lines


def parse(lines):
    """Subcircuit definitions and top-level elements."""
    subckts = {}
    top = []
    current = None
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise StressError(f"subcircuit with no name: {line!r}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
            # ngspice keeps the first definition of a name, so does this
            subckts.setdefault(tokens[1], current)
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("."):
            continue
        elif tokens[0][0] in "xmd":
            (current[2] if current else top).append(tokens)
    return subckts, top


def element(tokens):
    """(name, nodes, model) of an instance line."""
    words = [token for token in tokens if "=" not in token]
    if len(words) < 3:
        raise StressError(f"instance with no nodes: {' '.join(tokens)!r}")
    return words[0], words[1:-1], words[-1]


def flatten(subckts, elements, path="", nets=None, devices=None, tops=None):
    """MOS devices and diodes with their nets as ngspice names them."""
    nets = {} if nets is None else nets
    devices = [] if devices is None else devices
    tops = [] if tops is None else tops

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return nets.get(name, f"{path}{name}")

    for tokens in elements:
        name, nodes, model = element(tokens)
        here = f"{path}{name}"
        if name[0] == "x" and STANDARD_CELL.match(model):
            continue
        if name[0] == "x" and model in subckts:
            _, ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise StressError(f"{here}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, (net(node) for node in nodes)))
            if model == TOP_CELL:
                tops.append(inner)
            flatten(subckts, body, f"{here}.", inner, devices, tops)
        elif MOS.match(model) or (name[0] == "m" and len(nodes) == 4):
            if len(nodes) != 4:
                raise StressError(f"{here}: a MOS device needs four nodes, has {len(nodes)}")
            kind = "pmos" if "pfet" in model or "pmos" in model else "nmos"
            devices.append({"name": here, "kind": kind, "model": model,
                            "nodes": dict(zip("dgsb", (net(node) for node in nodes)))})
        elif DIODE.match(model) or name[0] == "d":
            if len(nodes) != 2:
                raise StressError(f"{here}: a diode needs two nodes, has {len(nodes)}")
            devices.append({"name": here, "kind": "diode", "model": model,
                            "nodes": {"a": net(nodes[0]), "k": net(nodes[1])}})
        elif name[0] == "x" and not KIT.match(model):
            raise StressError(f"{here}: subcircuit {model} is not defined")
    return devices, tops


def circuit(deck):
    """Devices of a deck and the substrate and deep n-well nets."""
    subckts, top = parse(logical_lines(deck))
    devices, tops = flatten(subckts, top)
    if not any(device["kind"] != "diode" for device in devices):
        raise StressError(f"{deck}: no MOS device found")
    if len(tops) != 1:
        raise StressError(f"{deck}: {len(tops)} instances of {TOP_CELL}, one is needed")
    return devices, tops[0][SUBSTRATE_PORT], tops[0][DEEP_NWELL_PORT]


def current_vector(device, which):
    """ngspice name of a junction current of a kit MOS device (ibs, ibd)
    or well diode (id)."""
    path, _, instance = device["name"].rpartition(".")
    prefix = f"{path}." if path else ""
    if device["kind"] == "diode":
        return f"@d.{prefix}{instance}.d{device['model']}[id]"
    return f"@m.{prefix}{instance}.m{device['model']}[{which}]"


# ============================================================================
# Saves
# ============================================================================
def saves_script(deck, currents):
    """ngspice script that sets stress_saves_1 to stress_saves_CHUNKS to the
    nets of every device (and the junction currents)."""
    devices, substrate, deep = circuit(deck)
    names = {substrate, deep}
    for device in devices:
        names.update(device["nodes"].values())
    names.discard("0")
    vectors = [f"v({name})" for name in sorted(names)]
    if currents:
        for device in devices:
            if device["kind"] != "diode":
                vectors += [current_vector(device, "ibs"), current_vector(device, "ibd")]
    chunks = [[]]
    for vector in vectors:
        if sum(len(item) + 1 for item in chunks[-1]) + len(vector) > CHUNK_CHARACTERS:
            chunks.append([])
        chunks[-1].append(vector)
    if len(chunks) > CHUNKS:
        raise StressError(f"{deck}: {len(vectors)} vectors need {len(chunks)} save lists, "
                          f"the decks hold {CHUNKS}")
    chunks += [[vectors[0]]] * (CHUNKS - len(chunks))
    lines = ["*ng_script"]
    lines += [f"set stress_saves_{number} = ( {' '.join(chunk)} )"
              for number, chunk in enumerate(chunks, start=1)]
    return "\n".join(lines) + "\n"


# ============================================================================
# Raw file
# ============================================================================
def read_raw(path):
    """Vectors of an ngspice binary raw file, by bare lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"{path}: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 2:
                raise StressError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, a transient is needed")
    if len(names) != count or points < 2:
        raise StressError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise StressError(f"{path}: {body.size} values, {count * points} expected")
    table = body.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"[a-z]\((.*)\)", name)
        vectors[match.group(1) if match else name] = table[:, index]
    if "time" not in vectors:
        raise StressError(f"{path}: no time vector")
    return vectors


# ============================================================================
# Figures
# ============================================================================
def junctions(device, volts, substrate, deep):
    """Forward bias of each junction of a device, (label, vector)."""
    nodes = device["nodes"]
    if device["kind"] == "diode":
        return [("a-k", volts(nodes["a"]) - volts(nodes["k"]))]
    body = volts(nodes["b"])
    if device["kind"] == "nmos":
        found = [("b-s", body - volts(nodes["s"])), ("b-d", body - volts(nodes["d"]))]
        if nodes["b"] != substrate:
            found.append(("pwell-dnw", body - volts(deep)))
        return found
    return [("s-b", volts(nodes["s"]) - body), ("d-b", volts(nodes["d"]) - body),
            ("sub-nwell", volts(substrate) - body)]


def figures(devices, substrate, deep, vectors, from_vdd=None, ramp_current=False):
    """Worst terminal pair, worst forward junction and, on request, the
    largest forward junction current before VDD reaches from_vdd."""
    time = vectors["time"]

    def volts(net):
        if net == "0":
            return np.zeros_like(time)
        if net not in vectors:
            raise StressError(f"net {net} was not saved")
        return vectors[net]

    start = 0
    if from_vdd is not None:
        above = np.nonzero(volts(deep) >= from_vdd * (1 - 1e-6))[0]
        if above.size == 0:
            raise StressError(f"VDD never reaches {from_vdd} V")
        start = int(above[0])
    window = slice(start, None)

    result = {"stress": (-np.inf, ""), "forward": (-np.inf, "")}
    for device in devices:
        if device["kind"] != "diode":
            nodes = device["nodes"]
            for first, second in PAIRS:
                value = float(np.max(np.abs(volts(nodes[first]) - volts(nodes[second]))[window]))
                if value > result["stress"][0]:
                    result["stress"] = (value, f"{device['name']} {first}{second}")
        for label, bias in junctions(device, volts, substrate, deep):
            value = float(np.max(bias[window]))
            if value > result["forward"][0]:
                result["forward"] = (value, f"{device['name']} {label}")

    # The well diodes are left out of the current, because in a transient
    # ngspice's diode current carries the junction's charging current too.
    # The MOS junction currents ibs and ibd are the DC currents alone.
    if ramp_current:
        if start == 0:
            raise StressError("no ramp before VDD reaches its level")
        result["current"] = (-np.inf, "")
        for device in devices:
            if device["kind"] == "diode":
                continue
            for which in ("ibs", "ibd"):
                vector = current_vector(device, which)
                if vector not in vectors:
                    raise StressError(f"junction current {vector} was not saved")
                value = float(np.max(vectors[vector][:start]))
                if value > result["current"][0]:
                    result["current"] = (value, f"{device['name']} {which}")
    return result


# ============================================================================
# Main
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    saves = commands.add_parser("saves")
    saves.add_argument("deck")
    saves.add_argument("--currents", action="store_true")
    measure = commands.add_parser("measure")
    measure.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    measure.add_argument("--deck", default="run.sp")
    measure.add_argument("--from-vdd", type=float)
    measure.add_argument("--ramp-current", action="store_true")
    measure.add_argument("--keep", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "saves":
            deck = Path(arguments.deck)
            text = saves_script(deck, arguments.currents)
            (deck.parent / SAVES_FILE).write_text(text)
            return 0

        folder = Path(arguments.folder)
        devices, substrate, deep = circuit(folder / arguments.deck)
        vectors = read_raw(folder / RAW_FILE)
        result = figures(devices, substrate, deep, vectors, arguments.from_vdd,
                         arguments.ramp_current)
    except StressError as problem:
        print(f"stress: {problem}", file=sys.stderr)
        return 1

    print(f"stress_devices = {sum(device['kind'] != 'diode' for device in devices)}")
    print(f"device_stress_v = {result['stress'][0]:.5f}")
    print(f"device_stress set by {result['stress'][1]}")
    print(f"junction_forward_v = {result['forward'][0]:.5f}")
    print(f"junction_forward set by {result['forward'][1]}")
    if "current" in result:
        # a junction that carries only reverse current forwards none
        print(f"ramp_junction_ua = {1e6 * max(result['current'][0], 0.0):.4g}")
        print(f"ramp_junction set by {result['current'][1]}")
    if not arguments.keep:
        (folder / RAW_FILE).unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
