# ----------------------------------------------------------------------
# edges.py  Smallest-load transitions at a 1 ps step against Liberty
# ----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from idsel.characterise import combinational, corners, sequential
from idsel.characterise.__main__ import STEP_PS
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.corners import CornerError
from idsel.characterise.grid import CONSTRAINT_SLEWS, SLEWS, loads
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.run import Runner
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, subcircuit_with_ports
from idsel.verilog import INSTANCE, top_module

COMMITTED = Path("lib")
RUNS      = Path("build") / "run" / "edges"
STEP      = 1e-12
WORKERS   = 2

# A table entry passes within the larger of these of the simulated value,
# the allowance of the library's Liberty.
SHARE = 0.05
FLOOR = 2.0

HEADER   = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
SENSE    = re.compile(r"^Arc sense: (\S+)$")
SLEW     = re.compile(r"^Slew = (\S+)$")
EDGES    = {"^": "rise", "v": "fall"}

# Lines of report_dcalc that carry nothing the bench reads.
IGNORED = re.compile(r"^(Library: |Cell: |Arc type: |P = |-+ |\| |v +-+$|\d\S* \| |Table value = |"
                     r"PVT scale factor = |Delay = |Driver waveform slew = |\.+$)")


class EdgesError(ValueError):
    pass


# ----------------------------------------------------------------------
# Liberty through OpenSTA
# ----------------------------------------------------------------------

def read_slews(printed):
    """Each output slew in ns that report_dcalc printed, by (input, output, sense, output edge)."""
    found = {}
    arc = sense = None
    for number, line in enumerate(printed.splitlines(), 1):
        line = line.rstrip()
        if not line.strip() or IGNORED.match(line):
            continue
        if line.startswith(("Warning", "Error")):
            raise EdgesError(f"OpenSTA: {line}")
        header, kind, slew = HEADER.match(line), SENSE.match(line), SLEW.match(line)
        if kind:
            sense, arc = kind[1], None
        elif header:
            if sense is None:
                raise EdgesError(f"OpenSTA line {number}: arc {line} without its sense")
            arc = (header[1], header[3], sense, EDGES[header[4]])
            if arc in found:
                raise EdgesError(f"OpenSTA line {number}: arc {line} of sense {sense} printed twice")
        elif slew:
            if arc is None:
                raise EdgesError(f"OpenSTA line {number}: a slew outside an arc")
            try:
                found[arc] = float(slew[1])
            except ValueError:
                raise EdgesError(f"OpenSTA line {number}: cannot read {line!r}") from None
            arc = None
        else:
            raise EdgesError(f"OpenSTA line {number}: cannot read {line!r}")
    return found


def liberty_slews(cell, liberty, pairs, sta="sta"):
    """The output slews in ps of every arc between pairs at each grid slew and the smallest load."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise EdgesError(f"no Liberty file {liberty}")
    pins = cell.signal_pins
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    outputs = [pin.name for pin in pins if pin.direction == "output"]
    found = {}
    with tempfile.TemporaryDirectory(prefix="idsel-edges.") as folder:
        netlist, script = Path(folder) / "top.v", Path(folder) / "slews.tcl"
        netlist.write_text(top_module(cell))
        lines = [f'read_liberty "{liberty.resolve()}"', "set_cmd_units -time ns -capacitance pF",
                 f'read_verilog "{netlist}"', "link_design top",
                 f"set_load {loads(cell.drive)[0]:g} [get_ports {{{' '.join(outputs)}}}]"]
        for index, slew in enumerate(SLEWS):
            lines += [f"set_input_transition {slew:g} [get_ports {{{' '.join(inputs)}}}]",
                      f'puts "slew {index}"']
            lines += [f"report_dcalc -from {INSTANCE}/{source} -to {INSTANCE}/{target} -digits 6"
                      for source, target in pairs]
        script.write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise EdgesError(f"OpenSTA is not installed ({sta} not found)") from None
    if result.returncode != 0:
        raise EdgesError(f"{cell.name}: OpenSTA stopped on {liberty} with exit {result.returncode}")
    parts = re.split(r"^slew (\d+)$", result.stdout + result.stderr, flags=re.MULTILINE)
    if parts[0].strip():
        read_slews(parts[0])
    if [int(index) for index in parts[1::2]] != list(range(len(SLEWS))):
        raise EdgesError(f"{cell.name}: OpenSTA did not report every slew of {liberty}")
    for index, text in zip(parts[1::2], parts[2::2]):
        for arc, value in read_slews(text).items():
            found.setdefault(arc, [None] * len(SLEWS))[int(index)] = value * 1e3
    return found


# ----------------------------------------------------------------------
# Simulation at the fine step
# ----------------------------------------------------------------------

def combinational_slews(context, runner):
    """The output slew in ps of each arc's output edge at each grid slew and the smallest load.

    Each edge takes the side state that the characteriser takes, the
    slowest at the middle of the grid, found again at this step.
    """
    arc_list = combinational.arcs(context.cell)
    chosen = combinational.choose_sides(context, arc_list, runner)
    jobs = list(dict.fromkeys((arc, side) for arc in arc_list for side in chosen[arc].values()))
    rows, _ = combinational.run_grids(context, jobs, runner, loads_per_slew=1)
    load = loads(context.cell.drive)[0]
    found = {}
    for arc in arc_list:
        for window, edge in arc.edges.items():
            row = rows[(arc, chosen[arc][edge])]
            found[(arc.pin, arc.output, arc.sense, edge)] = [row[(index, load)][f"slew_{window}"] * 1e12
                                                            for index in range(len(SLEWS))]
    return found


def sequential_slews(context, prepared_context, runner):
    """The output slews in ps of the clock-to-output arc at each clock slew and the smallest load.

    Each output edge takes the path that the characteriser takes, the
    slowest at the middle constraint slew and the constraint load. The
    stored states come from the characteriser's preparation run, which
    settles them at its own step.
    """
    every = sequential.paths(context.cell)
    main = every[0]
    prepared = {flop: sequential.prepare(prepared_context, flop, runner) for flop in every}
    probe_index = SLEWS.index(CONSTRAINT_SLEWS[len(CONSTRAINT_SLEWS) // 2])
    probe_load, first_load = main.constraint_load, loads(context.cell.drive)[0]
    chosen = {"rise": main, "fall": main}
    if len(every) > 1:
        probes = sequential.clock_grids(context, [(flop, *prepared[flop], {probe_index: [probe_load]})
                                                  for flop in every], runner, quiet=False)
        chosen = {edge: combinational.slowest({flop: probes[flop][(probe_index, probe_load)][f"delay_{edge}"]
                                               for flop in every}) for edge in ("rise", "fall")}
    picked = list(dict.fromkeys(chosen.values()))

    # The smallest load runs the quiet windows too, as in the characteriser,
    # so that an output still moving at the end of its window is run again
    # and not cut off by the end of the transient.
    rows = sequential.clock_grids(context, [(flop, *prepared[flop], {index: [first_load] for index in
                                                                      range(len(SLEWS))}) for flop in picked],
                                  runner)
    return {(main.clock, main.output, "non_unate", edge): [rows[chosen[edge]][(index, first_load)][f"slew_{edge}"]
                                                          * 1e12 for index in range(len(SLEWS))]
            for edge in ("rise", "fall")}


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def allowance(simulated):
    """The error in ps that a table entry may have: 5 % of the simulated value or 2 ps, the larger."""
    return max(SHARE * abs(simulated), FLOOR)


def compare(table, simulated):
    """Each point's error and share of its allowance, every simulated arc and slew present in the table."""
    rows = []
    for arc, values in simulated.items():
        if arc not in table:
            raise EdgesError(f"the Liberty has no arc {arc[0]} to {arc[1]} ({arc[2]}) with a {arc[3]} output")
        for index, (written, measured) in enumerate(zip(table[arc], values, strict=True)):
            if written is None:
                raise EdgesError(f"the Liberty gives no {arc[3]} slew of {arc[0]} to {arc[1]} at {SLEWS[index]} ns")
            error = written - measured
            rows.append({"arc": arc, "slew": SLEWS[index], "liberty_ps": written, "ngspice_ps": measured,
                         "error_ps": error, "share": abs(error) / allowance(measured)})
    extra = [arc for arc in table if arc not in simulated]
    if extra:
        raise EdgesError(f"the Liberty has arcs that the cell's function does not give: {extra}")
    if not rows:
        raise EdgesError("no point to compare")
    return rows


def worst(rows):
    """The row of the greatest share; of equal shares, the first given."""
    if not rows:
        raise EdgesError("no point to judge")
    found = rows[0]
    for row in rows[1:]:
        if row["share"] > found["share"]:
            found = row
    return found


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def measure(cell, corner, netlist, folder, liberty, workers=WORKERS, sta="sta"):
    """Every compared point of the cell at the corner, simulated at the fine step."""
    subcircuit_with_ports(netlist, cell.name, cell.ports)
    runner = Runner(folder, workers)
    context = Context(cell, corner, netlist, STEP)
    if cell.role == "sequential":
        simulated = sequential_slews(context, Context(cell, corner, netlist, STEP_PS * 1e-12), runner)
        pairs = [(cell.ff["clocked_on"], pin.name) for pin in cell.signal_pins if pin.direction == "output"]
    else:
        simulated = combinational_slews(context, runner)
        pairs = sorted({(arc[0], arc[1]) for arc in simulated})
    return compare(liberty_slews(cell, liberty, pairs, sta), simulated)


def bench(cell_name, environment=os.environ, manifest=None, committed=COMMITTED):
    library = load(manifest) if manifest else load()
    if cell_name not in library:
        raise EdgesError(f"unknown cell {cell_name}")
    cell = library[cell_name]
    corner = corners.from_signoff(environment, EdgesError)
    netlist = Path(environment.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise EdgesError(f"signoff gave no netlist ({netlist})")
    folder = Path(environment.get("SIGNOFF_DIR", RUNS / corner.name)) / "edges"
    rows = measure(cell, corner, netlist, folder, Path(committed) / corner.liberty.name)
    for row in rows:
        pin, output, sense, edge = row["arc"]
        print(f"# {pin} to {output} {sense} {edge} at {row['slew']:g} ns: Liberty {row['liberty_ps']:.2f} ps, "
              f"ngspice {row['ngspice_ps']:.2f} ps, error {row['error_ps']:+.2f} ps, "
              f"{row['share']:.2f} of {allowance(row['ngspice_ps']):.2f} ps")
    found = worst(rows)
    print(f"worst_share = {found['share']:.4f}")
    print(f"worst_error_ps = {found['error_ps']:.3f}")
    print(f"points = {len(rows)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.edges")
    parser.add_argument("action", choices=["bench"])
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        bench(arguments.cell)
    except (EdgesError, CharacteriseError, CornerError, SimulationError, KitError, ManifestError,
            NetlistError) as error:
        print(f"idsel.characterise.edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
