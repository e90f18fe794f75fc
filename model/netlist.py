# ============================================================================
# netlist.py  ota devices and capacitors found by their nets
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    path: str
    model: str
    nets: tuple


# ============================================================================
# Reading
# ============================================================================
def subcircuits(text):
    """Body lines and ports of every .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    name = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            found[name] = (ports, [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(fields)
    return found


def flatten(circuits, cell, instance, mapping=None, prefix=""):
    """Kit devices of cell, with nets named as Magic names them (xcore_tail)."""
    ports, body = circuits[cell]
    mapping = mapping or {port: port for port in ports}

    def net(name):
        name = name.lower()
        return mapping.get(name, prefix + name)

    elements = []
    for fields in body:
        if not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes[-1].lower()
        nets = [net(node) for node in nodes[:-1]]
        name = fields[0].lower()
        path = f"{instance}.{name}"
        if model in circuits:
            inner = dict(zip(circuits[model][0], nets))
            elements += flatten(circuits, model, path, inner, f"{prefix}{name}_")
        else:
            elements.append(Element(path, model, tuple(nets)))
    return elements


def ota_elements(path, instance):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    circuits = subcircuits(path.read_text())
    if "ota" not in circuits:
        raise NetlistError(f"{path}: no subcircuit ota")
    return flatten(circuits, "ota", instance)


# ============================================================================
# Selection
# ============================================================================
def transistors(elements, gate, ends):
    """Devices with this gate and these two channel ends, either way round."""
    ends = {net.lower() for net in ends}
    found = [element for element in elements
             if element.model.startswith("sky130_fd_pr__") and "fet" in element.model
             and len(element.nets) == 4 and element.nets[1] == gate.lower()
             and {element.nets[0], element.nets[2]} == ends]
    if not found:
        raise NetlistError(f"no transistor with gate {gate} between {' and '.join(sorted(ends))}")
    return found


def capacitors(elements, plates):
    plates = {net.lower() for net in plates}
    found = [element for element in elements
             if element.model == MIM and set(element.nets[:2]) == plates]
    if not found:
        raise NetlistError(f"no MIM capacitor between {' and '.join(sorted(plates))}")
    return found


def current_vector(element):
    return f"@m.{element.path}.m{element.model}[id]"


def capacitance_vector(element):
    return f"@c.{element.path}.c1[capacitance]"
