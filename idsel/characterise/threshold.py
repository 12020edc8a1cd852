# ----------------------------------------------------------------------
# threshold.py  Inverter switching threshold at every corner
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from idsel.characterise import corners, decks, ngspice
from idsel.characterise.corners import CornerError
from idsel.characterise.function import Function, FunctionError
from idsel.characterise.ngspice import SimulationError
from idsel.files import spec_row
from idsel.kit import KitError
from idsel.manifest import ManifestError, load
from idsel.netlist import NetlistError, subcircuit_with_ports

CONFIGURATION = Path("signoff") / "idsel.toml"
ROW           = "vm"
FIGURE        = "vm.vm_ratio"
EXTRACTED     = Path("build") / "extracted"
RUNS          = Path("build") / "run" / "threshold"


class ThresholdError(ValueError):
    pass


def window(path=CONFIGURATION):
    """The lowest and highest threshold, as shares of VDD, of the configuration's vm row."""
    path = Path(path)
    row = spec_row(path, ROW, FIGURE, ThresholdError)
    limits = []
    for key in ("min", "max"):
        if key not in row:
            raise ThresholdError(f"{path}: [[spec]] {ROW} has no {key}")
        value = row[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ThresholdError(f"{path}: [[spec]] {ROW} {key} = {value!r} is not a number")
        limits.append(float(value))
    low, high = limits
    if low > high:
        raise ThresholdError(f"{path}: [[spec]] {ROW} has min {low:g} above max {high:g}")
    return low, high


def judge(ratio, low, high):
    return low <= ratio <= high


def inverter(cell):
    """The input and output pin of a cell that the manifest makes an inverter, or an error."""
    inputs = [pin for pin in cell.signal_pins if pin.direction == "input"]
    outputs = [pin for pin in cell.signal_pins if pin.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or len(cell.signal_pins) != 2:
        raise ThresholdError(f"{cell.name} is not an inverter: it has {len(inputs)} inputs, "
                             f"{len(outputs)} outputs and {len(cell.signal_pins)} signal pins")
    pin, output = inputs[0], outputs[0]
    try:
        function = Function(output.function)
        inverting = (function.pins == [pin.name]
                     and function({pin.name: False}) and not function({pin.name: True}))
    except FunctionError as error:
        raise ThresholdError(f"{cell.name}: {error}") from None
    if not inverting:
        raise ThresholdError(f"{cell.name} is not an inverter: {output.name} = {output.function}")
    return pin.name, output.name


def deck(cell, corner, netlist):
    # The output is tied to the input, so the operating point is the input
    # voltage at which the two are equal, with no sweep step to interpolate.
    pin, output = inverter(cell)
    lines = [
        decks.header(f"{cell.name} threshold at {corner.name}", netlist, corner),
        decks.instance(cell),
        f"Vfeedback {output} {pin} 0\n",
    ]
    commands = ["op", f"let threshold = v({pin})", 'echo "result threshold = $&threshold"']
    return "".join(lines) + "\n" + decks.control(commands)


def measure(cell, corner, netlist, folder, ngspice_command="ngspice"):
    """The threshold of the inverter in netlist at corner, as a share of VDD, run in folder."""
    text = deck(cell, corner, netlist)
    subcircuit_with_ports(netlist, cell.name, cell.ports)
    figures = ngspice.run(text, folder, ["threshold"], ngspice_command)
    return figures["threshold"] / corner.vdd


def thresholds(name, corner_names=None, extracted=EXTRACTED, runs=RUNS,
               specification=corners.SPECIFICATION, manifest=None):
    """The threshold of one inverter at each named corner, or at every corner of the specification."""
    library = load(manifest) if manifest else load()
    if name not in library:
        raise ThresholdError(f"unknown cell {name}")
    cell = library[name]
    known = corners.load(specification)
    picked = corners.pick(known, corner_names) if corner_names else list(known.values())
    netlist = Path(extracted) / f"{cell.name}.spice"
    return {corner.name: measure(cell, corner, netlist, Path(runs) / corner.name / cell.name)
            for corner in picked}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.characterise.threshold")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--configuration", default=str(CONFIGURATION))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--runs", default=str(RUNS))
    arguments = parser.parse_args(argv)
    try:
        low, high = window(arguments.configuration)
        ratios = thresholds(arguments.cell, arguments.corners, arguments.extracted, arguments.runs)
    except (ThresholdError, CornerError, SimulationError, KitError, ManifestError, NetlistError) as error:
        print(f"idsel.characterise.threshold: {error}", file=sys.stderr)
        return 1

    print(f"threshold  {arguments.cell}, window {low:g} to {high:g} VDD")
    width = max(len(name) for name in ratios)
    outside = []
    for name, ratio in ratios.items():
        verdict = "pass" if judge(ratio, low, high) else "outside"
        print(f"  {name:<{width}}  {ratio:.4f} VDD  {verdict}")
        if verdict != "pass":
            outside.append(name)
    if outside:
        print(f"idsel.characterise.threshold: {arguments.cell} leaves the window at {', '.join(outside)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
