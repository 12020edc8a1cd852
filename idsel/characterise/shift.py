# ----------------------------------------------------------------------
# shift.py  Clock-to-Q less hold of a flip-flop driving its own kind
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from idsel.characterise import corners, decks, search, sequential
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.corners import Corner, CornerError
from idsel.characterise.grid import CONSTRAINT_SLEWS, DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, ramp
from idsel.characterise.ngspice import Session, SimulationError, run
from idsel.files import spec_row
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, subcircuit_with_ports

CONFIGURATION = Path("signoff") / "idsel.toml"
ROW           = "shift"
FIGURE        = "shift.shift_ps"
CELL          = "idsel_dff_1"
EXTRACTED     = Path("build") / "extracted"
RUNS          = Path("build") / "run" / "shift"
STEP          = 10e-12

# The pair runs this many reference clock-to-Q past its clock edge, long
# enough for a race through the second flip-flop to show.
PAIR_WINDOW = 3.0

# Pair A launches a rising output into a second flip-flop that holds 0,
# pair B a falling one into a flip-flop that holds 1. Each start state is
# (clock, data, output) as the preparation run leaves it.
PAIRS = {
    "rise": {"launch": (0, 1, 0), "capture": (0, 0, 0)},
    "fall": {"launch": (0, 0, 1), "capture": (0, 1, 1)},
}


class ShiftError(ValueError):
    pass


# ----------------------------------------------------------------------
# Limit and verdict
# ----------------------------------------------------------------------

def limit(path=CONFIGURATION):
    """The least shift in ps that the configuration's shift row allows."""
    path = Path(path)
    row = spec_row(path, ROW, FIGURE, ShiftError)
    value = row.get("min")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ShiftError(f"{path}: [[spec]] {ROW} min = {value!r} is not a number")
    return float(value)


def least(figures):
    """The corner, slew and value of the smallest shift; of equal values, the first given."""
    found = None
    for corner, by_slew in figures.items():
        for slew, value in by_slew.items():
            if found is None or value < found[2]:
                found = (corner, slew, value)
    if found is None:
        raise ShiftError("no shift figure to judge")
    return found


def judge(value, minimum):
    return value >= minimum


def least_edge(entry):
    """The shift at one clock slew: clock-to-Q less hold of the output edge that leaves less."""
    return min(entry[edge]["clock_to_q_ps"] - entry[edge]["hold_ps"] for edge in ("rise", "fall"))


# ----------------------------------------------------------------------
# Pair transient
# ----------------------------------------------------------------------

def pair_deck(context, flop, nodes, states, slew, reference):
    """Both pairs on one clock ramp: launching clock-to-Q, its slew at the second D, and any race."""
    corner, vdd = context.corner, context.corner.vdd
    length = ramp(slew) * 1e-9
    clock_time = decks.START + length / 2
    end = clock_time + PAIR_WINDOW * reference
    middle, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [decks.header(f"{flop.cell.name} pairs at {corner.name}, clock slew {slew} ns",
                          context.netlist, corner)]
    lines.append(f"V{flop.clock} {flop.clock} 0 pwl(0 0 {clock_time - length / 2:.6e} 0 "
                 f"{clock_time + length / 2:.6e} {vdd:g})\n")
    commands = [f"tran {context.step:.3e} {end + context.step:.6e} 0 {context.step:.3e}"]
    names = []
    for edge, pair in PAIRS.items():
        launch, capture = pair["launch"], pair["capture"]
        between, output = f"between_{edge}", f"output_{edge}"
        ports = {"launch": {flop.clock: flop.clock, flop.data: f"data_{edge}", flop.output: between},
                 "capture": {flop.clock: flop.clock, flop.data: between, flop.output: output}}
        for role, state in (("launch", launch), ("capture", capture)):
            wiring = {**ports[role], "VDD": "VDD", "VSS": "0"}
            instance = f"X{role}_{edge}"
            lines.append(f"{instance} {' '.join(wiring[port] for port in flop.cell.ports)} {flop.cell.name}\n")
            values = states[state]
            lines += [f".ic v({instance.lower()}.{node.lower()})={values[node]:.6g}\n" for node in nodes]
            lines.append(f".ic v({wiring[flop.output]})={values[flop.output]:.6g}\n")
        lines.append(f"Vdata_{edge} data_{edge} 0 {vdd * launch[1]:g}\n")
        lines.append(f"Cload_{edge} {output} 0 {flop.constraint_load * 1e-12:.6e}\n")
        if edge == "rise":
            commands += [
                f"meas tran delay_rise trig v({flop.clock}) val={middle:.6g} rise=1 targ v({between}) "
                f"val={middle:.6g} rise=1",
                f"meas tran slew_rise trig v({between}) val={low:.6g} rise=1 targ v({between}) val={high:.6g} rise=1",
                f"meas tran race_rise max v({output})",
            ]
        else:
            commands += [
                f"meas tran delay_fall trig v({flop.clock}) val={middle:.6g} rise=1 targ v({between}) "
                f"val={middle:.6g} fall=1",
                f"meas tran slew_fall trig v({between}) val={high:.6g} fall=1 targ v({between}) val={low:.6g} fall=1",
                f"meas tran lowest_fall min v({output})",
                f"let race_fall = {vdd:g} - lowest_fall",
            ]
        names += [f"delay_{edge}", f"slew_{edge}", f"race_{edge}"]
    commands += [f'echo "result {name} = $&{name}"' for name in names]
    return "".join(lines) + "\n" + decks.control(commands), names


def hold(context, flop, nodes, states, edge, data_slew, clock_slew, reference, folder):
    """The hold of one data edge at one pair of slews, from the coarse bracket."""
    table = sequential.TABLES[("hold", edge)]
    deck = sequential.search_deck(context, flop, nodes, states, table["start"], f"hold {edge}")
    with Session(deck, folder) as session:
        measure = sequential.constraint_measure(session, context, flop, "hold", edge, data_slew, clock_slew,
                                                reference)
        span = sequential.coarse_span(data_slew, clock_slew, reference)
        try:
            return search.coarse(measure, -span, span).answer
        except search.SearchError as error:
            raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: hold {edge} at data slew "
                                    f"{data_slew:.4f} ns, clock slew {clock_slew} ns: {error}") from None


def shifts(context, folder):
    """Shift, clock-to-Q, hold and race of the flip-flop at each clock slew of the constraint tables."""
    flop = sequential.flop(context.cell)
    folder = Path(folder)

    def runner(groups):
        return {group.key: run(group.deck, folder / group.key, group.expected) for group in groups}

    nodes, states = sequential.prepare(context, flop, runner)
    found = {}
    for index, slew in enumerate(CONSTRAINT_SLEWS):
        references = sequential.reference(context, flop, nodes, states, slew, folder / f"reference_{index}")
        deck, names = pair_deck(context, flop, nodes, states, slew, max(references.values()))
        pair = run(deck, folder / f"pair_{index}", names)
        entry = {}
        for edge in ("rise", "fall"):
            data_slew = pair[f"slew_{edge}"] * 1e9
            table = sequential.TABLES[("hold", edge)]
            held = hold(context, flop, nodes, states, edge, data_slew, slew, references[table["output"]],
                        folder / f"hold_{edge}_{index}")
            entry[edge] = {"clock_to_q_ps": pair[f"delay_{edge}"] * 1e12, "hold_ps": held * 1e12,
                           "data_slew_ns": data_slew, "race_vdd": pair[f"race_{edge}"] / context.corner.vdd}
        entry["shift_ps"] = least_edge(entry)
        found[slew] = entry
    return found


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def bench_corner(environment):
    """The corner that signoff names in its environment, with signoff's own model header."""
    try:
        return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                      float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                      Path(f"{environment['SIGNOFF_CORNER']}.lib"), Path(environment["SIGNOFF_HEADER"]))
    except KeyError as error:
        raise ShiftError(f"signoff did not set {error.args[0]}") from None
    except ValueError as error:
        raise ShiftError(f"signoff's corner does not read: {error}") from None


def bench(environment=os.environ, manifest=None):
    """The bench that signoff runs at each corner: print every figure of the flip-flop pair."""
    library = load(manifest) if manifest else load()
    cell = library[CELL]
    corner = bench_corner(environment)
    netlist = Path(environment.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise ShiftError(f"signoff gave no netlist ({netlist})")
    subcircuit_with_ports(netlist, cell.name, cell.ports)
    folder = Path(environment.get("SIGNOFF_DIR", RUNS)) / "shift"
    found = shifts(Context(cell, corner, netlist, STEP), folder)
    _, slew, value = least({corner.name: {slew: entry["shift_ps"] for slew, entry in found.items()}})
    print(f"shift_ps = {value:.3f}")
    print(f"shift_slew_ns = {slew:g}")
    print(f"race_vdd = {max(entry[edge]['race_vdd'] for entry in found.values() for edge in ('rise', 'fall')):.5f}")
    return found


def report(names=None, configuration=CONFIGURATION, extracted=EXTRACTED, runs=RUNS,
           specification=corners.SPECIFICATION, manifest=None):
    """The shift at every corner and slew on the project's own extraction, and the least of them."""
    minimum = limit(configuration)
    library = load(manifest) if manifest else load()
    cell = library[CELL]
    known = corners.load(specification)
    picked = corners.pick(known, names) if names else list(known.values())
    netlist = Path(extracted) / f"{cell.name}.spice"
    subcircuit_with_ports(netlist, cell.name, cell.ports)
    found = {corner.name: shifts(Context(cell, corner, netlist, STEP), Path(runs) / corner.name)
             for corner in picked}
    return minimum, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.shift")
    parser.add_argument("action", choices=["bench", "report"])
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    arguments = parser.parse_args(argv)
    errors = (ShiftError, CharacteriseError, CornerError, SimulationError, KitError, ManifestError, NetlistError)
    try:
        if arguments.action == "bench":
            bench()
            return 0
        minimum, found = report(arguments.corners, arguments.configuration)
    except errors as error:
        print(f"idsel.characterise.shift: {error}", file=sys.stderr)
        return 1

    print(f"shift  {CELL} driving {CELL}, limit {minimum:g} ps")
    print(f"  {'corner':<10} {'clock slew':>10} {'shift':>9} {'CLK-Q rise':>10} {'hold rise':>9} "
          f"{'CLK-Q fall':>10} {'hold fall':>9} {'race':>7}")
    for corner, by_slew in found.items():
        for slew, entry in by_slew.items():
            race = max(entry[edge]["race_vdd"] for edge in ("rise", "fall"))
            print(f"  {corner:<10} {slew:>7g} ns {entry['shift_ps']:>6.1f} ps "
                  f"{entry['rise']['clock_to_q_ps']:>7.1f} ps {entry['rise']['hold_ps']:>6.1f} ps "
                  f"{entry['fall']['clock_to_q_ps']:>7.1f} ps {entry['fall']['hold_ps']:>6.1f} ps "
                  f"{race:>7.4f}")
    corner, slew, value = least({name: {slew: entry["shift_ps"] for slew, entry in by_slew.items()}
                                 for name, by_slew in found.items()})
    verdict = "pass" if judge(value, minimum) else "under the limit"
    print(f"least  {value:.1f} ps at {corner}, clock slew {slew:g} ns: {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
