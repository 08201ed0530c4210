import dataclasses
import re
from pathlib import Path

from .waveform import MeasureError

# kit devices and the names of their terminals, in netlist order
DEVICES = {
    "sg13_lv_nmos": "d g s b", "sg13_lv_pmos": "d g s b", "sg13_hv_nmos": "d g s b", "sg13_hv_pmos": "d g s b",
    "cap_cmim": "plus minus", "cap_rfcmim": "plus minus bulk", "rhigh": "plus minus body", "rppd": "plus minus body",
    "rsil": "plus minus body", "isolbox": "pwell nwell substrate", "cparasitic": "plus minus",
}
GROUNDS = {"0", "gnd", "vss!", "gnd!", "sub!"}


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: dict


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths):
    """The subcircuits and the top-level lines of the files, in order."""
    subcircuits, top, inside, control = {}, [], None, False
    for path in paths:
        for line in _logical_lines(Path(path).read_text(errors="replace")):
            word = line.split()[0].lower()
            if word == ".control":
                control = True
            elif word == ".endc":
                control = False
            elif control:
                continue
            elif word == ".subckt":
                words = line.split()
                inside = words[1].lower()
                subcircuits[inside] = ([w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"], [])
            elif word == ".ends":
                inside = None
            elif inside is not None:
                subcircuits[inside][1].append(line)
            elif not word.startswith("."):
                top.append(line)
    return subcircuits, top


def _instances(lines, prefix, depth):
    """Name, model and nets of each subcircuit instance among lines."""
    if depth > 20:
        raise MeasureError("the netlist nests subcircuits more than 20 deep")
    for line in lines:
        words = [w for w in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if w]
        if words[0][0].lower() != "x":
            continue
        plain = [w.lower() for w in words[1:] if "=" not in w and w.lower() != "params:"]
        yield prefix + words[0].lower(), plain[-1], plain[:-1]


def flatten(subcircuits, top):
    """Every kit device under the top level, named by its instance path."""
    found = []

    def visit(lines, prefix, mapping, depth):
        for name, model, nodes in _instances(lines, prefix, depth):
            def node(net):
                if net in GROUNDS:
                    return "0"
                return mapping.get(net, (prefix + net) if prefix else net)

            nodes = [node(net) for net in nodes]
            if model in DEVICES:
                terminals = DEVICES[model].split()
                if len(nodes) != len(terminals):
                    raise MeasureError(f"{name}: a {model} with {len(nodes)} nodes, where it has {len(terminals)}")
                found.append(Device(name, model, dict(zip(terminals, nodes))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{name}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
                visit(body, name + ".", dict(zip(ports, nodes)), depth + 1)
            else:
                raise MeasureError(f"{name}: {model} is neither a kit device nor a subcircuit of the netlist")

    visit(top, "", {}, 0)
    return found


def net_name(subcircuits, top, model, net):
    """The flattened name of a net of the one instance of subcircuit model under the top level."""
    found = []

    def visit(lines, prefix, mapping, depth):
        for name, cell, nodes in _instances(lines, prefix, depth):
            if cell not in subcircuits:
                continue
            ports, body = subcircuits[cell]
            inner = dict(zip(ports, [mapping.get(node, prefix + node) for node in nodes]))
            if cell == model:
                found.append(inner.get(net.lower(), f"{name}.{net.lower()}"))
            else:
                visit(body, name + ".", inner, depth + 1)

    visit(top, "", {}, 0)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances of {model} in the netlist, not one")
    return found[0]
