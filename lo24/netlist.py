# ------------------------------------------------------------------------------
# netlist.py  Flattens SPICE subcircuits to find device terminals
# ------------------------------------------------------------------------------
import re
from pathlib import Path


class NetlistError(Exception):
    pass


GROUND = {"0", "gnd", "gnd!"}
KIT_PATH = re.compile(r"/libs\.tech/|\.lib$")


def _logical_lines(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist is missing")
    text = path.read_text(errors="replace")
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    for line in lines:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            other = (path.parent / match[1]) if not Path(match[1]).is_absolute() else Path(match[1])
            if KIT_PATH.search(str(other)) or other in seen:
                continue
            yield from _logical_lines(other, (*seen, path))
        else:
            yield line


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files; first definition wins.

    A subcircuit defined inside another, as an .include within a cell can
    leave it, is read as one of its own.
    """
    found = {}
    for path in paths:
        stack = []
        for line in _logical_lines(path):
            words = re.sub(r"\s*=\s*", "=", line).split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                stack.append((words[1].lower(), ports, []))
            elif head.startswith(".ends"):
                if stack:
                    name, ports, instances = stack.pop()
                    found.setdefault(name, (ports, instances))
            elif stack and head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                stack[-1][2].append((words[0], plain[:-1], plain[-1].lower()))
    return found


def devices(subcircuits, top_instances, models):
    """Every instance of the given models reached from the top instances.

    Each is (hierarchical name, model, [ngspice node names]).
    top_instances holds (instance, nodes, subcircuit) as written in the deck.
    """
    wanted = {model.lower() for model in models}
    found = []

    def walk(prefix, mapping, instances):
        for instance, nodes, model in instances:
            names = [mapping.get(node.lower(), _local(prefix, node)) for node in nodes]
            path = f"{prefix}{instance.lower()}"
            if model in wanted:
                found.append((path, model, names))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(names):
                    raise NetlistError(f"{path}: {len(names)} nodes for {model} with {len(ports)} ports")
                walk(path + ".", dict(zip((port.lower() for port in ports), names)), inner)

    walk("", {}, top_instances)
    return found


def _local(prefix, node):
    node = node.lower()
    return "0" if node in GROUND else f"{prefix}{node}"
