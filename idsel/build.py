# ----------------------------------------------------------------------
# build.py  Layout build of the library's cells
# ----------------------------------------------------------------------

import argparse
import importlib
import shutil
import sys
import tempfile
from pathlib import Path

from idsel.devices import DeviceError
from idsel.kit import KitError
from idsel.layout import LayoutError
from idsel.manifest import MANIFEST, ManifestError, load
from idsel.template import TEMPLATE, TemplateError, check


class BuildError(RuntimeError):
    pass


def generator(cell):
    name = f"idsel.cells.{cell.generator}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise BuildError(f"{cell.name}: no generator idsel/cells/{cell.generator}.py") from None
    if not callable(getattr(module, "draw", None)):
        raise BuildError(f"{cell.name}: idsel/cells/{cell.generator}.py has no draw()")
    return module.draw


def build_cell(name, root=Path("."), cells=None):
    root = Path(root)
    cells = load(root / MANIFEST) if cells is None else cells
    if name not in cells:
        raise BuildError(f"unknown cell {name}; the library has {', '.join(cells)}")
    cell = cells[name]
    schematic = root / "cells" / f"{name}.spice"
    if not schematic.is_file():
        raise BuildError(f"{name}: missing schematic {schematic}")
    check(TEMPLATE)
    draw = generator(cell)

    # Draw in a run folder of this build's own. Two builds at once would
    # otherwise share Magic's device files. The folder stays if the build fails.
    runs = root / "build" / "run" / "devices"
    runs.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=runs))
    path = draw(cell, run_folder).write(root / "build" / "gds" / f"{name}.gds")
    shutil.rmtree(run_folder)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.build")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        cells = load()
        for name in arguments.cells:
            print(f"gds  {build_cell(name, cells=cells)}")
    except (BuildError, DeviceError, KitError, LayoutError, ManifestError, TemplateError, OSError) as error:
        print(f"idsel.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
