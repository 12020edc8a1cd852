# ----------------------------------------------------------------------
# shift.py  Clock-to-Q less hold of flip-flops driving flip-flops
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from idsel.characterise import corners, decks, search, sequential
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.corners import CornerError
from idsel.characterise.grid import CONSTRAINT_SLEWS, DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, ramp
from idsel.characterise.ngspice import Session, SimulationError, run
from idsel.files import spec_row
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, subcircuit_with_ports

CONFIGURATION = Path("signoff") / "idsel.toml"
ROW           = "shift"
CELL          = "idsel_dff_1"
EXTRACTED     = Path("build") / "extracted"
RESULTS       = Path("build") / "characterise"

# Each row of the configuration that judges a shift, with its launching
# and receiving cell. One bench serves both rows of the SEL flip-flop.
ROWS = {
    "shift":           ("idsel_dff_1",    "idsel_dff_1"),
    "shift_selff":     ("idsel_selff2_1", "idsel_selff2_1"),
    "shift_dff_selff": ("idsel_dff_1",    "idsel_selff2_1"),
}
RUNS          = Path("build") / "run" / "shift"
STEP          = 10e-12

# The pair runs this many reference clock-to-Q past its clock edge, long
# enough for a race through the second flip-flop to show.
PAIR_WINDOW = 3.0

# Pair A launches a rising output, pair B a falling one, each from the
# start state (clock, data, output) that the preparation run leaves. The
# second flip-flop holds what its data pin stores before the edge.
PAIRS = {
    "rise": {"launch": (0, 1, 0), "before": 0},
    "fall": {"launch": (0, 0, 1), "before": 1},
}
OPPOSITE = {"rise": "fall", "fall": "rise"}


class ShiftError(ValueError):
    pass


# ----------------------------------------------------------------------
# Limit and verdict
# ----------------------------------------------------------------------

FIGURES = {
    "shift":           "shift.shift_ps",
    "shift_selff":     "shift_selff.from_selff2_1_ps",
    "shift_dff_selff": "shift_selff.from_dff_1_ps",
}


def limit(path=CONFIGURATION, row_name=ROW):
    """The least shift in ps that the configuration's row allows."""
    path = Path(path)
    row = spec_row(path, row_name, FIGURES[row_name], ShiftError)
    value = row.get("min")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ShiftError(f"{path}: [[spec]] {row_name} min = {value!r} is not a number")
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

def capture_state(capture, edge):
    """The second flip-flop's start state: it stores what its data pin gives before the launching edge."""
    value = capture.level(PAIRS[edge]["before"])
    return (0, value, value)


def pair_deck(launch_context, capture_context, launch, capture, launched, captured, slew, reference):
    """Both pairs on one clock ramp: launching clock-to-Q, its slew at the second flip-flop, and any race."""
    corner, vdd = capture_context.corner, capture_context.corner.vdd
    length = ramp(slew) * 1e-9
    clock_time = decks.START + length / 2
    end = clock_time + PAIR_WINDOW * reference
    middle, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [decks.header(f"{launch.cell.name} driving {capture.data} of {capture.cell.name} at {corner.name}, "
                          f"clock slew {slew} ns", capture_context.netlist, corner)]
    if Path(launch_context.netlist).resolve() != Path(capture_context.netlist).resolve():
        lines.append(f".include {Path(launch_context.netlist).resolve()}\n")
    clock = "clock"
    lines.append(f"Vclock {clock} 0 pwl(0 0 {clock_time - length / 2:.6e} 0 {clock_time + length / 2:.6e} {vdd:g})\n")
    commands = [f"tran {launch_context.step:.3e} {end + launch_context.step:.6e} 0 {launch_context.step:.3e}"]
    names = []
    for edge, pair in PAIRS.items():
        between, output = f"between_{edge}", f"output_{edge}"
        held = capture_state(capture, edge)
        roles = (("launch", launch, launched, pair["launch"], {launch.data: f"data_{edge}", launch.output: between}),
                 ("capture", capture, captured, held, {capture.data: between, capture.output: output}))
        for role, flop, (nodes, states), state, signals in roles:
            instance = f"X{role}_{edge}"
            sides = {pin: f"{role}_{edge}_{pin}" for pin, _ in flop.sides}
            wiring = {flop.clock: clock, **signals, **sides, "VDD": "VDD", "VSS": "0"}
            lines.append(f"{instance} {' '.join(wiring[port] for port in flop.cell.ports)} {flop.cell.name}\n")
            lines += [f"V{sides[pin]} {sides[pin]} 0 {vdd * level:g}\n" for pin, level in flop.sides]
            values = states[state]
            lines += [f".ic v({instance.lower()}.{node.lower()})={values[node]:.6g}\n" for node in nodes]
            lines.append(f".ic v({wiring[flop.output]})={values[flop.output]:.6g}\n")
        lines.append(f"Vdata_{edge} data_{edge} 0 {vdd * launch.level(pair['launch'][1]):g}\n")
        lines.append(f"Cload_{edge} {output} 0 {capture.constraint_load * 1e-12:.6e}\n")
        rising = edge == "rise"
        crossing = "rise" if rising else "fall"
        slew_from, slew_to = (low, high) if rising else (high, low)
        commands += [
            f"meas tran delay_{edge} trig v({clock}) val={middle:.6g} rise=1 targ v({between}) "
            f"val={middle:.6g} {crossing}=1",
            f"meas tran slew_{edge} trig v({between}) val={slew_from:.6g} {crossing}=1 targ v({between}) "
            f"val={slew_to:.6g} {crossing}=1",
        ]
        if held[2]:
            commands += [f"meas tran lowest_{edge} min v({output})", f"let race_{edge} = {vdd:g} - lowest_{edge}"]
        else:
            commands.append(f"meas tran race_{edge} max v({output})")
        names += [f"delay_{edge}", f"slew_{edge}", f"race_{edge}"]
    commands += [f'echo "result {name} = $&{name}"' for name in names]
    return "".join(lines) + "\n" + decks.control(commands), names


def hold(context, flop, nodes, states, edge, data_slew, clock_slew, reference, folder, guess=None):
    """The hold of one data edge at one pair of slews, from a guess or else from the coarse bracket."""
    table = sequential.TABLES[("hold", edge)]
    deck = sequential.search_deck(context, flop, nodes, states, table["start"], f"hold {edge}")
    with Session(deck, folder) as session:
        measure = sequential.constraint_measure(session, context, flop, "hold", edge, data_slew, clock_slew,
                                                reference)
        span = sequential.coarse_span(data_slew, clock_slew, reference)
        try:
            if guess is None:
                return search.coarse(measure, -span, span).answer
            return search.warm(measure, guess, -span, span).answer
        except search.SearchError as error:
            raise CharacteriseError(f"{flop.cell.name} at {context.corner.name}: hold of {flop.key} {edge} at "
                                    f"data slew {data_slew:.4f} ns, clock slew {clock_slew} ns: {error}") from None


def table_hold(figures, path, edge, data_slew, clock_slew):
    """The hold in s that the characterised tables give a path's edge, linear between data slews."""
    if not figures:
        return None
    for entry in figures.get("constraints", []):
        if entry.get("pin") == path.data and entry.get("type") == "hold_rising":
            stored = str(int(edge == "rise"))
            electrical = OPPOSITE[edge] if path.invert else edge
            table = entry["stores"][electrical][stored] if "stores" in entry else entry[f"{electrical}_constraint"]
            column = CONSTRAINT_SLEWS.index(clock_slew)
            values = [row[column] for row in table]
            slews = list(CONSTRAINT_SLEWS)
            data_slew = min(max(data_slew, slews[0]), slews[-1])
            for low, high, below, above in zip(slews, slews[1:], values, values[1:]):
                if low <= data_slew <= high:
                    return (below + (above - below) * (data_slew - low) / (high - low)) * 1e-9
    return None


def shifts(launch_contexts, capture_context, folder, tables=None):
    """Shift, clock-to-Q, hold and race of each launching cell into each data path of the second flip-flop.

    The answers come by launching cell, receiving path and clock slew. Each
    hold search starts from the nearest answer at hand: the same path and
    edge from another launching cell, else the characterised hold table of
    the receiving cell where tables gives one, else the same path and edge
    at the previous clock slew, else the same edge of another path. The
    first search with none of these runs from the coarse bracket.
    """
    captures = sequential.paths(capture_context.cell)
    folder = Path(folder)

    def runner_in(place):
        return lambda groups: {group.key: run(group.deck, place / group.key, group.expected) for group in groups}

    captured = {path: sequential.prepare(capture_context, path, runner_in(folder / f"capture_{path.key}"))
                for path in captures}
    launches = []
    for number, context in enumerate(launch_contexts):
        launch = sequential.flop(context.cell)
        launches.append((context, launch, sequential.prepare(context, launch, runner_in(folder / f"launch_{number}"))))
    found, answers = {}, {}
    for index, slew in enumerate(CONSTRAINT_SLEWS):
        held = {path: sequential.reference(capture_context, path, *captured[path], slew,
                                           folder / f"reference_{path.key}_{index}") for path in captures}
        for number, (context, launch, launched) in enumerate(launches):
            references = sequential.reference(context, launch, *launched, slew, folder / f"reference_{number}_{index}")
            for path in captures:
                deck, names = pair_deck(context, capture_context, launch, path, launched, captured[path], slew,
                                        max(references.values()))
                pair = run(deck, folder / f"pair_{number}_{path.key}_{index}", names)
                entry = {}
                for edge in ("rise", "fall"):
                    data_slew = pair[f"slew_{edge}"] * 1e9

                    # A receiving path that stores its pin's complement sees
                    # the launched rise as the fall of its own tables.
                    table_edge = OPPOSITE[edge] if path.invert else edge
                    table = sequential.TABLES[("hold", table_edge)]
                    near = [answers.get((number - 1, path.key, table_edge, index)),
                            table_hold(tables, path, table_edge, data_slew, slew),
                            answers.get((number, path.key, table_edge, index - 1)),
                            answers.get((number, "any", table_edge, index))]
                    guess = next((value for value in near if value is not None), None)
                    value = hold(capture_context, path, *captured[path], table_edge, data_slew, slew,
                                 held[path][table["output"]], folder / f"hold_{number}_{path.key}_{edge}_{index}",
                                 guess)
                    answers[(number, path.key, table_edge, index)] = value
                    answers[(number, "any", table_edge, index)] = value
                    entry[edge] = {"clock_to_q_ps": pair[f"delay_{edge}"] * 1e12, "hold_ps": value * 1e12,
                                   "data_slew_ns": data_slew,
                                   "race_vdd": pair[f"race_{edge}"] / capture_context.corner.vdd}
                entry["shift_ps"] = least_edge(entry)
                found.setdefault(launch.cell.name, {}).setdefault(path.key, {})[slew] = entry
    return found


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def _netlist(path, cell, where):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{where} gave no netlist ({path})")
    subcircuit_with_ports(path, cell.name, cell.ports)
    return path


def characterised(path):
    """A cell's characterised figures, or None where make has not written them."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None
    except ValueError as error:
        raise ShiftError(f"{path} does not read: {error}") from None


def summary(found):
    """The least shift over the receiving paths and clock slews, with its path and slew, and the greatest race."""
    path, slew, value = least({key: {slew: entry["shift_ps"] for slew, entry in by_slew.items()}
                               for key, by_slew in found.items()})
    race = max(entry[edge]["race_vdd"] for by_slew in found.values() for entry in by_slew.values()
               for edge in ("rise", "fall"))
    return path, slew, value, race


def figure_name(launch_name, several):
    """The printed name of one launching cell's least shift; a bench of one launching cell prints shift_ps."""
    return f"from_{launch_name.removeprefix('idsel_')}_ps" if several else "shift_ps"


def bench(environment=os.environ, manifest=None, launch_names=(CELL,), capture_name=CELL, extracted=EXTRACTED,
          results=RESULTS):
    """The bench that signoff runs at each corner: print every figure of the flip-flop pairs.

    signoff gives the netlist of the receiving cell only. A launching cell
    of another kind is read from the project's own extraction, which
    signoff extract wrote. The receiving cell's characterised tables, where
    make has written them, only start the hold searches.
    """
    library = load(manifest) if manifest else load()
    unknown = [name for name in (*launch_names, capture_name) if name not in library]
    if unknown:
        raise ShiftError(f"unknown cell {', '.join(unknown)}")
    corner = corners.from_signoff(environment, ShiftError)
    capture_cell = library[capture_name]
    capture_netlist = _netlist(environment.get("SIGNOFF_NETLIST", ""), capture_cell, "signoff")
    contexts = []
    for name in launch_names:
        netlist = (capture_netlist if name == capture_name
                   else _netlist(Path(extracted) / f"{name}.spice", library[name], "make extract"))
        contexts.append(Context(library[name], corner, netlist, STEP))
    folder = Path(environment.get("SIGNOFF_DIR", RUNS)) / "shift"
    found = shifts(contexts, Context(capture_cell, corner, capture_netlist, STEP), folder,
                   characterised(Path(results) / corner.name / f"{capture_name}.json"))
    several = len(launch_names) > 1
    for name in launch_names:
        path, slew, value, race = summary(found[name])
        prefix = figure_name(name, several).removesuffix("_ps")
        print(f"{prefix}_ps = {value:.3f}")
        print(f"{prefix}_slew_ns = {slew:g}")
        print(f"{prefix}_race_vdd = {race:.5f}")
        if len(found[name]) > 1:
            for key, by_slew in found[name].items():
                print(f"{prefix}_{key.lower()}_ps = {min(entry['shift_ps'] for entry in by_slew.values()):.3f}")
    return found


def report(names=None, configuration=CONFIGURATION, extracted=EXTRACTED, runs=RUNS,
           specification=corners.SPECIFICATION, manifest=None, rows=None):
    """Each row's shift at every corner, slew and receiving path on the project's own extraction."""
    library = load(manifest) if manifest else load()
    known = corners.load(specification)
    picked = corners.pick(known, names) if names else list(known.values())
    found = {}
    for row in rows or ROWS:
        launch_name, capture_name = ROWS[row]
        minimum = limit(configuration, row)
        netlists = {name: _netlist(Path(extracted) / f"{name}.spice", library[name], "make extract")
                    for name in (launch_name, capture_name)}
        found[row] = (minimum, {corner.name: shifts(
            [Context(library[launch_name], corner, netlists[launch_name], STEP)],
            Context(library[capture_name], corner, netlists[capture_name], STEP),
            Path(runs) / row / corner.name,
            characterised(RESULTS / corner.name / f"{capture_name}.json"))[launch_name] for corner in picked})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.shift")
    parser.add_argument("action", choices=["bench", "report"])
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--row", action="append", dest="rows", choices=sorted(ROWS))
    parser.add_argument("--launch", action="append", dest="launches")
    parser.add_argument("--capture", default=CELL)
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    arguments = parser.parse_args(argv)
    errors = (ShiftError, CharacteriseError, CornerError, SimulationError, KitError, ManifestError, NetlistError)
    try:
        if arguments.action == "bench":
            bench(launch_names=tuple(arguments.launches or (CELL,)), capture_name=arguments.capture)
            return 0
        found = report(arguments.corners, arguments.configuration, rows=arguments.rows)
    except errors as error:
        print(f"idsel.characterise.shift: {error}", file=sys.stderr)
        return 1

    passed = True
    for row, (minimum, by_corner) in found.items():
        launch_name, capture_name = ROWS[row]
        print(f"{row}  {launch_name} driving {capture_name}, limit {minimum:g} ps")
        print(f"  {'corner':<10} {'path':<11} {'clock slew':>10} {'shift':>9} {'CLK-Q rise':>10} {'hold rise':>9} "
              f"{'CLK-Q fall':>10} {'hold fall':>9} {'race':>7}")
        for corner, by_path in by_corner.items():
            for key, by_slew in by_path.items():
                for slew, entry in by_slew.items():
                    race = max(entry[edge]["race_vdd"] for edge in ("rise", "fall"))
                    print(f"  {corner:<10} {key:<11} {slew:>7g} ns {entry['shift_ps']:>6.1f} ps "
                          f"{entry['rise']['clock_to_q_ps']:>7.1f} ps {entry['rise']['hold_ps']:>6.1f} ps "
                          f"{entry['fall']['clock_to_q_ps']:>7.1f} ps {entry['fall']['hold_ps']:>6.1f} ps "
                          f"{race:>7.4f}")
        corner, (key, slew), value = least({name: {(key, slew): entry["shift_ps"]
                                                  for key, by_slew in by_path.items()
                                                  for slew, entry in by_slew.items()}
                                           for name, by_path in by_corner.items()})
        verdict = "pass" if judge(value, minimum) else "under the limit"
        passed = passed and verdict == "pass"
        print(f"least  {value:.1f} ps at {corner}, path {key}, clock slew {slew:g} ns: {verdict}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
