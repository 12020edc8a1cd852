# ----------------------------------------------------------------------
# combinational.py  Delay, slew, power and leakage of combinational cells
# ----------------------------------------------------------------------

from dataclasses import dataclass, replace

from idsel.characterise import decks
from idsel.characterise.function import Function, condition, sensitising, states
from idsel.characterise.grid import LOADS, SLEWS, loads

# An output counts as settled within this share of VDD of its rail.
SETTLED = 1e-4

# The window after an input ramp grows with the load: 0.5 ns and twelve time
# constants of a 4 kOhm driver. A point whose output has not settled when
# its window ends is run again with that extra time doubled.
SETTLE_BASE       = 0.5e-9
SETTLE_RESISTANCE = 4e3
SETTLE_CONSTANTS  = 12
RETRIES           = 4

# A point run again whose offset from the rail shrank by less than this
# share stands at a static offset, such as a leak would hold, and fails at
# once instead of waiting out the remaining retries.
STATIC_SHRINK = 0.1

# A point runs at the characteriser's maximum step, and again at a tenth of
# its shorter 20 % to 80 % output edge where that step is coarser. The
# crossings of an edge only a few steps long fall between time points too
# far apart, and the edge comes out long.
EDGE_STEPS = 10

# Side states are compared at the middle of the grid.
PROBE = (len(SLEWS) // 2, len(LOADS) // 2)

QUANTITIES = ("delay", "slew", "supply", "input", "settled")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Group:
    """The runs of one ngspice process: a deck and the figures it must print."""
    key:      str
    deck:     str
    expected: tuple


@dataclass(frozen=True)
class Arc:
    """One output, input and sense; each side state is a tuple of (pin, level) pairs."""
    output: str
    pin:    str
    sense:  str
    sides:  tuple

    @property
    def when(self):
        """The condition of an arc that one sense of a non-unate pin takes alone."""
        return condition(dict(self.sides[0])) if len(self.sides) == 1 and self.sides[0] else ""

    @property
    def edges(self):
        """The output edge of each window of the arc's transient, the pin rising in window 1."""
        return {1: "fall", 2: "rise"} if self.sense == "negative_unate" else {1: "rise", 2: "fall"}


@dataclass(frozen=True)
class Context:
    cell:    object
    corner:  object
    netlist: object
    step:    float


def inputs(cell):
    return [pin.name for pin in cell.signal_pins if pin.direction == "input"]


def arcs(cell):
    """Every delay arc of the cell: one for each output, input and sense."""
    found = []
    names = inputs(cell)
    for output in (pin for pin in cell.signal_pins if pin.direction == "output"):
        function = Function(output.function)
        unknown = [name for name in function.pins if name not in names]
        if unknown:
            raise CharacteriseError(f"{cell.name}: the function of {output.name} reads "
                                    f"{', '.join(unknown)}, which is no input pin")
        for pin in names:
            sides = [(tuple(side.items()), sense) for side, sense in sensitising(function, pin, names)]
            senses = sorted({sense for _, sense in sides})
            for sense in senses:
                chosen = tuple(side for side, each in sides if each == sense)
                if len(senses) == 1:
                    found.append(Arc(output.name, pin, sense, chosen))
                else:
                    found += [Arc(output.name, pin, sense, (side,)) for side in chosen]
    return found


def slowest(delays):
    """The key of the greatest delay; of equal delays, the first given."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    best = None
    for key, delay in delays.items():
        if best is None or delay > delays[best]:
            best = key
    return best


def extra_time(load):
    return SETTLE_BASE + SETTLE_CONSTANTS * SETTLE_RESISTANCE * load * 1e-12


def points(cell, slew_index, step):
    return [decks.Point(SLEWS[slew_index], load, extra_time(load), step) for load in loads(cell.drive)]


def edge_step(edge, step):
    """The maximum step that resolves an output edge of this length: a tenth of it, never above step."""
    return min(step, edge / EDGE_STEPS)


def point_step(context, step, edges):
    """The step that a point run at step takes next: a tenth of its shorter edge once, from the characteriser's own."""
    return edge_step(min(edges), step) if step == context.step else step


def side_key(side):
    return "_".join(f"{name}{int(level)}" for name, level in side) or "none"


def unsettled(measured, arc, vdd):
    """The windows whose output is not at its rail when the window ends."""
    rails = {window: (vdd if edge == "rise" else 0.0) for window, edge in arc.edges.items()}
    return [window for window in (1, 2) if abs(measured[f"settled_{window}"] - rails[window]) > SETTLED * vdd]


def static(before, after):
    """True where a point run again came less than STATIC_SHRINK of its offset nearer its rail."""
    return abs(after) > (1 - STATIC_SHRINK) * abs(before)


def refuse_static(before, now, late, output, where):
    """Stop on the first late window whose offset from its rail a retry left standing."""
    for window in late:
        if window in before and static(before[window], now[window]):
            raise CharacteriseError(f"{output} stays {abs(now[window]) * 1e3:.1f} mV from its rail after twice "
                                    f"the time, {where(window)}")


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

def arc_group(context, arc, side, slew_index, chosen_points, tag=""):
    cell, corner = context.cell, context.corner
    key = f"{arc.output}_{arc.pin}_{side_key(side)}_slew{slew_index}{tag}"
    deck = decks.arc_deck(f"{cell.name} {arc.pin} to {arc.output} at {corner.name}, {key}",
                          context.netlist, corner, cell, arc.pin, arc.output, dict(side), arc.sense,
                          chosen_points)
    return Group(key, deck, tuple(decks.arc_names(len(chosen_points))))


def leakage_group(context):
    cell, corner = context.cell, context.corner
    every = list(states(inputs(cell)))
    deck = decks.leakage_deck(f"{cell.name} leakage at {corner.name}", context.netlist, corner, cell, every)
    return Group("leakage", deck, tuple(decks.leakage_names(len(every)))), every


def measured_point(results, index):
    return {f"{quantity}_{window}": results[f"p{index}_{quantity}_{window}"]
            for quantity in QUANTITIES for window in (1, 2)}


def run_grids(context, jobs, run, extra_groups=(), loads_per_slew=None):
    """Every grid point of each (arc, side) job, settled, and the results of the extra groups.

    A point whose output edge is shorter than EDGE_STEPS maximum steps runs
    again at a tenth of it. With loads_per_slew, each slew runs only that
    many of the smallest loads.
    """
    rows = {job: {} for job in jobs}
    pending = {(job, index): points(context.cell, index, context.step)[:loads_per_slew] for job in jobs
               for index in range(len(SLEWS))}
    extra = {}
    offset = {}
    vdd = context.corner.vdd
    for attempt in range(RETRIES + 1):
        tag = f"_retry{attempt}" if attempt else ""
        groups = {key: arc_group(context, key[0][0], key[0][1], key[1], chosen, tag)
                  for key, chosen in pending.items()}
        results = run(list(groups.values()) + (list(extra_groups) if attempt == 0 else []))
        if attempt == 0:
            extra = {group.key: results[group.key] for group in extra_groups}
        again = {}
        for key, group in groups.items():
            (arc, side), index = key
            rails = {window: (vdd if edge == "rise" else 0.0) for window, edge in arc.edges.items()}
            for position, point in enumerate(pending[key]):
                measured = measured_point(results[group.key], position)
                late = unsettled(measured, arc, vdd)
                step = point_step(context, point.step, (measured["slew_1"], measured["slew_2"]))
                if late:
                    now = {window: measured[f"settled_{window}"] - rails[window] for window in late}
                    refuse_static(offset.get((key, point.load), {}), now, late,
                                  f"{context.cell.name} at {context.corner.name}: {arc.output}",
                                  lambda _: f"for {arc.pin} to {arc.output} at slew {SLEWS[index]} ns, "
                                            f"load {point.load} pF")
                    offset[(key, point.load)] = now
                    again.setdefault(key, []).append(replace(point, extra=2 * point.extra, step=step))
                elif step < point.step:
                    again.setdefault(key, []).append(replace(point, step=step))
                else:
                    rows[(arc, side)][(index, point.load)] = {**measured, "window": point.window,
                                                              "step": point.step}
        if not again:
            return rows, extra
        pending = again
    failed = "; ".join(f"{arc.pin} to {arc.output} at slew {SLEWS[index]} ns, load {point.load} pF"
                       for ((arc, _), index), chosen in pending.items() for point in chosen)
    raise CharacteriseError(f"{context.cell.name} at {context.corner.name}: the output never settles "
                            f"for {failed}")


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

def choose_sides(context, arc_list, run):
    """For each arc the side state of its slowest rising and of its slowest falling output."""
    chosen = {arc: {"rise": arc.sides[0], "fall": arc.sides[0]} for arc in arc_list if len(arc.sides) == 1}
    slew_index, load_index = PROBE
    load = loads(context.cell.drive)[load_index]
    probe = decks.Point(SLEWS[slew_index], load, extra_time(load), context.step)
    probes = {(arc, side): arc_group(context, arc, side, slew_index, [probe], "_probe")
              for arc in arc_list if arc not in chosen for side in arc.sides}
    if not probes:
        return chosen
    results = run(list(probes.values()))
    for arc in (arc for arc in arc_list if arc not in chosen):
        delays = {"rise": {}, "fall": {}}
        for side in arc.sides:
            measured = measured_point(results[probes[(arc, side)].key], 0)
            if unsettled(measured, arc, context.corner.vdd):
                raise CharacteriseError(f"{context.cell.name} {arc.pin} to {arc.output}: the output does "
                                        f"not settle at the probe point")
            for window, edge in arc.edges.items():
                delays[edge][side] = measured[f"delay_{window}"]
        chosen[arc] = {edge: slowest(delays[edge]) for edge in ("rise", "fall")}
    return chosen


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def table(rows, convert, cell):
    """A slew by load table; a grid point that is missing is an error."""
    values = []
    for slew_index, slew in enumerate(SLEWS):
        row = []
        for load in loads(cell.drive):
            if (slew_index, load) not in rows:
                raise CharacteriseError(f"{cell.name}: no grid point at slew {slew} ns, load {load} pF")
            row.append(convert(rows[(slew_index, load)], load))
        values.append(row)
    return values


def characterise(context, run):
    """The cell's figures at one corner in Liberty units: ns, pF, pJ and pW."""
    cell, vdd = context.cell, context.corner.vdd
    arc_list = arcs(cell)
    chosen = choose_sides(context, arc_list, run)
    jobs = list(dict.fromkeys((arc, side) for arc in arc_list for side in chosen[arc].values()))
    leakage, every = leakage_group(context)
    rows, extra = run_grids(context, jobs, run, [leakage])

    # leakage in every input state
    leakage_power = {}
    figures = {"arcs": [], "pins": {}, "leakage": []}
    for index, state in enumerate(every):
        power = extra["leakage"][f"leakage_{index}"]
        leakage_power[tuple(state.items())] = power
        figures["leakage"].append({"when": condition(state), "power": power * 1e12})

    # delay, slew and internal energy of each output edge
    for arc in arc_list:
        entry = {"output": arc.output, "pin": arc.pin, "sense": arc.sense, "when": arc.when}
        for window, edge in sorted(arc.edges.items(), key=lambda item: item[1], reverse=True):
            side = chosen[arc][edge]
            end = tuple({**dict(side), arc.pin: window == 1}.items())
            order = tuple(sorted(end, key=lambda pair: inputs(cell).index(pair[0])))
            standing = leakage_power[order]

            def energy(measured, load, window=window, edge=edge, standing=standing):
                internal = -vdd * measured[f"supply_{window}"] - standing * measured["window"]
                if edge == "rise":
                    internal -= load * 1e-12 * vdd * vdd
                return internal * 1e12

            entry[f"cell_{edge}"] = table(rows[(arc, side)], lambda m, _, w=window: m[f"delay_{w}"] * 1e9, cell)
            entry[f"{edge}_transition"] = table(rows[(arc, side)], lambda m, _, w=window: m[f"slew_{w}"] * 1e9,
                                                cell)
            entry[f"{edge}_power"] = table(rows[(arc, side)], energy, cell)
            entry[f"{edge}_step_ps"] = table(rows[(arc, side)], lambda m, _: m["step"] * 1e12, cell)
        figures["arcs"].append(entry)

    # pin capacitance, charge over swing at every grid point
    charges = {}
    for arc, side in jobs:
        for measured in rows[(arc, side)].values():
            for window, edge in ((1, "rise"), (2, "fall")):
                charge = measured[f"input_{window}"]
                capacitance = (-charge if edge == "rise" else charge) / vdd * 1e12
                charges.setdefault(arc.pin, {}).setdefault(edge, []).append(capacitance)
    for pin in inputs(cell):
        if pin not in charges:
            raise CharacteriseError(f"{cell.name}: input {pin} moves no output")
        figures["pins"][pin] = {}
        for edge in ("rise", "fall"):
            values = charges[pin][edge]
            if min(values) <= 0:
                raise CharacteriseError(f"{cell.name}: pin {pin} draws no charge on its {edge}")
            figures["pins"][pin][f"{edge}_capacitance"] = sum(values) / len(values)
            figures["pins"][pin][f"{edge}_capacitance_range"] = [min(values), max(values)]
    return figures
