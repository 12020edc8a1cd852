# ----------------------------------------------------------------------
# selprobe.py  Schematic study of the SEL flip-flop against the pair
# ----------------------------------------------------------------------

import argparse
import hashlib
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from idsel.characterise import decks, ngspice, search
from idsel.characterise.corners import Corner, CornerError, load as load_corners
from idsel.characterise.grid import DELAY_THRESHOLD, SPECIFY_LOAD, ramp
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.run import Runner
from idsel.characterise.sequential import CRITERION, WINDOW, Job
from idsel.kit import KitError
from idsel.manifest import ManifestError, load as load_manifest
from idsel.netlist import NetlistError, subcircuit, subcircuit_with_ports

CELLS     = Path("cells")
RUNS      = Path("build") / "selprobe"
SEL       = "idsel_selff2_1"
MUX       = "idsel_mux2_1"
FLIP_FLOP = "idsel_dff_1"
INVERTER  = "idsel_inv_1"
PS        = 1e-12
NS        = 1e-9
STEP      = 10e-12
FINE_STEP = 1e-12
WORKERS   = 4

# fixture of the study, architecture section 7
FIXTURE_SLEW    = 0.1
LOAD_INVERTERS  = 4
CONSTRAINT_LOAD = SPECIFY_LOAD

# Every run first stores the old value by a clock pulse of its own, then
# sets the levels before the edge under test, so the DC solution never
# decides a stored state.
PREPARE_SLEW   = 0.05
PREPARE_HIGH   = 1.5e-9
PREPARE_WAIT   = 1.0e-9
LEAD_EXTRA     = 2.0e-9
LEAD_CLOCKS    = 2.0
REFERENCE_TAIL = 3.0e-9

# A driven fixture widens the coarse bracket by the drivers' delays.
DRIVER_ALLOWANCE = 0.3e-9

# The secant search sees only its bracket, so each answer is run again at
# these distances on its passing side to find a failing pocket it stepped over.
CONFIRM = (2e-12, 10e-12, 50e-12, 200e-12)

# item limits
GLITCH_LIMIT = 0.1
DRIVER_LIMIT = 2e-12

# function check, times in ns from the start of the run
FUNCTION_SLEW = 0.1
FUNCTION_TIMES = {
    "prepare_rise": 0.5,
    "prepare_fall": 2.0,
    "pair":         3.0,
    "select":       4.0,
    "capture":      5.5,
    "high_change":  7.0,
    "fall":         8.5,
    "low_change":   9.5,
    "end":          11.0,
}
FUNCTION_SETTLE = 1.5

# overlap of the input gates
OVERLAP_SLEWS  = (0.1, 5.0)
OVERLAP_START  = 1.0e-9
OVERLAP_SETTLE = 2.0e-9
THRESHOLD_VGS  = 0.65
THRESHOLD_VDS  = 0.05
GATE_NMOS      = (0.54, 0.45)
GATE_PMOS      = (1.00, 0.45)

# item 4 and item 5 slews, ns
DRIVER_CLOCK_SLEW  = 0.02
DRIVER_SELECT_SLEW = 0.1
HOLD_CLOCK_SLEWS   = (0.02, 3.0)
HOLD_DATA_SLEW     = 0.02
HOLD_CORNERS       = ("fast", "fast_hot")

PARTS = ("function", "delay", "overlap", "driver", "hold")


class SelProbeError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Picks and verdicts
# ----------------------------------------------------------------------

def greatest(values):
    """The key and value of the greatest of a mapping's values; of equal values, the first given."""
    found = None
    for key, value in values.items():
        if found is None or value > found[1]:
            found = (key, value)
    if found is None:
        raise SelProbeError("no figure to pick the greatest of")
    return found


def gain(sel, pair):
    """One less the SEL flip-flop's delay over the pair's; positive when the SEL flip-flop is faster."""
    if pair <= 0 or sel <= 0:
        raise SelProbeError(f"a path delay is not positive (SEL {sel * 1e12:.1f} ps, pair {pair * 1e12:.1f} ps)")
    return 1.0 - sel / pair


def within(first, second, limit):
    return abs(first - second) <= limit


def widest_gap(pairs):
    """The key and signed difference of the pair of figures that lie furthest apart."""
    key, _ = greatest({key: abs(first - second) for key, (first, second) in pairs.items()})
    first, second = pairs[key]
    return key, first - second


def excursion(low, high, level, vdd):
    """How far, as a share of VDD, a node's lowest and highest values strayed from the rail of level."""
    rail = vdd if level else 0.0
    return max(abs(low - rail), abs(high - rail)) / vdd


def pockets(measure, answer, distances=CONFIRM):
    """The distances past an answer, on its passing side, at which the margin fails again."""
    return [distance for distance in distances if measure(answer + distance) < 0]


def function_verdict(case, measured, vdd, limit=GLITCH_LIMIT):
    """Whether Q held the old value up to the capture edge and the selected value after it."""
    before = excursion(measured["held_low"], measured["held_high"], case.old, vdd)
    after = excursion(measured["kept_low"], measured["kept_high"], case.new, vdd)
    return {"before": before, "after": after, "pass": before <= limit and after <= limit}


# ----------------------------------------------------------------------
# Designs and fixtures
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """A circuit on the nets D0, D1, S, CLK and Q, and the pin name each net has on it."""
    key:    str
    title:  str
    cells:  tuple
    lines:  tuple
    inputs: tuple
    pins:   tuple

    def pin(self, net):
        return dict(self.pins).get(net, net)

    def selected(self, levels):
        """The data net that the select level picks."""
        if "S" not in self.inputs:
            return "D0"
        return "D1" if levels["S"] else "D0"


DESIGNS = {
    "sel": Design("sel", "idsel_selff2_1", (SEL,), (f"Xsel D0 D1 S CLK Q VDD 0 {SEL}",),
                  ("D0", "D1", "S"), ()),
    "pair": Design("pair", "idsel_mux2_1 + idsel_dff_1", (MUX, FLIP_FLOP),
                   (f"Xmux D0 D1 S X VDD 0 {MUX}", f"Xdff X CLK Q VDD 0 {FLIP_FLOP}"),
                   ("D0", "D1", "S"), (("D0", "A0"), ("D1", "A1"))),
    "dff": Design("dff", "idsel_dff_1", (FLIP_FLOP,), (f"Xdff D0 CLK Q VDD 0 {FLIP_FLOP}",),
                  ("D0",), (("D0", "D"),)),
}


@dataclass(frozen=True)
class Fixture:
    """The nets driven through idsel_inv_1 and the load on Q: a count of inverters or a capacitance."""
    driven:      tuple
    inverters:   int   = 0
    capacitance: float = 0.0


STUDY       = Fixture(("D0", "D1", "S", "CLK"), inverters=LOAD_INVERTERS)
RAMPS       = Fixture((), capacitance=CONSTRAINT_LOAD)
DRIVEN_DATA = Fixture(("D0", "D1"), capacitance=CONSTRAINT_LOAD)


def netlist(cell, cells=CELLS):
    return Path(cells) / f"{cell}.spice"


def check_netlists(cells=CELLS, manifest=None):
    """Every schematic the study includes, with the manifest's ports."""
    library = load_manifest(manifest) if manifest else load_manifest()
    for name in (SEL, MUX, FLIP_FLOP, INVERTER):
        subcircuit_with_ports(netlist(name, cells), name, library[name].ports)


def snapshot(folder, cells=CELLS):
    """Copies of the schematics the study runs, so that an edit during a run changes none of its figures."""
    target = Path(folder) / "cells"
    target.mkdir(parents=True, exist_ok=True)
    for cell in (SEL, MUX, FLIP_FLOP, INVERTER):
        shutil.copyfile(netlist(cell, cells), netlist(cell, target))
    return target


def widths(cell, cells=CELLS):
    """Each transistor of a netlist as name, width and length in µm, in its netlist order."""
    found = subcircuit(netlist(cell, cells), cell)
    return [(instance.name, instance.parameters.get("w", "?"), instance.parameters.get("l", "?"))
            for instance in found.instances if instance.model.startswith("sg13_")]


def fixture_deck(title, design, corner, fixture, cells=CELLS, replace=None):
    """The design between its drivers and its load; every input is a PWL source altered per run."""
    included = [netlist(cell, cells) for cell in design.cells] + [netlist(INVERTER, cells)]
    if replace:
        included = [replace.get(path.stem, path) for path in included]
    lines = [decks.header(title, included[0], corner)]
    lines += [f".include {Path(path).resolve()}\n" for path in included[1:]]
    lines += [line + "\n" for line in design.lines]
    for net in (*design.inputs, "CLK"):
        if net in fixture.driven:
            lines.append(f"Xdrive_{net} in_{net} {net} VDD 0 {INVERTER}\n")
            lines.append(f"V{net} in_{net} 0 pwl(0 0 1 0)\n")
        else:
            lines.append(f"V{net} {net} 0 pwl(0 0 1 0)\n")
    for index in range(fixture.inverters):
        lines.append(f"Xload{index} Q load{index} VDD 0 {INVERTER}\n")
    if fixture.capacitance:
        lines.append(f"Cload Q 0 {fixture.capacitance * 1e-12:.6e}\n")
    return "".join(lines) + ".end\n"


def source_points(initial, edges, vdd, inverted=False):
    """PWL points of a pin's source from level initial through edges of (middle, slew in ns, level)."""
    def volts(level):
        return vdd * (1 - level if inverted else level)

    points = [(0.0, volts(initial))]
    level = initial
    for middle, slew, new in sorted(edges):
        if new == level:
            continue
        half = ramp(slew) * NS / 2
        if middle - half <= points[-1][0]:
            raise SelProbeError(f"an edge at {middle * 1e9:.3f} ns overlaps the one before it")
        points += [(middle - half, volts(level)), (middle + half, volts(new))]
        level = new
    return points


def shape(points):
    return "[ " + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + " ]"


def alterations(design, fixture, stimulus, vdd):
    """The alter commands that set every source of the design from a stimulus of (initial, edges)."""
    commands = []
    for net in (*design.inputs, "CLK"):
        initial, edges = stimulus[net]
        points = source_points(initial, edges, vdd, net in fixture.driven)
        commands.append(f"alter @V{net}[pwl] = {shape(points)}")
    return commands


def measure_lines(measures):
    """meas commands and the echo of each figure, from (name, meas text) pairs."""
    commands = [f"meas tran {name} {text}" for name, text in measures]
    commands += [f'echo "result {name} = $&{name}"' for name, _ in measures]
    return commands


def transient(step, end):
    return f"tran {step:.3e} {end + step:.6e} 0 {step:.3e}"


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One edge of one input: its kind, net, direction and the levels of every input before it."""
    kind:   str
    net:    str
    before: tuple
    design: Design

    @property
    def levels(self):
        return dict(self.before)

    @property
    def after(self):
        levels = self.levels
        levels[self.net] = 1 - levels[self.net]
        return levels

    @property
    def edge(self):
        return "rise" if self.after[self.net] else "fall"

    @property
    def new(self):
        """The value the capture edge stores."""
        levels = self.after if self.kind == "setup" else self.levels
        return levels[self.design.selected(levels)]

    @property
    def old(self):
        return 1 - self.new

    @property
    def prepared(self):
        """The levels under which the preparation pulse stores the old value."""
        levels = self.levels
        levels[self.design.selected(levels)] = self.old
        return levels

    @property
    def label(self):
        pin = self.design.pin(self.net)
        if self.net == "S":
            return f"{pin} {self.edge}, stores {self.new}"
        return f"{pin} {self.edge}"


def data_cases(design, kind):
    """D0 (S low) and D1 (S high), rising and falling; the other data input holds the opposite level."""
    found = []
    for net in (net for net in design.inputs if net != "S"):
        for first in (0, 1):
            after = 1 - first
            stored = after if kind == "setup" else first
            levels = {"D0": 1 - stored, "D1": 1 - stored}
            levels[net] = first
            if "S" in design.inputs:
                levels["S"] = 1 if net == "D1" else 0
            found.append(Case(kind, net, tuple(sorted((k, levels[k]) for k in design.inputs)), design))
    return found


def select_cases(design, kind):
    """S rising and falling, storing 0 and 1, with D0 and D1 apart."""
    found = []
    for first in (0, 1):
        for stored in (1, 0):
            chooses = (1 - first) if kind == "setup" else first
            levels = {"S": first, "D1": stored if chooses else 1 - stored, "D0": 1 - stored if chooses else stored}
            found.append(Case(kind, "S", tuple(sorted(levels.items())), design))
    return found


def cases(design, kind):
    found = data_cases(design, kind)
    if "S" in design.inputs:
        found += select_cases(design, kind)
    return found


# ----------------------------------------------------------------------
# Constraint runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """Times of the preparation, the levels before the edge and the capture edge of one case."""
    clock_slew: float
    data_slew:  float

    @property
    def clock_length(self):
        return ramp(self.clock_slew) * NS

    @property
    def lead(self):
        """The farthest the edge under test may lie from the capture edge, either side."""
        return LEAD_CLOCKS * self.clock_length + ramp(self.data_slew) * NS + LEAD_EXTRA

    @property
    def prepare_rise(self):
        return decks.START + ramp(PREPARE_SLEW) * NS

    @property
    def prepare_fall(self):
        return self.prepare_rise + PREPARE_HIGH

    @property
    def before(self):
        return self.prepare_fall + PREPARE_WAIT

    @property
    def capture(self):
        return self.before + PREPARE_WAIT + self.lead + self.clock_length / 2


def stimulus(case, timing, offset):
    """Every source of one run; offset is the setup or hold of the edge, None for no edge at all."""
    prepared, levels, after = case.prepared, case.levels, case.after
    found = {"CLK": (0, [(timing.prepare_rise, PREPARE_SLEW, 1), (timing.prepare_fall, PREPARE_SLEW, 0),
                         (timing.capture, timing.clock_slew, 1)])}
    for net in case.design.inputs:
        edges = [(timing.before, PREPARE_SLEW, levels[net])]
        if net == case.net and offset is not None:
            sign = -1 if case.kind == "setup" else 1
            edges.append((timing.capture + sign * offset, timing.data_slew, after[net]))
        found[net] = (prepared[net], edges)
    return found


def margin(level, stored, vdd):
    """How far Q has passed the middle toward the stored value; negative if short of it."""
    middle = DELAY_THRESHOLD * vdd
    return level - middle if stored else middle - level


def crossing(name, signal, vdd, edge, after):
    return (name, f"when v({signal})={DELAY_THRESHOLD * vdd:.6g} {edge}=1 td={after:.6e}")


def reference_run(session, case, fixture, timing, corner, step):
    """Clock pin and clock-to-Q with the edge long before the clock (setup) or none at all (hold)."""
    vdd = corner.vdd
    offset = timing.lead if case.kind == "setup" else None
    output = "rise" if case.new else "fall"
    measures = [crossing("clock", "CLK", vdd, "rise", timing.before),
                crossing("output", "Q", vdd, output, timing.before),
                ("held", f"find v(Q) at={timing.capture - timing.clock_length / 2:.6e}")]
    measured = session.command([
        *alterations(case.design, fixture, stimulus(case, timing, offset), vdd),
        transient(step, timing.capture + timing.clock_length / 2 + REFERENCE_TAIL),
        *measure_lines(measures), "destroy all",
    ], tuple(name for name, _ in measures))
    if abs(measured["held"] - vdd * case.old) > GLITCH_LIMIT * vdd:
        raise SelProbeError(f"{case.design.title} {case.label}: the preparation left Q at "
                            f"{measured['held']:.3f} V, not {vdd * case.old:g} V")
    return {"clock": measured["clock"], "clock_to_q": measured["output"] - measured["clock"]}


def margin_run(session, case, fixture, timing, corner, step, reference, offset, detail=False):
    """Q's margin at the criterion time; with detail, also the crossing times of the data pin and source."""
    vdd = corner.vdd
    at = reference["clock"] + CRITERION * reference["clock_to_q"]
    end = reference["clock"] + WINDOW * reference["clock_to_q"]
    measures = [("level", f"find v(Q) at={at:.6e}")]
    if detail:
        after = timing.before + PREPARE_WAIT / 2
        measures += [crossing("pin", case.net, vdd, case.edge, after),
                     crossing("clock", "CLK", vdd, "rise", timing.before)]
    measured = session.command([
        *alterations(case.design, fixture, stimulus(case, timing, offset), vdd),
        transient(step, end), *measure_lines(measures), "destroy all",
    ], tuple(name for name, _ in measures))
    found = {"margin": margin(measured["level"], case.new, vdd)}
    if detail:
        found.update(pin=measured["pin"], clock=measured["clock"])
    return found


def constraint_work(case, fixture, timing, corner, step=STEP):
    """The setup or hold of one case on its own session, with the clock-to-Q it is judged against."""
    def work(session):
        reference = reference_run(session, case, fixture, timing, corner, step)
        span = (timing.clock_length + ramp(timing.data_slew) * NS + 3 * reference["clock_to_q"]
                + (DRIVER_ALLOWANCE if fixture.driven else 0.0))
        if span > timing.lead:
            raise SelProbeError(f"{case.design.title} {case.label} at {corner.name}: the coarse bracket of "
                                f"{span * 1e12:.0f} ps exceeds the lead of {timing.lead * 1e12:.0f} ps")

        def measure(offset):
            return margin_run(session, case, fixture, timing, corner, step, reference, offset)["margin"]
        try:
            found = search.coarse(measure, -span, span)
        except search.SearchError as error:
            raise SelProbeError(f"{case.design.title} {case.label} at {corner.name}: {error}") from None

        failing = pockets(measure, found.answer)
        figures = {"label": case.label, "net": case.net, "edge": case.edge, "stored": case.new,
                   "offset": found.answer, "runs": found.runs, "clock_to_q": reference["clock_to_q"],
                   "constraint": found.answer, "pockets": failing}
        if case.net in fixture.driven or "CLK" in fixture.driven:
            detail = margin_run(session, case, fixture, timing, corner, step, reference, found.answer, True)
            sign = -1 if case.kind == "setup" else 1
            source = timing.capture + sign * found.answer
            figures["constraint"] = sign * (detail["pin"] - detail["clock"])
            figures["from_driver"] = sign * (source - detail["clock"])
            figures["driver_delay"] = detail["pin"] - source
            figures["clock_driver_delay"] = detail["clock"] - timing.capture
        return figures
    return work


def constraint_jobs(design, kind, fixture, timing, corner, prefix, step=STEP, cells=CELLS, only=None):
    deck = fixture_deck(f"{design.title} {kind} at {corner.name}", design, corner, fixture, cells)
    found = []
    for index, case in enumerate(cases(design, kind)):
        if only is not None and case.net not in only:
            continue
        found.append(Job(f"{prefix}_{design.key}_{kind}_{index}", deck,
                         constraint_work(case, fixture, timing, corner, step)))
    return found


# ----------------------------------------------------------------------
# Function with S changing while CLK is low
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class FunctionCase:
    old:    int
    d0:     int
    d1:     int
    select: str

    @property
    def first(self):
        return 0 if self.select == "rise" else 1

    @property
    def new(self):
        return self.d0 if self.first else self.d1

    @property
    def label(self):
        return f"old {self.old}, D0 {self.d0}, D1 {self.d1}, S {self.select}"


FUNCTION_CASES = tuple(FunctionCase(old, d0, d1, select) for old in (0, 1) for d0 in (0, 1) for d1 in (0, 1)
                       for select in ("rise", "fall"))


def function_stimulus(case):
    """Store old with D0 = D1 = old, set the pair, move S with CLK low, capture, then move every input."""
    times = {name: value * NS for name, value in FUNCTION_TIMES.items()}
    slew = FUNCTION_SLEW
    first = case.first
    return {
        "CLK": (0, [(times["prepare_rise"], slew, 1), (times["prepare_fall"], slew, 0),
                    (times["capture"], slew, 1), (times["fall"], slew, 0)]),
        "S": (first, [(times["select"], slew, 1 - first), (times["high_change"], slew, first),
                      (times["low_change"], slew, 1 - first)]),
        "D0": (case.old, [(times["pair"], slew, case.d0), (times["high_change"], slew, 1 - case.d0),
                          (times["low_change"], slew, case.d0)]),
        "D1": (case.old, [(times["pair"], slew, case.d1), (times["high_change"], slew, 1 - case.d1),
                          (times["low_change"], slew, case.d1)]),
    }


def function_run(session, case, corner, step=STEP):
    vdd = corner.vdd
    times = {name: value * NS for name, value in FUNCTION_TIMES.items()}
    held = (times["prepare_fall"], times["capture"] - ramp(FUNCTION_SLEW) * NS / 2)
    kept = (times["capture"] + FUNCTION_SETTLE * NS, times["end"])
    measures = [("held_low", f"min v(Q) from={held[0]:.6e} to={held[1]:.6e}"),
                ("held_high", f"max v(Q) from={held[0]:.6e} to={held[1]:.6e}"),
                ("kept_low", f"min v(Q) from={kept[0]:.6e} to={kept[1]:.6e}"),
                ("kept_high", f"max v(Q) from={kept[0]:.6e} to={kept[1]:.6e}")]
    measured = session.command([
        *alterations(DESIGNS["sel"], RAMPS, function_stimulus(case), vdd),
        transient(step, times["end"]), *measure_lines(measures), "destroy all",
    ], tuple(name for name, _ in measures))
    return {**measured, **function_verdict(case, measured, vdd)}


def function_work(corner, step=STEP):
    def work(session):
        return [(case, function_run(session, case, corner, step)) for case in FUNCTION_CASES]
    return work


# ----------------------------------------------------------------------
# Overlap of the input gates and the charge between the input inverters
# ----------------------------------------------------------------------

def threshold_deck(corner, cells=CELLS):
    """One NMOS and one PMOS of the input gates' sizes, at |Vgs| near threshold and a small |Vds|."""
    vdd = corner.vdd
    lines = [decks.header(f"input gate thresholds at {corner.name}", netlist(INVERTER, cells), corner),
             f"Xvtn dn gn 0 0 sg13_hv_nmos w={GATE_NMOS[0]}u l={GATE_NMOS[1]}u ng=1 m=1\n",
             f"Xvtp dp gp VDD VDD sg13_hv_pmos w={GATE_PMOS[0]}u l={GATE_PMOS[1]}u ng=1 m=1\n",
             f"Vdn dn 0 {THRESHOLD_VDS:g}\n", f"Vgn gn 0 {THRESHOLD_VGS:g}\n",
             f"Vdp dp 0 {vdd - THRESHOLD_VDS:g}\n", f"Vgp gp 0 {vdd - THRESHOLD_VGS:g}\n"]
    commands = ["op", "let vtn = abs(@n.xvtn.nsg13_hv_nmos[vth])", "let vtp = abs(@n.xvtp.nsg13_hv_pmos[vth])",
                'echo "result vtn = $&vtn"', 'echo "result vtp = $&vtp"']
    return "".join(lines) + "\n" + decks.control(commands)


def thresholds(corner, folder, program="ngspice", cells=CELLS):
    """The PSP model's own threshold of the input gates' NMOS and PMOS at the corner, in volts."""
    found = ngspice.run(threshold_deck(corner, cells), folder, ("vtn", "vtp"), program)
    for name in ("vtn", "vtp"):
        if not 0.1 < found[name] < 0.5 * corner.vdd:
            raise SelProbeError(f"{name} = {found[name]:.3f} V at {corner.name} is no threshold")
    return found


def probed_netlist(text):
    """The SEL flip-flop with a 0 V source between each input inverter and its input gate."""
    lines, placed = [], {"D0B": 0, "D1B": 0}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() in ("XM0N", "XM0P", "XM1N", "XM1P"):
            inner = "D0B" if words[0].upper().startswith("XM0") else "D1B"
            if inner not in words[1:5]:
                raise SelProbeError(f"{words[0]} does not connect to {inner}")
            words = [words[0], *(f"{inner}T" if word == inner else word for word in words[1:5]), *words[5:]]
            placed[inner] += 1
            line = " ".join(words)
        elif words and words[0].lower() == ".ends" and all(placed.values()):
            lines += ["Vprobe0 D0B D0BT 0", "Vprobe1 D1B D1BT 0"]
        lines.append(line)
    if placed != {"D0B": 2, "D1B": 2}:
        raise SelProbeError(f"the input gates are not two devices each ({placed})")
    return "\n".join(lines) + "\n"


def overlap_run(session, corner, slew, levels, threshold, step=FINE_STEP):
    """Both gates conducting, and the charge that one input inverter drives through both gates into the other."""
    vdd = corner.vdd
    length = ramp(slew) * NS
    rise = OVERLAP_START + length / 2
    fall = rise + length + OVERLAP_SETTLE
    end = fall + length / 2 + OVERLAP_SETTLE
    d0, d1 = levels
    stimulus = {"CLK": (0, []), "D0": (d0, []), "D1": (d1, []),
                "S": (0, [(rise, slew, 1), (fall, slew, 0)])}
    windows = {"rise": (rise - length / 2 - 0.5 * NS, fall - length / 2 - 0.5 * NS),
               "fall": (fall - length / 2 - 0.5 * NS, end)}
    vtn, vtp = threshold["vtn"], threshold["vtp"]
    commands = [*alterations(DESIGNS["sel"], RAMPS, stimulus, vdd), transient(step, end),
                f"let open0 = (v(xsel.g0) gt {vtn:.6g}) or (v(xsel.g0b) lt {vdd - vtp:.6g})",
                f"let open1 = (v(xsel.g1) gt {vtn:.6g}) or (v(xsel.g1b) lt {vdd - vtp:.6g})",
                "let both = open0 and open1",
                "let into0 = i(v.xsel.vprobe0)",
                "let into1 = i(v.xsel.vprobe1)",
                "let common01 = (into0 lt -into1) * into0 + (into0 ge -into1) * (-into1)",
                "let common10 = (into1 lt -into0) * into1 + (into1 ge -into0) * (-into0)",
                "let through = common01 * (common01 gt 0) + common10 * (common10 gt 0)"]
    measures = []
    for edge, (start, stop) in windows.items():
        measures += [(f"overlap_{edge}", f"integ both from={start:.6e} to={stop:.6e}"),
                     (f"charge_{edge}", f"integ through from={start:.6e} to={stop:.6e}"),
                     (f"open0_{edge}", f"find open0 at={stop:.6e}"),
                     (f"open1_{edge}", f"find open1 at={stop:.6e}")]
    measured = session.command([*commands, *measure_lines(measures), "destroy all"],
                               tuple(name for name, _ in measures))

    # exactly one gate open once S has settled
    for edge in windows:
        settled = (round(measured[f"open0_{edge}"]), round(measured[f"open1_{edge}"]))
        if settled != ((0, 1) if edge == "rise" else (1, 0)):
            raise SelProbeError(f"at {corner.name} the input gates are {settled} after S {edge}s")
    return {edge: {"overlap": measured[f"overlap_{edge}"], "charge": abs(measured[f"charge_{edge}"])}
            for edge in windows}


OVERLAP_LEVELS = ((0, 1), (1, 0), (0, 0))


def overlap_work(corner, slew, threshold, step=FINE_STEP):
    def work(session):
        return {levels: overlap_run(session, corner, slew, levels, threshold, step) for levels in OVERLAP_LEVELS}
    return work


def overlap_corners(known):
    """tt at 3.30 V and -40, 27 and 125 C, and the slow corner."""
    typical = known["typ"]
    found = [Corner(f"tt_{'m' if t < 0 else ''}{abs(t):g}C", "tt", typical.vdd, float(t), typical.liberty)
             for t in (-40, 27, 125)]
    return found + [known["slow"]]


# ----------------------------------------------------------------------
# Parts of the study
# ----------------------------------------------------------------------

def run_function(known, runner, cells=CELLS):
    jobs = []
    for corner in known.values():
        deck = fixture_deck(f"function check at {corner.name}", DESIGNS["sel"], corner, RAMPS, cells)
        jobs.append(Job(f"function_{corner.name}", deck, function_work(corner)))
    return runner.sessions(jobs)


def run_overlap(known, runner, folder, cells=CELLS):
    points = overlap_corners(known)
    text = netlist(SEL, cells).read_text(encoding="utf-8")
    probed = Path(folder) / f"{SEL}_probed.spice"
    probed.parent.mkdir(parents=True, exist_ok=True)
    probed.write_text(probed_netlist(text))
    found = {corner.name: {"corner": corner,
                           "threshold": thresholds(corner, Path(folder) / f"vth_{corner.name}", cells=cells)}
             for corner in points}
    jobs = []
    for corner in points:
        deck = fixture_deck(f"input gate overlap at {corner.name}", DESIGNS["sel"], corner, RAMPS, cells,
                            replace={SEL: probed})
        for index, slew in enumerate(OVERLAP_SLEWS):
            jobs.append(Job(f"overlap_{corner.name}_{index}", deck,
                            overlap_work(corner, slew, found[corner.name]["threshold"])))
    answers = runner.sessions(jobs)
    for corner in points:
        found[corner.name]["slews"] = {slew: answers[f"overlap_{corner.name}_{index}"]
                                       for index, slew in enumerate(OVERLAP_SLEWS)}
    return found


def run_delay(known, runner, cells=CELLS):
    corner = known["typ"]
    timing = Timing(FIXTURE_SLEW, FIXTURE_SLEW)
    jobs = [job for key in ("sel", "pair")
            for job in constraint_jobs(DESIGNS[key], "setup", STUDY, timing, corner, "delay", cells=cells)]
    answers = runner.sessions(jobs)
    return {key: [answers[job.key] for job in jobs if job.key.startswith(f"delay_{key}_")] for key in ("sel", "pair")}


def run_driver(known, runner, cells=CELLS):
    corner = known["typ"]
    timing = Timing(DRIVER_CLOCK_SLEW, DRIVER_SELECT_SLEW)
    jobs = []
    for name, fixture in (("driven", DRIVEN_DATA), ("ramps", RAMPS)):
        jobs += constraint_jobs(DESIGNS["sel"], "setup", fixture, timing, corner, f"driver_{name}", cells=cells,
                                only=("S",))
    answers = runner.sessions(jobs)
    return {name: [answers[job.key] for job in jobs if job.key.startswith(f"driver_{name}_")]
            for name in ("driven", "ramps")}


def run_hold(known, runner, cells=CELLS):
    found = {}
    jobs = []
    for corner_name in HOLD_CORNERS:
        corner = known[corner_name]
        for index, slew in enumerate(HOLD_CLOCK_SLEWS):
            timing = Timing(slew, HOLD_DATA_SLEW)
            for key in ("sel", "dff"):
                jobs += constraint_jobs(DESIGNS[key], "hold", RAMPS, timing, corner, f"hold_{corner_name}_{index}",
                                        cells=cells)
    answers = runner.sessions(jobs)
    for corner_name in HOLD_CORNERS:
        for index, slew in enumerate(HOLD_CLOCK_SLEWS):
            for key in ("sel", "dff"):
                prefix = f"hold_{corner_name}_{index}_{key}_"
                found[(corner_name, slew, key)] = [answers[job.key] for job in jobs if job.key.startswith(prefix)]
    return found


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def path_of(row):
    return "select" if row["net"] == "S" else "data"


def path_delays(rows, figure):
    """The greatest delay of each path and of the design, with the row that sets it."""
    found = {}
    for path in ("data", "select"):
        chosen = {row["label"]: figure(row) for row in rows if path_of(row) == path}
        found[path] = greatest(chosen)
    found["worse"] = greatest({path: found[path][1] for path in ("data", "select")})
    return found


def at_pins(row):
    return row["constraint"] + row["clock_to_q"]


def from_driver(row):
    return row["from_driver"] + row["clock_to_q"]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def print_pockets(entries):
    """A line for every answer that fails again further out on its passing side, or one line for none."""
    failing = [(title, row) for title, row in entries if row["pockets"]]
    distances = ", ".join(f"{distance / PS:g}" for distance in CONFIRM)
    if not failing:
        print(f"   Every answer passes again at {distances} ps further out.")
    for title, row in failing:
        shown = ", ".join(f"{distance / PS:g}" for distance in row["pockets"])
        print(f"   FAILS AGAIN: {title} {row['label']} at {shown} ps past its answer")


def print_function(answers, known):
    print(f"1. Function with S changing while CLK is low (straight {FUNCTION_SLEW} ns ramps, Q loaded by "
          f"{CONSTRAINT_LOAD * 1e3:g} fF)")
    print(f"   {'corner':<10} {'cases':>5} {'wrong':>5} {'Q before capture':>17} {'Q after capture':>16}")
    wrong = []
    for name in known:
        results = answers[f"function_{name}"]
        failed = [case for case, result in results if not result["pass"]]
        wrong += [(name, case, result) for case, result in results if not result["pass"]]
        _, before = greatest({case.label: result["before"] for case, result in results})
        _, after = greatest({case.label: result["after"] for case, result in results})
        print(f"   {name:<10} {len(results):>5} {len(failed):>5} {before:>13.4f} VDD {after:>12.4f} VDD")
    for name, case, result in wrong:
        print(f"   WRONG at {name}: {case.label}, Q strayed {result['before']:.3f} VDD before and "
              f"{result['after']:.3f} VDD after the capture edge")
    print()
    return not wrong


def print_overlap(found):
    print("3. Both input gates conducting while S moves with CLK low (straight S ramp), and the charge that one input "
          "inverter drives through both gates into the other")
    print(f"   {'corner':<10} {'Vthn':>6} {'|Vthp|':>6} {'S slew':>7} {'overlap S fall':>14} {'overlap S rise':>14} "
          f"{'charge fall':>11} {'charge rise':>11} {'D0 = D1':>10}")
    for name, entry in found.items():
        threshold = entry["threshold"]
        for slew, by_levels in entry["slews"].items():
            overlaps = {edge: [by_levels[levels][edge]["overlap"] for levels in OVERLAP_LEVELS] for edge in
                        ("fall", "rise")}
            apart = {edge: greatest({levels: by_levels[levels][edge]["charge"] for levels in OVERLAP_LEVELS[:2]})[1]
                     for edge in ("fall", "rise")}
            same = greatest({edge: by_levels[(0, 0)][edge]["charge"] for edge in ("fall", "rise")})[1]
            print(f"   {name:<10} {threshold['vtn']:>6.3f} {threshold['vtp']:>6.3f} {slew:>4g} ns "
                  f"{greatest(dict(enumerate(overlaps['fall'])))[1] / PS:>11.1f} ps "
                  f"{greatest(dict(enumerate(overlaps['rise'])))[1] / PS:>11.1f} ps "
                  f"{apart['fall'] * 1e15:>8.2f} fC {apart['rise'] * 1e15:>8.2f} fC {same * 1e15:>7.2f} fC")
    print()


def print_delay(found):
    print(f"2. Setup plus clock-to-Q at typ (every input driven by idsel_inv_1 from a {FIXTURE_SLEW} ns ramp, "
          f"Q loaded by {LOAD_INVERTERS} idsel_inv_1)")
    print(f"   {'design':<26} {'path':<18} {'setup':>8} {'CLK-Q':>8} {'sum':>8} {'driver':>8} {'setup drv':>9} "
          f"{'sum drv':>8} {'runs':>4}")
    for key, rows in found.items():
        for row in rows:
            print(f"   {DESIGNS[key].title:<26} {row['label']:<18} {row['constraint'] / PS:>5.1f} ps "
                  f"{row['clock_to_q'] / PS:>5.1f} ps {at_pins(row) / PS:>5.1f} ps {row['driver_delay'] / PS:>5.1f} ps "
                  f"{row['from_driver'] / PS:>6.1f} ps {from_driver(row) / PS:>5.1f} ps {row['runs']:>4}")
    print_pockets([(DESIGNS[key].title, row) for key, rows in found.items() for row in rows])
    for key, rows in found.items():
        delays = {row["clock_driver_delay"] for row in rows}
        print(f"   CLK driver delay into {DESIGNS[key].title}: {min(delays) / PS:.1f} to {max(delays) / PS:.1f} ps")
    print()
    print("   Gain 1 - SEL/pair of each path and of each design's worse path")
    print(f"   {'path':<8} {'figure':<12} {'SEL':>8} {'pair':>8} {'gain':>7}   {'SEL row':<18} {'pair row':<18}")
    for title, figure in (("pins", at_pins), ("driver in", from_driver)):
        sel, pair = path_delays(found["sel"], figure), path_delays(found["pair"], figure)
        for path in ("data", "select", "worse"):
            print(f"   {path:<8} {title:<12} {sel[path][1] / PS:>5.1f} ps {pair[path][1] / PS:>5.1f} ps "
                  f"{gain(sel[path][1], pair[path][1]) * 100:>6.1f} %   {sel[path][0]:<18} {pair[path][0]:<18}")
    print()
    print("   Gain of each row (SEL against the pair's same input and edge)")
    print(f"   {'row':<18} {'pins':>7} {'driver in':>9}")
    for sel, pair in zip(found["sel"], found["pair"]):
        print(f"   {sel['label']:<18} {gain(at_pins(sel), at_pins(pair)) * 100:>5.1f} % "
              f"{gain(from_driver(sel), from_driver(pair)) * 100:>7.1f} %")
    print()


def print_driver(found):
    print(f"4. S setup at typ with D0 and D1 driven by idsel_inv_1 and by straight sources (clock slew "
          f"{DRIVER_CLOCK_SLEW} ns, S slew {DRIVER_SELECT_SLEW} ns, Q loaded by {CONSTRAINT_LOAD * 1e3:g} fF)")
    print(f"   {'case':<18} {'driven':>9} {'straight':>9} {'apart':>8}")
    pairs = {}
    for driven, straight in zip(found["driven"], found["ramps"]):
        pairs[driven["label"]] = (driven["constraint"], straight["constraint"])
        print(f"   {driven['label']:<18} {driven['constraint'] / PS:>6.2f} ps {straight['constraint'] / PS:>6.2f} ps "
              f"{(driven['constraint'] - straight['constraint']) / PS:>5.2f} ps")
    print_pockets([(name, row) for name, rows in found.items() for row in rows])
    key, gap = widest_gap(pairs)
    verdict = "within" if within(*pairs[key], DRIVER_LIMIT) else "OUTSIDE"
    print(f"   widest gap {gap / PS:.2f} ps at {key}: {verdict} {DRIVER_LIMIT / PS:g} ps")
    print()
    return verdict == "within"


def print_hold(found):
    print(f"5. Hold (straight ramps, data slew {HOLD_DATA_SLEW} ns, clock slew in ns after the corner, Q loaded by "
          f"{CONSTRAINT_LOAD * 1e3:g} fF)")
    columns = [(corner, slew) for corner in HOLD_CORNERS for slew in HOLD_CLOCK_SLEWS]
    heads = " ".join(f"{f'{corner} {slew:g}':>14}" for corner, slew in columns)
    print(f"   {'design':<16} {'case':<18} {heads}")
    for key in ("sel", "dff"):
        for index, row in enumerate(found[(columns[0][0], columns[0][1], key)]):
            values = " ".join(f"{found[(corner, slew, key)][index]['constraint'] / PS:>11.1f} ps"
                              for corner, slew in columns)
            print(f"   {DESIGNS[key].title:<16} {row['label']:<18} {values}")
    lines = {"SEL D0, D1": [], "SEL S": [], "dff D": [], "SEL data - dff": []}
    for corner, slew in columns:
        sel = found[(corner, slew, "sel")]
        data = greatest({row["label"]: row["constraint"] for row in sel if row["net"] != "S"})[1]
        select = greatest({row["label"]: row["constraint"] for row in sel if row["net"] == "S"})[1]
        dff = greatest({row["label"]: row["constraint"] for row in found[(corner, slew, "dff")]})[1]
        lines["SEL D0, D1"].append(data)
        lines["SEL S"].append(select)
        lines["dff D"].append(dff)
        lines["SEL data - dff"].append(data - dff)
    for title, values in lines.items():
        print(f"   {'greatest':<16} {title:<18} " + " ".join(f"{value / PS:>11.1f} ps" for value in values))
    print_pockets([(f"{DESIGNS[key].title} at {corner}, {slew:g} ns", row)
                   for (corner, slew, key), rows in found.items() for row in rows])
    print()


def print_versions(cells, source=CELLS):
    print(f"Netlists as run, copied from {source} into {cells}, with the first 12 digits of each file's SHA-256")
    for cell in (SEL, MUX, FLIP_FLOP, INVERTER):
        digest = hashlib.sha256(netlist(cell, cells).read_bytes()).hexdigest()[:12]
        print(f"   {cell + '.spice':<22} {digest}")
    rows = widths(MUX, cells)
    print("   idsel_mux2_1 widths: " + ", ".join(f"{name} {w}" for name, w, _ in rows))
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.selprobe")
    parser.add_argument("--part", action="append", choices=PARTS, dest="parts")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--netlists", type=Path, default=CELLS)
    parser.add_argument("--runs", type=Path, default=RUNS)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    parts = arguments.parts or list(PARTS)
    errors = (SelProbeError, SimulationError, CornerError, KitError, ManifestError, NetlistError)
    passed = True
    try:
        runs = arguments.runs
        cells = snapshot(runs, arguments.netlists)
        check_netlists(cells)
        known = load_corners()
        print_versions(cells, arguments.netlists)
        if "function" in parts:
            passed &= print_function(run_function(known, Runner(runs / "function", arguments.workers), cells), known)
            sys.stdout.flush()
        if "delay" in parts:
            print_delay(run_delay(known, Runner(runs / "delay", arguments.workers), cells))
            sys.stdout.flush()
        if "overlap" in parts:
            print_overlap(run_overlap(known, Runner(runs / "overlap", arguments.workers), runs / "overlap", cells))
            sys.stdout.flush()
        if "driver" in parts:
            passed &= print_driver(run_driver(known, Runner(runs / "driver", arguments.workers), cells))
            sys.stdout.flush()
        if "hold" in parts:
            print_hold(run_hold(known, Runner(runs / "hold", arguments.workers), cells))
    except errors as error:
        print(f"idsel.characterise.selprobe: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
