# ----------------------------------------------------------------------
# __main__.py  Characteriser commands for make
# ----------------------------------------------------------------------

import argparse
import fcntl
import json
import sys
from contextlib import contextmanager
from pathlib import Path

from idsel.characterise import combinational, corners, liberty, sequential
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.corners import CornerError
from idsel.characterise.liberty import LibertyError
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.run import Runner, worker_count
from idsel.files import replacing
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, subcircuit_with_ports

EXTRACTED = Path("build") / "extracted"
RESULTS   = Path("build") / "characterise"
RUNS      = Path("build") / "run" / "characterise"
STEP_PS   = 10.0

CHARACTERISED = ("logic", "buffer", "tie", "sequential")


def _cell(library, name):
    if name not in library:
        raise CharacteriseError(f"unknown cell {name}")
    cell = library[name]
    if cell.role not in CHARACTERISED:
        raise CharacteriseError(f"{name} is a {cell.role} cell, which has no arcs to characterise")
    return cell


def _netlist(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    try:
        subcircuit_with_ports(path, cell.name, cell.ports)
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None
    return path


@contextmanager
def _only_run(folder):
    """Hold the run folder of one cell and corner, or refuse if another process holds it."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_name(f"{folder.name}.lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise CharacteriseError(f"another characterisation runs in {folder}") from None
        yield


def characterise_cell(name, corner_name, workers=None, step_ps=STEP_PS, extracted=EXTRACTED,
                      results=RESULTS, runs=RUNS, specification=corners.SPECIFICATION, manifest=None):
    """Characterise one cell at one corner and write its figures and its cost."""
    library = load(manifest) if manifest else load()
    cell = _cell(library, name)
    corner, = corners.pick(corners.load(specification), [corner_name])
    netlist = _netlist(cell, extracted)
    folder = Path(runs) / corner.name / cell.name
    runner = Runner(folder, workers)
    context = Context(cell, corner, netlist, step_ps * 1e-12)
    with _only_run(folder):
        if cell.role == "sequential":
            figures = sequential.characterise(context, runner)
            phases = figures.pop("cost")
        else:
            figures = combinational.characterise(context, runner)
            phases = {}

    folder = Path(results) / corner.name
    with replacing(folder / f"{cell.name}.json") as partial:
        Path(partial).write_text(json.dumps({"cell": cell.name, "corner": corner.name, "step_ps": step_ps,
                                             **figures}, indent=1) + "\n")
    cost = {"processes": runner.processes, "transients": runner.transients,
            "cpu_seconds": round(runner.cpu_seconds, 3), "wall_seconds": round(runner.wall_seconds, 3),
            "workers": runner.workers, **({"phases": phases} if phases else {})}
    with replacing(folder / f"{cell.name}.cost.json") as partial:
        Path(partial).write_text(json.dumps(cost, indent=1) + "\n")
    return cost


def liberty_text(corner, results=RESULTS, manifest=None):
    """The Liberty text of a corner from the characterised figures of every cell with logic."""
    library = load(manifest) if manifest else load()
    figures = {}
    for cell in library.values():
        if cell.role not in CHARACTERISED:
            continue
        path = Path(results) / corner.name / f"{cell.name}.json"
        try:
            found = json.loads(path.read_text())
        except FileNotFoundError:
            raise CharacteriseError(f"{cell.name} is not characterised at {corner.name} ({path})") from None
        except ValueError as error:
            raise CharacteriseError(f"{path} does not read: {error}") from None
        if found.get("cell") != cell.name or found.get("corner") != corner.name:
            raise CharacteriseError(f"{path} holds {found.get('cell')} at {found.get('corner')}")
        figures[cell.name] = found
    return liberty.library(corner, library.values(), figures)


def write_liberty(corner_name, results=RESULTS, output=None, specification=corners.SPECIFICATION,
                  manifest=None):
    corner, = corners.pick(corners.load(specification), [corner_name])
    target = Path(output) / corner.liberty.name if output else corner.liberty
    text = liberty_text(corner, results, manifest)
    with replacing(target) as partial:
        Path(partial).write_text(text)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("corners")
    actions.add_parser("cells")
    one = actions.add_parser("cell")
    one.add_argument("cell")
    one.add_argument("corner")
    one.add_argument("--workers", type=int)
    one.add_argument("--step-ps", type=float, default=STEP_PS)
    one.add_argument("--extracted", default=str(EXTRACTED))
    one.add_argument("--results", default=str(RESULTS))
    one.add_argument("--runs", default=str(RUNS))
    lib = actions.add_parser("liberty")
    lib.add_argument("corner")
    lib.add_argument("--results", default=str(RESULTS))
    lib.add_argument("--output")
    arguments = parser.parse_args(argv)
    try:
        worker_count(getattr(arguments, "workers", None))
    except ValueError as error:
        print(f"idsel.characterise: {error}", file=sys.stderr)
        return 1
    try:
        if arguments.action == "corners":
            print(" ".join(f"{corner.name}:{corner.liberty}" for corner in corners.load().values()))
        elif arguments.action == "cells":
            print(" ".join(cell.name for cell in load().values() if cell.role in CHARACTERISED))
        elif arguments.action == "cell":
            cost = characterise_cell(arguments.cell, arguments.corner, arguments.workers, arguments.step_ps,
                                     extracted=arguments.extracted, results=arguments.results,
                                     runs=arguments.runs)
            print(f"characterise  {arguments.cell} at {arguments.corner}: {cost['transients']} transients "
                  f"in {cost['processes']} processes, {cost['cpu_seconds']:.1f} s of CPU")
        else:
            target = write_liberty(arguments.corner, arguments.results, arguments.output)
            print(f"liberty  {target}")
    except (CharacteriseError, CornerError, LibertyError, SimulationError, KitError, ManifestError,
            NetlistError) as error:
        print(f"idsel.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
