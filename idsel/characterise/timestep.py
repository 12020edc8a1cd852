# ----------------------------------------------------------------------
# timestep.py  Tables at two maximum time steps, compared
# ----------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from idsel.characterise import corners
from idsel.characterise.__main__ import characterise_cell
from idsel.characterise.grid import SLEWS, loads
from idsel.characterise.run import worker_count

STUDY    = Path("build") / "study" / "timestep"
DELAYS   = ("cell_rise", "cell_fall")
SLEWS_OF = ("rise_transition", "fall_transition")


class StudyError(ValueError):
    pass


def greatest_difference(first, second, kinds, drive=1):
    """The greatest absolute difference in ps over the named tables of two runs, and where it lies."""
    best = None
    for arc_first, arc_second in zip(first["arcs"], second["arcs"], strict=True):
        for kind in kinds:
            for slew_index, (row_first, row_second) in enumerate(zip(arc_first[kind], arc_second[kind],
                                                                     strict=True)):
                for load_index, (one, other) in enumerate(zip(row_first, row_second, strict=True)):
                    difference = abs(one - other) * 1e3
                    if best is None or difference > best[0]:
                        best = (difference, f"{arc_first['pin']} {kind} at {SLEWS[slew_index]} ns, "
                                            f"{loads(drive)[load_index]} pF")
    if best is None:
        raise StudyError("no table to compare")
    return best


def study(cell, names, coarse, fine, workers, folder=STUDY):
    rows = []
    for name in names:
        figures, costs = {}, {}
        for step in (coarse, fine):
            results = Path(folder) / f"step{step:g}ps"
            costs[step] = characterise_cell(cell, name, workers, step, results=results,
                                            runs=Path(folder) / "run" / f"step{step:g}ps")
            figures[step] = json.loads((results / name / f"{cell}.json").read_text())
        delay = greatest_difference(figures[coarse], figures[fine], DELAYS)
        slew = greatest_difference(figures[coarse], figures[fine], SLEWS_OF)
        rows.append((name, delay, slew, costs[coarse]["cpu_seconds"], costs[fine]["cpu_seconds"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.timestep")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--coarse-ps", type=float, default=10.0)
    parser.add_argument("--fine-ps", type=float, default=1.0)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    try:
        worker_count(arguments.workers)
    except ValueError as error:
        print(f"idsel.characterise.timestep: {error}", file=sys.stderr)
        return 1
    names = arguments.corners or list(corners.load())
    rows = study(arguments.cell, names, arguments.coarse_ps, arguments.fine_ps, arguments.workers)
    print(f"{arguments.cell}, {arguments.coarse_ps:g} ps against {arguments.fine_ps:g} ps maximum step")
    print(f"{'corner':<10} {'delay ps':>9} {'slew ps':>9} {'CPU s':>7} {'CPU s':>7}  greatest differences at")
    for name, delay, slew, coarse, fine in rows:
        print(f"{name:<10} {delay[0]:9.3f} {slew[0]:9.3f} {coarse:7.1f} {fine:7.1f}  delay: {delay[1]}")
        print(f"{'':<57}slew: {slew[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
