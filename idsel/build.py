# ----------------------------------------------------------------------
# build.py  Layout build of the library's cells
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from idsel.cells import GENERATORS
from idsel.devices import DeviceError
from idsel.layout import LayoutError
from idsel.template import TemplateError


class BuildError(RuntimeError):
    pass


def build_cell(name, root=Path(".")):
    root = Path(root)
    if name not in GENERATORS:
        raise BuildError(f"unknown cell {name}; the library has {', '.join(GENERATORS)}")
    schematic = root / "cells" / f"{name}.spice"
    if not schematic.is_file():
        raise BuildError(f"{name}: missing schematic {schematic}")
    draw, parameters = GENERATORS[name]
    run_folder = root / "build" / "run" / "devices" / name
    cell = draw(name, run_folder, **parameters)
    return cell.write(root / "build" / "gds" / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.build")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells:
            print(f"gds  {build_cell(name)}")
    except (BuildError, DeviceError, LayoutError, TemplateError, OSError) as error:
        print(f"idsel.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
