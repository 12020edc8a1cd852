# ----------------------------------------------------------------------
# netlist.py  Subcircuits of SPICE schematics and extracted netlists
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name:       str
    nodes:      tuple
    model:      str
    parameters: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Subcircuit:
    name:      str
    ports:     tuple
    instances: tuple


def read_text(path):
    path = Path(path)
    try:
        return path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise NetlistError(f"no netlist {path}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path} is not UTF-8 text (byte {error.start})") from None


def value(text):
    """A SPICE number with its scale suffix, such as 0.54u or 1.2e-15."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"{text} is not a number") from None


def statements(text):
    """Lines joined across + continuations, without comments and blank lines."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError("a continuation line comes first")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _instance(statement):
    words = statement.split()
    parameters = {}
    while words and "=" in words[-1]:
        key, _, setting = words.pop().partition("=")
        parameters[key.lower()] = setting
    if len(words) < 3:
        raise NetlistError(f"garbled instance line: {statement}")
    return Instance(words[0], tuple(words[1:-1]), words[-1], parameters)


def subcircuit(path, cell):
    """The subcircuit cell of a netlist file, whole up to its .ends."""
    lines = statements(read_text(path))
    start = None
    for index, statement in enumerate(lines):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"{path} holds no subcircuit {cell}")

    instances = []
    for statement in lines[start + 1:]:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise NetlistError(f"{path}: subcircuit {cell} ends as {words[1]}")
            ports = tuple(word for word in lines[start].split()[2:] if "=" not in word)
            return Subcircuit(cell, ports, tuple(instances))
        if keyword == ".subckt":
            raise NetlistError(f"{path}: subcircuit {cell} is cut short before .ends")
        if keyword.startswith("."):
            continue
        instances.append(_instance(statement))
    raise NetlistError(f"{path}: subcircuit {cell} is cut short before .ends")


def top_instances(path):
    """Instances of a deck that lie outside every subcircuit, up to its .control or .end."""
    instances = []
    depth = 0
    for statement in statements(read_text(path)):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword in (".control", ".end"):
            break
        elif depth == 0 and not keyword.startswith("."):
            instances.append(_instance(statement))
    return instances


def subcircuit_with_ports(path, cell, ports):
    """The subcircuit of cell, which must have exactly the given ports in that order."""
    found = subcircuit(path, cell)
    if list(found.ports) != list(ports):
        raise NetlistError(f"{path}: ports {' '.join(found.ports)} are not the manifest's {' '.join(ports)}")
    return found


def coupling(found, first, second):
    """The capacitance in farads between two nets of a subcircuit, both of which must be in it."""
    nets = {node.lower() for instance in found.instances for node in instance.nodes}
    nets |= {port.lower() for port in found.ports}
    for net in (first, second):
        if net.lower() not in nets:
            raise NetlistError(f"subcircuit {found.name} has no net {net}")
    pair = {first.lower(), second.lower()}
    total = 0.0
    for instance in found.instances:
        if instance.name[0].lower() == "c" and len(instance.nodes) == 2 and \
                {node.lower() for node in instance.nodes} == pair:
            total += value(instance.parameters.get("c", instance.model))
    return total
