# ----------------------------------------------------------------------
# verilog.py  Cell models read through Yosys, against the manifest
# ----------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from idsel.manifest import ManifestError, load


class VerilogError(RuntimeError):
    pass


def modules(paths, yosys="yosys"):
    """Each module of the files with its ports and their directions, as Yosys reads them."""
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_file():
            raise VerilogError(f"no Verilog model {path}")
    with tempfile.TemporaryDirectory(prefix="idsel-verilog.") as folder:
        output = Path(folder) / "modules.json"
        script = Path(folder) / "read.ys"
        script.write_text("".join(f'read_verilog "{path.resolve()}"\n' for path in paths)
                          + f'write_json "{output}"\n')
        try:
            result = subprocess.run([yosys, "-q", "-s", str(script)], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise VerilogError(f"Yosys is not installed ({yosys} not found)") from None
        if result.returncode != 0 or not output.is_file():
            printed = (result.stdout + result.stderr).strip().splitlines()
            errors = [line for line in printed if "ERROR" in line] or printed[-1:] or ["no output"]
            raise VerilogError(f"Yosys cannot read {', '.join(map(str, paths))}: {errors[0]}")
        design = json.loads(output.read_text())
    return {name: {port: entry["direction"] for port, entry in module["ports"].items()}
            for name, module in design["modules"].items()}


def compare(cell, found):
    """Faults of a model's modules against the manifest's signal pins of cell."""
    faults = []
    if list(found) != [cell.name]:
        return [f"{cell.name}: the model defines {', '.join(sorted(found)) or 'no module'}, "
                f"not just module {cell.name}"]
    ports = found[cell.name]
    pins = {pin.name: pin.direction for pin in cell.signal_pins}
    for name, direction in pins.items():
        if name not in ports:
            faults.append(f"{cell.name}: the model has no port {name}")
        elif ports[name] != direction:
            faults.append(f"{cell.name}: the model makes {name} an {ports[name]}, the manifest an {direction}")
    for name in ports:
        if name not in pins:
            faults.append(f"{cell.name}: the model's port {name} is no signal pin of the manifest")
    return faults


def check(cells, folder=Path("cells")):
    faults = []
    for cell in cells:
        faults += compare(cell, modules([Path(folder) / f"{cell.name}.v"]))
    if faults:
        raise VerilogError("; ".join(faults))
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.verilog")
    parser.add_argument("action", choices=["check"])
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        library = load()
        unknown = [name for name in arguments.cells if name not in library]
        if unknown:
            raise VerilogError(f"unknown cell {', '.join(unknown)}")
        check([library[name] for name in arguments.cells])
    except (ManifestError, VerilogError) as error:
        print(f"idsel.verilog: {error}", file=sys.stderr)
        return 1
    print(f"verilog  {len(arguments.cells)} models agree with the manifest")
    return 0


if __name__ == "__main__":
    sys.exit(main())
