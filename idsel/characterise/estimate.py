# ----------------------------------------------------------------------
# estimate.py  Hand estimates of delay and pin capacitance
# ----------------------------------------------------------------------

import ast
import operator
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from idsel.characterise import decks, ngspice
from idsel.kit import kit_file
from idsel.netlist import NetlistError, read_text, statements, subcircuit, value

VACUUM_PERMITTIVITY = 8.8541878128e-12

# The kit's subcircuit of a device calls a quasi-static PSP card; its rf
# branch, which extracted devices (rfmode=0) never take, calls a card of
# another kind.
CARD_KIND = "psp103va"

# The junction sum below is PSP's for this switch: AD is the bottom, PD less
# W runs along the isolation, W runs along the gate.
JUNCTION_SWITCH = 3

# Each gate-drain overlap counts twice, as its far plate, the input, swings
# the full supply the other way (the Miller effect).
MILLER = 2

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}

PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\S+)")


class EstimateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Card:
    name:       str
    kind:       str
    parameters: dict


@dataclass(frozen=True)
class KitDevice:
    defaults: dict
    cards:    tuple


@dataclass(frozen=True)
class Models:
    parameters: dict
    cards:      dict
    devices:    dict


# ----------------------------------------------------------------------
# Model cards of the kit
# ----------------------------------------------------------------------

def _settings(text):
    return {name.lower(): setting.lower() for name, setting in PARAMETER.findall(text)}


@lru_cache(maxsize=None)
def _models(library, process):
    """The corner's parameters, and the cards and device subcircuits of the files its section includes."""
    section = f"mos_{process}"
    parameters, queue, inside = {}, [], False
    for statement in statements(read_text(library)):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            parameters.update(_settings(statement[len(words[0]):]))
        elif inside and keyword == ".include":
            queue.append(Path(library).parent / words[1])
    if not queue:
        raise EstimateError(f"{library} has no section {section} that includes a model file")

    cards, devices, seen = {}, {}, set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        device = None
        for statement in statements(read_text(path)):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".include":
                queue.append(path.parent / words[1])
            elif keyword == ".model":
                cards[words[1].lower()] = Card(words[1].lower(), words[2].lower(),
                                               _settings(statement.split(None, 3)[3]))
            elif keyword == ".subckt":
                device = words[1].lower()
                devices[device] = KitDevice(_settings(statement), ())
            elif keyword == ".ends":
                device = None
            elif device and keyword.startswith("n") and len(words) > 5:
                devices[device] = KitDevice(devices[device].defaults, devices[device].cards + (words[5].lower(),))
    return Models(parameters, cards, devices)


def _evaluate(text, names, seen=()):
    """A card's setting: a number, or an expression of + - * / over the names given."""
    text = text.strip().strip("'")
    try:
        return value(text)
    except NetlistError:
        pass
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise EstimateError(f"cannot evaluate {text}") from None

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names or node.id in seen:
                raise EstimateError(f"{text}: {node.id} has no value")
            return _evaluate(names[node.id], names, seen + (node.id,))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise EstimateError(f"cannot evaluate {text}")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise EstimateError(f"{text} divides by zero") from None


def card_parameter(instance, name, process):
    """A parameter of the PSP card behind an instance of a kit device, at the corner's process."""
    library = kit_file(decks.MODELS)
    models = _models(str(library), process)
    device = models.devices.get(instance.model.lower())
    if device is None:
        raise EstimateError(f"{instance.name}: the kit has no device {instance.model}")
    kinds = {card: models.cards[card].kind for card in device.cards if card in models.cards}
    found = sorted(card for card, kind in kinds.items() if kind == CARD_KIND)
    if len(found) != 1:
        raise EstimateError(f"{instance.model} calls {len(found)} {CARD_KIND} cards in the kit, not one")
    card = models.cards[found[0]]
    if name not in card.parameters:
        raise EstimateError(f"the kit's model card {card.name} has no parameter {name}")
    names = {**models.parameters, **device.defaults,
             **{key: setting.lower() for key, setting in instance.parameters.items()}}
    return _evaluate(card.parameters[name], names)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def _parts(netlist_path, cell):
    """The transistors and capacitors of a cell; anything else the estimates would leave out."""
    transistors, capacitors = [], []
    for instance in subcircuit(netlist_path, cell).instances:
        kind = instance.name[0].lower()
        if kind == "x" and len(instance.nodes) == 4:
            transistors.append(instance)
        elif kind == "c" and len(instance.nodes) == 2:
            capacitors.append(instance)
        else:
            raise EstimateError(f"{netlist_path}: {instance.name} is no transistor or capacitor")
    return transistors, capacitors


def _size(instance, name):
    if name not in instance.parameters:
        raise EstimateError(f"{instance.name} gives no {name}")
    return value(instance.parameters[name])


def _single(instance):
    for name in ("ng", "m"):
        if name in instance.parameters and value(instance.parameters[name]) != 1:
            raise EstimateError(f"{instance.name}: {name} = {instance.parameters[name]}; the estimates "
                                f"take single devices only")
    return instance


def _wire(capacitors, net):
    return sum(value(capacitor.model) for capacitor in capacitors if net in capacitor.nodes)


def output_devices(netlist_path, cell, output):
    transistors, _ = _parts(netlist_path, cell)
    found = [_single(device) for device in transistors if output in (device.nodes[0], device.nodes[2])]
    if not found:
        raise EstimateError(f"{netlist_path}: no transistor of {cell} has its drain on {output}")
    return found


def pull_devices(netlist_path, cell, output, process):
    """The one device that pulls the output down, for its fall, and the one that pulls it up, for its rise."""
    found = {"fall": [], "rise": []}
    for device in output_devices(netlist_path, cell, output):
        found["fall" if card_parameter(device, "type", process) > 0 else "rise"].append(device)
    for edge, devices in found.items():
        if len(devices) != 1:
            raise EstimateError(f"{cell}: {len(devices)} devices drive the {edge} of {output}; the hand "
                                f"estimate takes one")
    return {edge: devices[0] for edge, devices in found.items()}


# ----------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------

def _oxide(device, thickness, process):
    """Farads per square metre of the oxide whose thickness the card names."""
    permittivity = card_parameter(device, "epsroxo", process) * VACUUM_PERMITTIVITY
    return permittivity / card_parameter(device, thickness, process)


def output_capacitance(netlist_path, cell, output, load, process):
    """Farads on the output: the load, the extracted wire, the drain junctions and the gate-drain overlaps.

    The junctions are taken at zero bias, and the overlaps without the bias
    dependence of their depletion, so both are upper values."""
    _, capacitors = _parts(netlist_path, cell)
    total = load + _wire(capacitors, output)
    for device in output_devices(netlist_path, cell, output):
        side = "d" if device.nodes[0] == output else "s"
        area, perimeter = _size(device, f"a{side}"), _size(device, f"p{side}")
        width = _size(device, "w")

        # junction: cjorbot per area, cjorsti per isolation edge, cjorgat per gate edge
        if card_parameter(device, "swjuncap", process) != JUNCTION_SWITCH:
            raise EstimateError(f"{device.model}: the junction geometry switch swjuncap is not "
                                f"{JUNCTION_SWITCH}")
        total += (area * card_parameter(device, "cjorbot", process)
                  + (perimeter - width) * card_parameter(device, "cjorsti", process)
                  + width * card_parameter(device, "cjorgat", process))

        # overlap: lov long under an oxide toxovo thick
        total += MILLER * _oxide(device, "toxovo", process) * card_parameter(device, "lov", process) * width
    return total


def device_current(netlist_path, cell, device, corner, folder):
    """Amperes through one device of the netlist alone at |Vgs| = |Vds| = VDD and Vbs = 0."""
    pulls_down = card_parameter(device, "type", corner.process) > 0
    gate, source = ("VDD", "0") if pulls_down else ("0", "VDD")
    settings = " ".join(f"{name}={setting}" for name, setting in device.parameters.items())
    deck = (decks.header(f"{device.name} of {cell} alone at {corner.name}", netlist_path, corner)
            + f"Vdrain drain 0 {corner.vdd if pulls_down else 0:g}\n"
            + f"Xdevice drain {gate} {source} {source} {device.model} {settings}\n\n"
            + decks.control(["op", "let current = abs(i(Vdrain))", 'echo "result current = $&current"']))
    return ngspice.run(deck, folder, ["current"])["current"]


def delay(capacitance, vdd, current):
    """Seconds to move the output half its swing at a constant current, for a step at the input."""
    return capacitance * (vdd / 2) / current


def gate_capacitance(netlist_path, cell, pin, process):
    """Farads on an input: W L Cox of every gate on it and the extracted wire of its net."""
    transistors, capacitors = _parts(netlist_path, cell)
    gates = [_single(device) for device in transistors if device.nodes[1] == pin]
    if not gates:
        raise EstimateError(f"{netlist_path}: no transistor of {cell} has its gate on {pin}")
    total = _wire(capacitors, pin)
    for device in gates:
        total += _size(device, "w") * _size(device, "l") * _oxide(device, "toxo", process)
    return total
