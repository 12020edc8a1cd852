# ----------------------------------------------------------------------
# decks.py  ngspice decks of the characterisation runs
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from idsel.characterise.grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, ramp
from idsel.kit import kit_file

MODELS = Path("libs.tech") / "ngspice" / "models" / "cornerMOShv.lib"

# The input starts its first edge here, after the operating point.
START = 0.2e-9


@dataclass(frozen=True)
class Point:
    """One transient of an arc: the pin rises, the output settles, the pin falls, the output settles."""
    slew:  float
    load:  float
    extra: float
    step:  float

    @property
    def ramp(self):
        return ramp(self.slew) * 1e-9

    @property
    def window(self):
        return self.ramp + self.extra

    @property
    def times(self):
        first = START
        second = first + self.window
        return first, second, second + self.window


def node(pin):
    return "0" if pin == "VSS" else pin


def header(title, netlist, corner):
    """Models, netlist and supply; a corner that brings a header of its own models includes that."""
    if corner.header is not None:
        models = [f".include {Path(corner.header).resolve()}"]
    else:
        models = [f".lib {kit_file(MODELS)} mos_{corner.process}", f".temp {corner.temperature:g}"]
    return "\n".join([
        f"* {title}",
        models[0],
        f".include {Path(netlist).resolve()}",
        *models[1:],
        "",
        f"Vvdd VDD 0 {corner.vdd:g}",
        "",
    ]) + "\n"


def instance(cell):
    return f"Xcell {' '.join(node(port) for port in cell.ports)} {cell.name}\n"


def control(lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------
# Transient of one arc
# ----------------------------------------------------------------------

def _crossing(kind, level, edge):
    return f"{kind} v({level[0]}) val={level[1]:.6g} {edge}=1"


def arc_deck(title, netlist, corner, cell, pin, output, side, sense, points):
    """One circuit for the arc, altered point by point; both output edges come from each point's transient."""
    vdd = corner.vdd
    middle = DELAY_THRESHOLD * vdd
    lines = [header(title, netlist, corner), instance(cell)]
    for name in (p.name for p in cell.signal_pins if p.direction == "input"):
        if name == pin:
            lines.append(f"V{name} {name} 0 pwl(0 0 1 0)\n")
        else:
            lines.append(f"V{name} {name} 0 {vdd if side[name] else 0:g}\n")
    lines.append(f"Cload {output} 0 1f\n")

    first_edge, second_edge = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    commands = []
    for index, point in enumerate(points):
        t1, t2, t3 = point.times
        r, step = point.ramp, point.step
        # Run one step past the last window, because a find at the very
        # end of a transient fails.
        commands += [
            f"alter @V{pin}[pwl] = [ 0 0 {t1:.6e} 0 {t1 + r:.6e} {vdd:g} {t2:.6e} {vdd:g} {t2 + r:.6e} 0 ]",
            f"alter Cload {point.load * 1e-12:.6e}",
            f"tran {step:.3e} {t3 + step:.6e} 0 {step:.3e}",
        ]
        for window, edge, input_edge, start, end in ((1, first_edge, "rise", t1, t2), (2, second_edge, "fall", t2, t3)):
            low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
            slew_from, slew_to = ((output, high), (output, low)) if edge == "fall" else ((output, low), (output, high))
            commands += [
                f"meas tran delay_{window} {_crossing('trig', (pin, middle), input_edge)} "
                f"{_crossing('targ', (output, middle), edge)}",
                f"meas tran slew_{window} {_crossing('trig', slew_from, edge)} {_crossing('targ', slew_to, edge)}",
                f"meas tran supply_{window} integ i(Vvdd) from={start:.6e} to={end:.6e}",
                f"meas tran input_{window} integ i(V{pin}) from={start:.6e} to={end:.6e}",
                f"meas tran settled_{window} find v({output}) at={end:.6e}",
            ]
        for quantity in ("delay", "slew", "supply", "input", "settled"):
            for window in (1, 2):
                commands.append(f'echo "result p{index}_{quantity}_{window} = $&{quantity}_{window}"')
        commands.append("destroy all")
    return "".join(lines) + "\n" + control(commands)


def arc_names(count):
    return [f"p{index}_{quantity}_{window}" for index in range(count)
            for quantity in ("delay", "slew", "supply", "input", "settled") for window in (1, 2)]


# ----------------------------------------------------------------------
# Leakage in every input state
# ----------------------------------------------------------------------

def leakage_deck(title, netlist, corner, cell, input_states):
    inputs = [p.name for p in cell.signal_pins if p.direction == "input"]
    lines = [header(title, netlist, corner), instance(cell)]
    lines += [f"V{name} {name} 0 dc 0\n" for name in inputs]
    commands = []
    for index, state in enumerate(input_states):
        commands += [f"alter @V{name}[dc] = {corner.vdd if state[name] else 0:g}" for name in inputs]
        commands += ["op", f"let leakage_{index} = -i(Vvdd) * {corner.vdd:g}",
                     f'echo "result leakage_{index} = $&leakage_{index}"', "destroy all"]
    return "".join(lines) + "\n" + control(commands)


def leakage_names(count):
    return [f"leakage_{index}" for index in range(count)]
