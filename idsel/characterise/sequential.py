# ----------------------------------------------------------------------
# sequential.py  Clock-to-Q, constraints and power of flip-flops
# ----------------------------------------------------------------------

from dataclasses import dataclass

from idsel.characterise import decks, ngspice, search
from idsel.characterise.combinational import (RETRIES, SETTLED, CharacteriseError, Group, extra_time,
                                              inputs, point_step, refuse_static, slowest)
from idsel.characterise.function import Function, FunctionError, condition, sensitising
from idsel.characterise.grid import CONSTRAINT_SLEWS, DELAY_THRESHOLD, SLEWS, SPECIFY_LOAD, loads, ramp
from idsel.netlist import NetlistError, subcircuit

# Setup, hold and pulse width are the times at which clock-to-Q has grown
# by this share over its value with a long setup. The transient of a
# search ends at WINDOW times that clock-to-Q past the clock edge.
CRITERION = 1.1
WINDOW    = 1.3

# The preparation run moves the cell through its states by real edges of
# this slew and waits this long after each. Only the output is held to the
# settling limit there: a stack node charged through a transistor below
# its threshold creeps on for microseconds, and its value after the wait is
# the one that real edges leave.
PREPARE_SLEW = 0.05
PREPARE_WAIT = 4e-9
PREPARE_LOOK = 1e-9

# Each record of the preparation run, in order: the edge before it and the
# state it leaves, as (clock, data, output).
PREPARATION = (
    ("clock", 1, (1, 0, 0)),
    ("data",  1, (1, 1, 0)),
    ("clock", 0, (0, 1, 0)),
    ("data",  0, (0, 0, 0)),
    ("data",  1, None),
    ("clock", 1, (1, 1, 1)),
    ("data",  0, (1, 0, 1)),
    ("clock", 0, (0, 0, 1)),
    ("data",  1, (0, 1, 1)),
)

# The clock-to-Q transient from (clock 0, data 1, output 0): each window's
# edge and the output after it. Every load runs the first SHORT windows,
# which hold both output edges. The first load of each slew runs them all,
# for the power and capacitance of the edges that move no output. A window
# whose output stays is the ramp and QUIET long.
SEQUENCE = (
    ("clock", 1, 1),
    ("clock", 0, 1),
    ("data",  0, 1),
    ("clock", 1, 0),
    ("clock", 0, 0),
    ("clock", 1, 0),
    ("clock", 0, 0),
    ("data",  1, 0),
)
SHORT          = 4
QUIET          = 1e-9
RISING_OUTPUT  = 0
FALLING_OUTPUT = 3
QUIET_RISE     = 5
QUIET_FALL     = 6
DATA_FALL      = 2
DATA_RISE      = 7

# Each constraint table: its start state, the data edge, and which output
# edge the stored value gives. A setup's data edge comes before the clock
# edge, a hold's after it.
TABLES = {
    ("setup", "rise"): {"start": (0, 0, 0), "data": 1, "output": "rise"},
    ("setup", "fall"): {"start": (0, 1, 1), "data": 0, "output": "fall"},
    ("hold",  "rise"): {"start": (0, 0, 1), "data": 1, "output": "fall"},
    ("hold",  "fall"): {"start": (0, 1, 0), "data": 0, "output": "rise"},
}

# Pulse width of each clock level and stored value: the start state from
# which the pulse stores that value over its opposite. A level's width is
# the longer of its two.
PULSES = {
    ("high", 1): {"start": (0, 1, 0)},
    ("high", 0): {"start": (0, 0, 1)},
    ("low",  1): {"start": (1, 1, 0)},
    ("low",  0): {"start": (1, 0, 1)},
}


@dataclass(frozen=True, eq=False)
class Flop:
    """One data path of a flip-flop: the moving data pin, the other data pins held, and its sense."""
    cell:   object
    clock:  str
    data:   str
    output: str
    sides:  tuple = ()
    invert: bool  = False
    when:   str   = ""

    @property
    def constraint_load(self):
        return round(SPECIFY_LOAD * self.cell.drive, 6)

    @property
    def key(self):
        return f"{self.data}_inverted" if self.invert else self.data

    def level(self, value):
        """The data pin's level that stores value."""
        return int(bool(value) != self.invert)

    def side_sources(self, vdd, suffix=""):
        return [f"V{pin}{suffix} {pin}{suffix} 0 {vdd * level:g}\n" for pin, level in self.sides]

    def pins(self, data):
        """Every data input's level, in the cell's order, in a state whose data pin stores data."""
        levels = {**{pin: bool(level) for pin, level in self.sides}, self.data: bool(self.level(data))}
        return {pin: levels[pin] for pin in inputs(self.cell) if pin in levels}


@dataclass(frozen=True)
class Job:
    """Work on one ngspice session: a deck loaded once and a function that runs it."""
    key:  str
    deck: str
    work: object


def paths(cell):
    """Each data path of the flip-flop, the first the one that clock-to-output and pulse widths take.

    A data pin that moves the next state in one sense has one path, held in
    the first side state that lets it through. A select pin moves it in both
    senses, and each sense is a path of its own, one storing the pin's level
    and one its complement.
    """
    ff = cell.ff
    if not ff:
        raise CharacteriseError(f"{cell.name} has no ff table in the manifest")
    names = inputs(cell)
    try:
        function = Function(ff["next_state"])
    except FunctionError as error:
        raise CharacteriseError(f"{cell.name}: next_state: {error}") from None
    data = [name for name in names if name != ff["clocked_on"]]
    unknown = [name for name in function.pins if name not in data]
    if unknown:
        raise CharacteriseError(f"{cell.name}: next_state reads {', '.join(unknown)}, which is no data input")
    outputs = [pin for pin in cell.signal_pins if pin.direction == "output"]
    if len(outputs) != 1 or outputs[0].function != "IQ":
        raise CharacteriseError(f"{cell.name}: a flip-flop has one output, Q = IQ")
    extra = [name for name in data if name not in function.pins]
    if extra:
        raise CharacteriseError(f"{cell.name}: inputs {', '.join(extra)} are neither clock nor data")
    found = []
    for pin in data:
        sides = sensitising(function, pin, data)
        senses = [sense for sense in ("positive_unate", "negative_unate") if any(each == sense for _, each in sides)]
        for sense in senses:
            chosen = [side for side, each in sides if each == sense]
            held = {name: level for name, level in chosen[0].items()
                    if all(side[name] == level for side in chosen)}
            when = condition(held) if len(senses) == 1 else ""
            found.append(Flop(cell, ff["clocked_on"], pin, outputs[0].name,
                              tuple((name, int(level)) for name, level in chosen[0].items()),
                              sense == "negative_unate", when))
    return found


def flop(cell):
    """The flip-flop's first data path."""
    return paths(cell)[0]


def internal_nodes(netlist, cell):
    """Every net of the subcircuit that is not a port, in the order the netlist names them."""
    try:
        found = subcircuit(netlist, cell.name)
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None
    ports = {port.lower() for port in found.ports}
    nodes = []
    for instance in found.instances:
        for node in instance.nodes:
            if node.lower() not in ports and node.lower() not in (name.lower() for name in nodes) and node != "0":
                nodes.append(node)
    if not nodes:
        raise CharacteriseError(f"{cell.name}: the netlist has no internal node")
    return nodes


def state_key(state):
    return "c{}d{}q{}".format(*state)


def probe(node):
    return f"v(xcell.{node.lower()})"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def _pwl(levels, vdd):
    """PWL points of a list of (start, ramp, level) edges from a level at time 0."""
    first, edges = levels
    value = vdd if first else 0.0
    points = [(0.0, value)]
    for start, length, level in edges:
        target = vdd if level else 0.0
        points += [(start, value), (start + length, target)]
        value = target
    return "[ " + " ".join(f"{time:.6e} {level:g}" for time, level in points) + " ]"


def _sources(flop, start, vdd, load):
    clock, data, _ = start
    level = flop.level(data)
    return [f"V{flop.clock} {flop.clock} 0 pwl(0 {vdd * clock:g} 1 {vdd * clock:g})\n",
            f"V{flop.data} {flop.data} 0 pwl(0 {vdd * level:g} 1 {vdd * level:g})\n",
            *flop.side_sources(vdd),
            f"Cload {flop.output} 0 {load * 1e-12:.6e}\n"]


def _initial(flop, nodes, values):
    lines = [f".ic v({flop.output})={values[flop.output]:.6g}\n"]
    lines += [f".ic {probe(node)}={values[node]:.6g}\n" for node in nodes]
    return lines


def preparation_deck(context, flop, nodes, wait):
    corner, vdd = context.corner, context.corner.vdd
    length = ramp(PREPARE_SLEW) * 1e-9
    edges = {"clock": [], "data": []}
    records = []
    time = decks.START
    for pin, level, state in PREPARATION:
        edges[pin].append((time, length, level if pin == "clock" else flop.level(level)))
        time += length + wait
        if state is not None:
            records.append((state, time))
    lines = [decks.header(f"{flop.cell.name} preparation at {corner.name}", context.netlist, corner),
             decks.instance(flop.cell)]
    lines += _sources(flop, (0, 0, 0), vdd, flop.constraint_load)
    commands = [f"alter @V{flop.clock}[pwl] = {_pwl((0, edges['clock']), vdd)}",
                f"alter @V{flop.data}[pwl] = {_pwl((flop.level(0), edges['data']), vdd)}",
                f"tran {context.step:.3e} {time + context.step:.6e} 0 {context.step:.3e}"]
    names = []
    for state, end in records:
        key = state_key(state)
        for index, signal in enumerate([flop.output, *nodes]):
            vector = f"v({signal})" if signal == flop.output else probe(signal)
            for tag, at in (("", end), ("_before", end - PREPARE_LOOK)):
                name = f"{key}_n{index}{tag}"
                commands += [f"meas tran {name} find {vector} at={at:.6e}", f'echo "result {name} = $&{name}"']
                names.append(name)
        name = f"{key}_supply"
        commands += [f"meas tran {name} find i(Vvdd) at={end:.6e}", f'echo "result {name} = $&{name}"']
    return "".join(lines) + "\n" + decks.control(commands), names, records


def prepare(context, flop, run):
    """Every internal node in each stored state, reached by real edges and settled."""
    nodes = internal_nodes(context.netlist, flop.cell)
    vdd = context.corner.vdd
    wait = PREPARE_WAIT
    for _ in range(RETRIES + 1):
        deck, names, records = preparation_deck(context, flop, nodes, wait)
        measured = run([Group("prepare", deck, tuple(names))])["prepare"]
        states, moving = {}, []
        for state, _ in records:
            key = state_key(state)
            values = {}
            for index, signal in enumerate([flop.output, *nodes]):
                values[signal] = measured[f"{key}_n{index}"]
            if abs(values[flop.output] - measured[f"{key}_n0_before"]) > SETTLED * vdd:
                moving.append(f"{flop.output} in state {key}")
            expected = vdd if state[2] else 0.0
            if abs(values[flop.output] - expected) > 0.1 * vdd:
                raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: {flop.output} is "
                                        f"{values[flop.output]:.3f} V in state {key}, not {expected:g} V")
            states[state] = values
        if not moving:
            return nodes, states
        wait *= 2
    raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: the preparation run never settles "
                            f"({', '.join(moving[:3])})")


def windows(slew, extra, count):
    """Start and length of each window of the clock transient: a moving output waits out its load."""
    length = ramp(slew) * 1e-9
    found, begin = [], decks.START
    for number in range(count):
        span = length + (extra if number in (RISING_OUTPUT, FALLING_OUTPUT) else QUIET)
        found.append((begin, span))
        begin += span
    return found


def window_count(position, quiet=True):
    """The windows of the load at position in its transient: all for the first, if quiet, else the short ones."""
    return len(SEQUENCE) if position == 0 and quiet else SHORT


def clock_deck(context, flop, nodes, states, slew, points, quiet=True):
    """Both output edges of each (load, extra time, step) from one transient.

    With quiet, the first load also runs the edges that move no output.
    """
    corner, vdd = context.corner, context.corner.vdd
    middle = DELAY_THRESHOLD * vdd
    low, high = 0.2 * vdd, 0.8 * vdd
    start = (0, 1, 0)
    lines = [decks.header(f"{flop.cell.name} clock to {flop.output} at {corner.name}, slew {slew} ns",
                          context.netlist, corner), decks.instance(flop.cell)]
    lines += _sources(flop, start, vdd, 0.001)
    lines += _initial(flop, nodes, states[start])
    length = ramp(slew) * 1e-9
    clock, data = f"v({flop.clock})", f"v({flop.output})"
    commands = []
    for index, (load, extra, step) in enumerate(points):
        spans = windows(slew, extra, window_count(index, quiet))
        edges = {"clock": [], "data": []}
        for (begin, _), (pin, level, _) in zip(spans, SEQUENCE):
            edges[pin].append((begin, length, level if pin == "clock" else flop.level(level)))
        end = spans[-1][0] + spans[-1][1]
        commands += [f"alter @V{flop.clock}[pwl] = {_pwl((start[0], edges['clock']), vdd)}",
                     f"alter @V{flop.data}[pwl] = {_pwl((flop.level(start[1]), edges['data']), vdd)}",
                     f"alter Cload {load * 1e-12:.6e}",
                     f"tran {step:.3e} {end + step:.6e} 0 {step:.3e}",
                     f"meas tran delay_rise trig {clock} val={middle:.6g} rise=1 targ {data} val={middle:.6g} rise=1",
                     f"meas tran delay_fall trig {clock} val={middle:.6g} rise=2 targ {data} val={middle:.6g} fall=1",
                     f"meas tran slew_rise trig {data} val={low:.6g} rise=1 targ {data} val={high:.6g} rise=1",
                     f"meas tran slew_fall trig {data} val={high:.6g} fall=1 targ {data} val={low:.6g} fall=1"]
        for number, (begin, span) in enumerate(spans):
            commands += [f"meas tran supply_{number} integ i(Vvdd) from={begin:.6e} to={begin + span:.6e}",
                         f"meas tran clock_{number} integ i(V{flop.clock}) from={begin:.6e} to={begin + span:.6e}",
                         f"meas tran data_{number} integ i(V{flop.data}) from={begin:.6e} to={begin + span:.6e}",
                         f"meas tran settled_{number} find {data} at={begin + span:.6e}"]
        commands += [f'echo "result p{index}_{name} = $&{name}"' for name in point_names(len(spans))]
        commands.append("destroy all")
    return "".join(lines) + "\n" + decks.control(commands)


def point_names(count):
    names = ["delay_rise", "delay_fall", "slew_rise", "slew_fall"]
    for number in range(count):
        names += [f"supply_{number}", f"clock_{number}", f"data_{number}", f"settled_{number}"]
    return names


def clock_names(points, quiet=True):
    return [f"p{index}_{name}" for index in range(points) for name in point_names(window_count(index, quiet))]


def leakage_deck(context, flop, nodes, states):
    """Every stored state at once: one copy of the cell for each, held by .nodeset."""
    corner, vdd = context.corner, context.corner.vdd
    lines = [decks.header(f"{flop.cell.name} leakage at {corner.name}", context.netlist, corner)]
    commands = ["op"]
    names = []
    for number, (state, values) in enumerate(sorted(states.items())):
        clock, data, _ = state
        ports = {"VDD": f"vdd{number}", "VSS": "0", flop.clock: f"clock{number}", flop.data: f"data{number}",
                 flop.output: f"out{number}", **{pin: f"{pin}{number}" for pin, _ in flop.sides}}
        lines.append(f"Xcell{number} {' '.join(ports[port] for port in flop.cell.ports)} {flop.cell.name}\n")
        lines.append(f"Vvdd{number} vdd{number} 0 {vdd:g}\n")
        lines.append(f"Vclock{number} clock{number} 0 {vdd * clock:g}\n")
        lines.append(f"Vdata{number} data{number} 0 {vdd * flop.level(data):g}\n")
        lines += flop.side_sources(vdd, str(number))
        lines.append(f".nodeset v(out{number})={values[flop.output]:.6g}\n")
        lines += [f".nodeset v(xcell{number}.{node.lower()})={values[node]:.6g}\n" for node in nodes]
        commands += [f"let leakage_{number} = -i(Vvdd{number}) * {vdd:g}",
                     f"let output_{number} = v(out{number})",
                     f'echo "result leakage_{number} = $&leakage_{number}"',
                     f'echo "result output_{number} = $&output_{number}"']
        names += [f"leakage_{number}", f"output_{number}"]
    return "".join(lines) + "\n" + decks.control(commands), names


def search_deck(context, flop, nodes, states, start, title):
    corner, vdd = context.corner, context.corner.vdd
    lines = [decks.header(f"{flop.cell.name} {title} at {corner.name}", context.netlist, corner),
             decks.instance(flop.cell)]
    lines += _sources(flop, start, vdd, flop.constraint_load)
    lines += _initial(flop, nodes, states[start])
    return "".join(lines) + "\n" + ".end\n"


def _shape(points):
    return "[ " + " ".join(f"{time:.6e} {level:g}" for time, level in points) + " ]"


def _edge(level_before, level_after, middle_time, length, vdd):
    """Points of one straight edge whose middle lies at middle_time."""
    return [(middle_time - length / 2, vdd * level_before), (middle_time + length / 2, vdd * level_after)]


def _pulse(level, first, width, length, vdd):
    """Points of a clock pulse away from level, whose middle crossings lie at first and first + width."""
    away = 1 - level
    if width >= length:
        middle = [(first + length / 2, vdd * away), (first + width - length / 2, vdd * away)]
    else:
        peak = 0.5 + width / (2 * length)
        middle = [(first + width / 2, vdd * (level + (away - level) * peak))]
    return [(0.0, vdd * level), (first - length / 2, vdd * level), *middle, (first + width + length / 2, vdd * level)]


def margin_run(session, context, flop, clock_points, data_points, at, end, rising, step=None):
    """How far the output has passed the middle toward its new level at time at; negative if short of it.

    The run takes the given maximum step, else the characteriser's own.
    """
    vdd, step = context.corner.vdd, step or context.step
    measured = session.command([
        f"alter @V{flop.clock}[pwl] = {_shape(clock_points)}",
        f"alter @V{flop.data}[pwl] = {_shape(data_points)}",
        f"tran {step:.3e} {end + step:.6e} 0 {step:.3e}",
        f"meas tran level find v({flop.output}) at={at:.6e}",
        'echo "result level = $&level"',
        "destroy all",
    ], ("level",))
    middle = DELAY_THRESHOLD * vdd
    return measured["level"] - middle if rising else middle - measured["level"]


# ----------------------------------------------------------------------
# Clock to output
# ----------------------------------------------------------------------

def whole(cell):
    """Every slew index with every load of the cell."""
    return {index: list(loads(cell.drive)) for index in range(len(SLEWS))}


def clock_grid(context, flop, nodes, states, run):
    """Every slew and load of the clock-to-output transient, each settled."""
    return clock_grids(context, [(flop, nodes, states, whole(flop.cell))], run)[flop]


def clock_grids(context, paths_run, run, quiet=True):
    """The clock-to-output transient of each (path, nodes, states, loads by slew index), each settled.

    A point whose output edge is shorter than EDGE_STEPS maximum steps runs
    again at a tenth of it. Without quiet, no load runs the edges that move
    no output.
    """
    vdd = context.corner.vdd
    rows = {flop: {} for flop, *_ in paths_run}
    prepared = {flop: (nodes, states) for flop, nodes, states, _ in paths_run}
    offset = {}
    pending = {(flop, index): [(load, extra_time(load), context.step) for load in chosen_loads]
               for flop, _, _, by_slew in paths_run for index, chosen_loads in by_slew.items() if chosen_loads}
    for attempt in range(RETRIES + 1):
        tag = f"_retry{attempt}" if attempt else ""
        groups = {(flop, index): Group(f"clock_{flop.key}_slew{index}{tag}",
                                       clock_deck(context, flop, *prepared[flop], SLEWS[index], chosen, quiet),
                                       tuple(clock_names(len(chosen), quiet)))
                  for (flop, index), chosen in pending.items()}
        results = run(list(groups.values()))
        again = {}
        for (flop, index), group in groups.items():
            for position, (load, extra, step) in enumerate(pending[(flop, index)]):
                measured = {name[len(f"p{position}_"):]: value for name, value in results[group.key].items()
                            if name.startswith(f"p{position}_")}
                spans = windows(SLEWS[index], extra, window_count(position, quiet))
                now = {number: measured[f"settled_{number}"] - vdd * SEQUENCE[number][2]
                       for number in range(len(spans))}
                late = [number for number in now if abs(now[number]) > SETTLED * vdd]
                finer = point_step(context, step, (measured["slew_rise"], measured["slew_fall"]))
                if late:
                    refuse_static(offset.get((flop, index, load), {}), now, late,
                                  f"{flop.cell.name} at {context.corner.name}: {flop.output}",
                                  lambda number: f"in window {number + 1} at slew {SLEWS[index]} ns, load {load} pF")
                    offset[(flop, index, load)] = now
                    again.setdefault((flop, index), []).append((load, 2 * extra, finer))
                elif finer < step:
                    again.setdefault((flop, index), []).append((load, extra, finer))
                else:
                    rows[flop][(index, load)] = {**measured, "step": step,
                                                 **{f"window_{number}": span for number, (_, span) in enumerate(spans)}}
        if not again:
            return rows
        pending = again
    failed = "; ".join(f"{flop.key} path at slew {SLEWS[index]} ns, load {load} pF"
                       for (flop, index), chosen in pending.items() for load, *_ in chosen)
    raise CharacteriseError(f"{context.cell.name} at {context.corner.name}: the output never settles for {failed}")


# ----------------------------------------------------------------------
# Setup, hold and pulse width
# ----------------------------------------------------------------------

def references(flop, rows):
    """Clock-to-output of each constraint clock slew at the constraint load, rising and falling."""
    found = {}
    for slew in CONSTRAINT_SLEWS:
        measured = rows[(SLEWS.index(slew), flop.constraint_load)]
        found[slew] = {"rise": measured["delay_rise"], "fall": measured["delay_fall"]}
    return found


def reference_steps(flop, rows):
    """The maximum step of each constraint clock slew: that of its clock-to-output point, whose edge it judges."""
    return {slew: rows[(SLEWS.index(slew), flop.constraint_load)]["step"] for slew in CONSTRAINT_SLEWS}


def reference(context, flop, nodes, states, slew, folder):
    """Clock-to-output at one clock slew and the constraint load, from a run of its own."""
    load = flop.constraint_load
    deck = clock_deck(context, flop, nodes, states, slew, [(load, extra_time(load), context.step)])
    measured = ngspice.run(deck, folder, clock_names(1))
    return {"rise": measured["p0_delay_rise"], "fall": measured["p0_delay_fall"]}


def constraint_point(context, flop, kind, table, data_slew, clock_slew, reference, x):
    """The clock and data points of one run, the criterion time and the end of its window."""
    vdd = context.corner.vdd
    clock_length, data_length = ramp(clock_slew) * 1e-9, ramp(data_slew) * 1e-9
    offset = -x if kind == "setup" else x
    clock_time = decks.START + max(clock_length / 2, data_length / 2 - offset)
    data_time = clock_time + offset
    before, after = flop.level(table["start"][1]), flop.level(table["data"])
    clock_points = [(0.0, 0.0), *_edge(0, 1, clock_time, clock_length, vdd)]
    data_points = [(0.0, vdd * before), *_edge(before, after, data_time, data_length, vdd)]
    return clock_points, data_points, clock_time + CRITERION * reference, clock_time + WINDOW * reference


def constraint_measure(session, context, flop, kind, edge, data_slew, clock_slew, reference, step=None):
    """The margin of a setup or hold time x at one pair of slews, run on session."""
    table = TABLES[(kind, edge)]

    def measure(x):
        clock_points, data_points, at, end = constraint_point(
            context, flop, kind, table, data_slew, clock_slew, reference, x)
        return margin_run(session, context, flop, clock_points, data_points, at, end, table["output"] == "rise",
                          step)
    return measure


def coarse_span(data_slew, clock_slew, reference):
    """Half the coarse bracket: both ramps and three times clock-to-Q."""
    return (ramp(clock_slew) + ramp(data_slew)) * 1e-9 + 3 * reference


def constraint_work(context, flop, kind, edge, refs, lead=None, steps=None):
    """The work of one constraint table: every search of its grid on one session.

    A table with a lead, the same table of a like path already searched,
    starts each search from the lead's answer there, moved by the
    difference of the two at the first grid point. With steps, each clock
    slew runs at its own maximum step.
    """
    table = TABLES[(kind, edge)]
    sign = -1 if kind == "setup" else 1

    def work(session):
        answers, runs = {}, {}
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            reference = refs[clock_slew][table["output"]]
            for i, data_slew in enumerate(CONSTRAINT_SLEWS):
                measure = constraint_measure(session, context, flop, kind, edge, data_slew, clock_slew, reference,
                                             steps[clock_slew] if steps else None)
                span = coarse_span(data_slew, clock_slew, reference)
                try:
                    if lead is not None:
                        moved = answers[(0, 0)] - lead[0][0] * 1e-9 if answers else 0.0
                        found = search.warm(measure, lead[i][j] * 1e-9 + moved, -span, span)
                    elif i == 0 and j == 0:
                        found = search.coarse(measure, -span, span)
                    else:
                        found = search.warm(measure, guess(answers, i, j, refs, table, sign), -span, span)
                except search.SearchError as error:
                    raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: {kind} {edge} at data "
                                            f"slew {data_slew} ns, clock slew {clock_slew} ns: {error}") from None
                answers[(i, j)] = found.answer
                runs[(i, j)] = found.runs
        return {"values": [[answers[(i, j)] * 1e9 for j in range(len(CONSTRAINT_SLEWS))]
                           for i in range(len(CONSTRAINT_SLEWS))],
                "runs": [[runs[(i, j)] for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))]}
    return work


def guess(answers, i, j, refs, table, sign):
    """The start of a later search: the parallelogram of three neighbours, or one neighbour shifted."""
    if i > 0 and j > 0:
        return answers[(i - 1, j)] + answers[(i, j - 1)] - answers[(i - 1, j - 1)]
    if i > 0:
        return answers[(i - 1, j)]
    output = table["output"]
    change = refs[CONSTRAINT_SLEWS[j]][output] - refs[CONSTRAINT_SLEWS[j - 1]][output]
    return answers[(i, j - 1)] + sign * change


def pulse_point(context, level, clock_slew, reference, width):
    vdd = context.corner.vdd
    length = ramp(clock_slew) * 1e-9
    first = decks.START + length / 2
    clock_points = _pulse(1 if level == "low" else 0, first, width, length, vdd)
    edge = first if level == "high" else first + width
    return clock_points, edge + CRITERION * reference, edge + WINDOW * reference


def pulse_work(context, flop, level, stored, refs, steps=None):
    start = PULSES[(level, stored)]["start"]
    output = "rise" if stored else "fall"

    def work(session):
        answers, runs = [], []
        data_points = [(0.0, context.corner.vdd * flop.level(start[1]))]
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            reference = refs[clock_slew][output]

            def measure(width, clock_slew=clock_slew, reference=reference):
                clock_points, at, end = pulse_point(context, level, clock_slew, reference, width)
                return margin_run(session, context, flop, clock_points, data_points, at, end, bool(stored),
                                  steps[clock_slew] if steps else None)

            longest = ramp(clock_slew) * 1e-9 + 3 * reference
            try:
                if j == 0:
                    found = search.coarse(measure, search.TOLERANCE, longest)
                else:
                    found = search.warm(measure, answers[-1], search.TOLERANCE, longest)
            except search.SearchError as error:
                raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: {level} pulse storing "
                                        f"{stored} at clock slew {clock_slew} ns: {error}") from None
            answers.append(found.answer)
            runs.append(found.runs)
        return {"values": [answer * 1e9 for answer in answers], "runs": runs}
    return work


def pulse_widths(answers):
    """Each clock level's width at every clock slew: the longer of its two stored values."""
    return {level: [max(pair) for pair in zip(answers[f"pulse_{level}_1"]["values"],
                                              answers[f"pulse_{level}_0"]["values"])]
            for level in ("high", "low")}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def _phase(runner):
    return (runner.processes, runner.transients, runner.cpu_seconds, runner.wall_seconds)


def _spent(runner, before):
    after = _phase(runner)
    return {"processes": after[0] - before[0], "transients": after[1] - before[1],
            "cpu_seconds": round(after[2] - before[2], 3), "wall_seconds": round(after[3] - before[3], 3)}


def leakage_when(flop, state):
    clock, data, output = state
    return condition({flop.clock: bool(clock), **flop.pins(data), flop.output: bool(output)})


def stored_leakage(context, every, prepared, runner):
    """Leakage power in pW of every stored state of every path, each state once."""
    vdd = context.corner.vdd
    built = {flop: leakage_deck(context, flop, *prepared[flop]) for flop in every}
    leaked = runner([Group(f"leakage_{flop.key}", deck, tuple(names)) for flop, (deck, names) in built.items()])
    found = {}
    for flop in every:
        measured = leaked[f"leakage_{flop.key}"]
        for number, state in enumerate(sorted(prepared[flop][1])):
            if abs(measured[f"output_{number}"] - vdd * state[2]) > 0.1 * vdd:
                raise CharacteriseError(f"{context.cell.name} at {context.corner.name}: the leakage run lost "
                                        f"state {state_key(state)} of the {flop.key} path")
            found.setdefault(leakage_when(flop, state), measured[f"leakage_{number}"] * 1e12)
    return [{"when": when, "power": power} for when, power in found.items()]


def worst(parts, levels, where):
    """The larger constraint at each grid point over the tables of each stored level, all of which must be there."""
    missing = sorted(level for level in levels if level not in parts)
    if missing:
        raise CharacteriseError(f"{where}: no search storing {', '.join(map(str, missing))}")
    tables = [parts[level] for level in sorted(levels)]
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


def leaders(every):
    """The path that each later path follows: the first of its own pin, or else the first of a pin of one path."""
    counts = {}
    for flop in every:
        counts[flop.data] = counts.get(flop.data, 0) + 1
    found = {}
    for index, flop in enumerate(every):
        earlier = every[:index]
        same = [other for other in earlier if other.data == flop.data]
        like = [other for other in earlier if counts[other.data] == 1 == counts[flop.data]]
        if same or like:
            found[flop] = (same or like)[0]
    return found


def constraint_entries(every, answers):
    """Setup and hold of each data pin; a pin with two paths takes the worse of storing either level."""
    by_pin = {}
    for flop in every:
        by_pin.setdefault(flop.data, []).append(flop)
    entries = []
    for pin, chosen in by_pin.items():
        clock = chosen[0].clock
        for kind in ("setup", "hold"):
            entry = {"pin": pin, "related_pin": clock, "type": f"{kind}_rising",
                     "when": chosen[0].when if len(chosen) == 1 else ""}
            stores = {}
            for edge in ("rise", "fall"):
                parts = {}
                for flop in chosen:
                    table = edge if not flop.invert else {"rise": "fall", "fall": "rise"}[edge]
                    key = f"{flop.key}_{kind}_{table}"
                    if key in answers:
                        parts[int(table == "rise")] = answers[key]["values"]
                levels = {int((edge == "rise") != flop.invert) for flop in chosen}
                entry[f"{edge}_constraint"] = worst(parts, levels, f"{pin} {kind} on its {edge}")
                stores[edge] = {str(level): table for level, table in sorted(parts.items())}
            if len(chosen) > 1:
                entry["stores"] = stores
            entries.append(entry)
    return entries


def characterise(context, runner):
    """A flip-flop's figures at one corner in Liberty units, and the cost of each phase."""
    cell, vdd = context.cell, context.corner.vdd
    every = paths(cell)
    main = every[0]
    cost = {}

    # stored states by real edges
    before = _phase(runner)
    prepared = {flop: prepare(context, flop, runner) for flop in every}
    cost["prepare"] = _spent(runner, before)

    # leakage
    before = _phase(runner)
    figures = {"arcs": [], "constraints": [], "pulse": {}, "pins": {}, "pin_power": {},
               "leakage": stored_leakage(context, every, prepared, runner)}
    cost["leakage"] = _spent(runner, before)
    standing = sum(entry["power"] for entry in figures["leakage"]) / len(figures["leakage"]) * 1e-12

    # Clock to output: the whole grid on the first path. Another path runs
    # the first load at every slew where it gives its pin's power, and the
    # constraint load at the constraint slews, for its references and for
    # the comparison of the paths. A path slower there on one output edge
    # gives that edge's tables, from a grid of its own.
    before = _phase(runner)
    own = {}
    for flop in every:
        own.setdefault(flop.data, flop)
    first_load, probe_load = loads(cell.drive)[0], main.constraint_load
    probe_index = SLEWS.index(CONSTRAINT_SLEWS[len(CONSTRAINT_SLEWS) // 2])

    def reduced(flop):
        by_slew = {index: [first_load] if own[flop.data] is flop else [] for index in range(len(SLEWS))}
        for slew in CONSTRAINT_SLEWS:
            by_slew[SLEWS.index(slew)].append(probe_load)
        return by_slew

    grids = clock_grids(context, [(flop, *prepared[flop], whole(cell) if flop is main else reduced(flop))
                                  for flop in every], runner)
    chosen = {edge: slowest({flop: grids[flop][(probe_index, probe_load)][f"delay_{edge}"] for flop in every})
              for edge in ("rise", "fall")}
    more = [flop for flop in dict.fromkeys(chosen.values()) if flop is not main]
    if more:
        grids.update(clock_grids(context, [(flop, *prepared[flop], whole(cell)) for flop in more], runner))
    cost["clock"] = _spent(runner, before)

    def energy(measured, number, load=0.0):
        internal = -vdd * measured[f"supply_{number}"] - standing * measured[f"window_{number}"]
        return (internal - load * 1e-12 * vdd * vdd) * 1e12

    def grid(flop, convert):
        rows = grids[flop]
        return [[convert(rows[(i, load)], load) for load in loads(cell.drive)] for i in range(len(SLEWS))]

    # The output's energy is that of its clock edge less the same edge that
    # moves no output, which the clock pin carries.
    def quiet(flop):
        rows = grids[flop]
        return {id(rows[(i, load)]): energy(rows[(i, first_load)], QUIET_RISE)
                for i in range(len(SLEWS)) for load in loads(cell.drive)}

    rising, falling = chosen["rise"], chosen["fall"]
    quiet_rise, quiet_fall = quiet(rising), quiet(falling)
    figures["arcs"].append({
        "output": main.output, "pin": main.clock, "sense": "non_unate", "type": "rising_edge", "when": "",
        "paths": {"rise": rising.key, "fall": falling.key},
        "cell_rise": grid(rising, lambda m, _: m["delay_rise"] * 1e9),
        "rise_transition": grid(rising, lambda m, _: m["slew_rise"] * 1e9),
        "cell_fall": grid(falling, lambda m, _: m["delay_fall"] * 1e9),
        "fall_transition": grid(falling, lambda m, _: m["slew_fall"] * 1e9),
        "rise_power": grid(rising, lambda m, load: energy(m, RISING_OUTPUT, load) - quiet_rise[id(m)]),
        "fall_power": grid(falling, lambda m, _: energy(m, FALLING_OUTPUT) - quiet_fall[id(m)]),
        "rise_step_ps": grid(rising, lambda m, _: m["step"] * 1e12),
        "fall_step_ps": grid(falling, lambda m, _: m["step"] * 1e12),
    })

    # Each data pin's power and capacitance come from its first path, the
    # clock's from the first path of all.
    windows = {main.clock: (main, "clock", {"rise": (0, 3, 5), "fall": (1, 4, 6)})}
    main_rows = grids[main]
    figures["pin_power"][main.clock] = {
        "rise_power": [energy(main_rows[(i, first_load)], QUIET_RISE) for i in range(len(SLEWS))],
        "fall_power": [energy(main_rows[(i, first_load)], QUIET_FALL) for i in range(len(SLEWS))]}
    for pin, flop in own.items():
        rise, fall = (DATA_FALL, DATA_RISE) if flop.invert else (DATA_RISE, DATA_FALL)
        rows = grids[flop]
        figures["pin_power"][pin] = {
            "rise_power": [energy(rows[(i, first_load)], rise) for i in range(len(SLEWS))],
            "fall_power": [energy(rows[(i, first_load)], fall) for i in range(len(SLEWS))]}
        windows[pin] = (flop, "data", {"rise": (rise,), "fall": (fall,)})

    # pin capacitance, charge over swing at every grid point
    for pin, (flop, quantity, edges) in windows.items():
        figures["pins"][pin] = {}
        for edge, numbers in edges.items():
            values = []
            for measured in grids[flop].values():
                for number in (number for number in numbers if f"{quantity}_{number}" in measured):
                    charge = measured[f"{quantity}_{number}"]
                    values.append((-charge if edge == "rise" else charge) / vdd * 1e12)
            if min(values) <= 0:
                raise CharacteriseError(f"{cell.name}: pin {pin} draws no charge on its {edge}")
            figures["pins"][pin][f"{edge}_capacitance"] = sum(values) / len(values)
            figures["pins"][pin][f"{edge}_capacitance_range"] = [min(values), max(values)]

    # Setup and hold of every path, pulse width of the first. A path that
    # follows a like one searches after it, from its answers.
    refs = {flop: references(flop, grids[flop]) for flop in every}
    steps = {flop: reference_steps(flop, grids[flop]) for flop in every}
    leads = leaders(every)

    # A path that stores its pin's complement follows the table of its
    # lead that moves the pin the same way.
    def lead(flop, kind, edge, answers):
        if flop not in leads:
            return None
        other = leads[flop]
        moved = edge if other.invert == flop.invert else {"rise": "fall", "fall": "rise"}[edge]
        return answers[f"{other.key}_{kind}_{moved}"]["values"]

    def table_jobs(chosen, answers):
        return [Job(f"{flop.key}_{kind}_{edge}",
                    search_deck(context, flop, *prepared[flop], TABLES[(kind, edge)]["start"], f"{kind} {edge}"),
                    constraint_work(context, flop, kind, edge, refs[flop], lead(flop, kind, edge, answers),
                                    steps[flop]))
                for flop in chosen for kind, edge in TABLES]

    jobs = table_jobs([flop for flop in every if flop not in leads], {})
    jobs += [Job(f"pulse_{level}_{stored}",
                 search_deck(context, main, *prepared[main], PULSES[(level, stored)]["start"],
                             f"{level} pulse storing {stored}"),
                 pulse_work(context, main, level, stored, refs[main], steps[main])) for level, stored in PULSES]
    before = _phase(runner)
    answers = runner.sessions(jobs)
    following = [flop for flop in every if flop in leads]
    if following:
        answers.update(runner.sessions(table_jobs(following, answers)))
    cost["constraints"] = _spent(runner, before)
    figures["constraints"] = constraint_entries(every, answers)
    figures["pulse"] = pulse_widths(answers)
    figures["references"] = {flop.key: {str(slew): {edge: value * 1e9 for edge, value in refs[flop][slew].items()}
                                        for slew in CONSTRAINT_SLEWS} for flop in every}
    figures["reference_steps_ps"] = {flop.key: {str(slew): step * 1e12 for slew, step in steps[flop].items()}
                                     for flop in every}
    figures["paths"] = [{"pin": flop.data, "sides": dict(flop.sides), "inverted": flop.invert, "when": flop.when}
                        for flop in every]
    figures["searches"] = {key: answer["runs"] for key, answer in answers.items()}
    figures["cost"] = cost
    return figures
