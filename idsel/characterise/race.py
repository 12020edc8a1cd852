# ----------------------------------------------------------------------
# race.py  Race through two flip-flops back to back
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from idsel.characterise import corners, decks, ngspice
from idsel.characterise.combinational import Group
from idsel.characterise.corners import CornerError
from idsel.characterise.grid import CONSTRAINT_SLEWS
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.run import Runner, worker_count
from idsel.files import spec_row
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, read_text, subcircuit_with_ports

CONFIGURATION = Path("signoff") / "idsel.toml"
DECK          = Path("benches") / "race.sp"
BENCH         = "race"
CELLS         = ("idsel_dff_1", "idsel_selff2_1")
EXTRACTED     = Path("build") / "extracted"
RUNS          = Path("build") / "race"

# Each pair case is a figure of the deck and a [[spec]] row of the same name.
CASES = {
    "race_dff":      "idsel_dff_1 Q to D",
    "race_selff_d0": "idsel_selff2_1 Q to D0, S low",
    "race_selff_d1": "idsel_selff2_1 Q to D1, S high",
    "race_selff_s":  "idsel_selff2_1 Q to S",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
LABEL  = re.compile(r"_(\d+p\d+)(?![0-9])")


class RaceError(ValueError):
    pass


# ----------------------------------------------------------------------
# Limit and verdict
# ----------------------------------------------------------------------

def limit(path=CONFIGURATION):
    """The greatest move in VDD that each race row of the configuration allows, by case."""
    path = Path(path)
    limits = {}
    for case in CASES:
        row = spec_row(path, case, f"{BENCH}.{case}", RaceError)
        value = row.get("max")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RaceError(f"{path}: [[spec]] {case} max = {value!r} is not a number")
        limits[case] = float(value)
    return limits


def judge(value, maximum):
    return value <= maximum


def greatest(figures):
    """The corner, case and value of the largest race; of equal values, the first given."""
    found = None
    for corner, by_case in figures.items():
        for case, value in by_case.items():
            if found is None or value > found[2]:
                found = (corner, case, value)
    if found is None:
        raise RaceError("no race figure to judge")
    return found


def figures(text, names=tuple(CASES)):
    """The figures that the deck printed as name = number, each of names present once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not value:
            raise RaceError(f"{name} has no value at output line {number} (a missing waveform)")
        if name in found:
            raise RaceError(f"{name} is printed twice")
        try:
            found[name] = ngspice.figure(name, value)
        except SimulationError as error:
            raise RaceError(f"{error} at output line {number}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RaceError(f"no figure {', '.join(missing)} (a missing waveform)")
    return found


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def label(slew):
    """The suffix of one clock slew's copy of the pairs in the deck, such as 3p0 for 3.0 ns."""
    whole, _, fraction = f"{slew:g}".partition(".")
    return f"{whole}p{fraction or '0'}"


def keep_slews(deck, slews):
    """The deck with the copies of the pairs at the given clock slews only."""
    kept = [label(slew) for slew in slews]
    known = {label(slew) for slew in CONSTRAINT_SLEWS}
    if not kept or not set(kept) <= known:
        raise RaceError(f"clock slews {', '.join(f'{slew:g}' for slew in slews)} are not a choice of "
                        f"{', '.join(f'{slew:g}' for slew in CONSTRAINT_SLEWS)} ns")

    # Every other line that names a left-out slew goes. In the figure lines
    # its swings stand in for a kept slew's, so the greatest is over the kept.
    lines = []
    for line in deck.splitlines():
        named = set(LABEL.findall(line)) & known
        if line.startswith("let race_"):
            lines.append(LABEL.sub(lambda match: match.group(0) if match.group(1) in kept else f"_{kept[0]}", line))
        elif named <= set(kept):
            lines.append(line)
    return "\n".join(lines) + "\n"


def netlists_in(folder, manifest=None):
    """Each flip-flop's netlist in folder, named after its cell, with the manifest's ports."""
    library = load(manifest) if manifest else load()
    found = {}
    for name in CELLS:
        path = Path(folder) / f"{name}.spice"
        subcircuit_with_ports(path, name, library[name].ports)
        found[name] = path
    return found


def compose(deck, netlists, corner, slews=CONSTRAINT_SLEWS):
    """The bench under the kit's models at corner, with the given netlists for signoff's cells."""
    if tuple(slews) != tuple(CONSTRAINT_SLEWS):
        deck = keep_slews(deck, slews)
    lines = deck.splitlines()[1:]

    # The header feeds VDD from a source of the same name and value as the
    # deck's own, which is left out, because two sources on one node fail.
    supplies = [line for line in lines if line.split()[:1] and line.split()[0].lower() == "vvdd"]
    if len(supplies) != 1:
        raise RaceError(f"the deck feeds its cells from {len(supplies)} sources named Vvdd, not one")
    body = "\n".join(line for line in lines if line not in supplies)

    first, *others = [Path(path) for path in netlists.values()]
    header = decks.header(f"race at {corner.name}", first, corner)
    header += "".join(f".include {path.resolve()}\n" for path in others)
    return header + body.replace("{vdd}", f"{corner.vdd:g}") + "\n"


def simulate(deck, folder, expected):
    """The figures that one run of a composed deck prints."""
    ngspice.run(deck, folder, [])
    return figures((Path(folder) / "ngspice.out").read_text(), expected)


def races(composed, runs, workers=None):
    """The race of every pair case from each composed deck, run side by side, by its key."""
    runner = Runner(runs, workers, simulate=simulate)
    return runner([Group(key, text, tuple(CASES)) for key, text in composed.items()])


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def report(names=None, configuration=CONFIGURATION, netlists=EXTRACTED, runs=RUNS, slews=CONSTRAINT_SLEWS,
           workers=None, specification=corners.SPECIFICATION, manifest=None, deck=DECK):
    """The limits, and the race of every case at each named corner or at every corner."""
    limits = limit(configuration)
    known = corners.load(specification)
    picked = corners.pick(known, names) if names else list(known.values())
    paths = netlists_in(netlists, manifest)
    text = read_text(deck)
    found = races({corner.name: compose(text, paths, corner, slews) for corner in picked}, runs, workers)
    return limits, {corner.name: found[corner.name] for corner in picked}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.race")
    parser.add_argument("action", choices=["report"])
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--slew", action="append", type=float, dest="slews")
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    parser.add_argument("--netlists", default=str(EXTRACTED))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    slews = tuple(arguments.slews or CONSTRAINT_SLEWS)
    try:
        worker_count(arguments.workers)
    except ValueError as error:
        print(f"idsel.characterise.race: {error}", file=sys.stderr)
        return 1
    try:
        limits, found = report(arguments.corners, arguments.configuration, arguments.netlists, arguments.runs,
                               slews, arguments.workers)
    except (RaceError, CornerError, SimulationError, KitError, ManifestError, NetlistError) as error:
        print(f"idsel.characterise.race: {error}", file=sys.stderr)
        return 1

    print(f"race  flip-flops back to back, netlists in {arguments.netlists}, "
          f"clock slews {', '.join(f'{slew:g}' for slew in slews)} ns, in VDD")
    print(f"  {'corner':<10} " + " ".join(f"{case:>14}" for case in CASES))
    print(f"  {'limit':<10} " + " ".join(f"{limits[case]:>14.4f}" for case in CASES))
    for corner, by_case in found.items():
        print(f"  {corner:<10} " + " ".join(f"{by_case[case]:>14.5f}" for case in CASES))
    over = [(corner, case) for corner, by_case in found.items() for case, value in by_case.items()
            if not judge(value, limits[case])]
    corner, case, value = greatest(found)
    verdict = "pass" if not over else f"over the limit in {len(over)} of {len(CASES) * len(found)}"
    print(f"greatest  {value:.5f} VDD, {case} at {corner}: {verdict}")
    return 0 if not over else 1


if __name__ == "__main__":
    sys.exit(main())
