# ----------------------------------------------------------------------
# views.py  Checks and installs the built views of the cells
# ----------------------------------------------------------------------

import argparse
import shutil
import sys
from contextlib import ExitStack
from pathlib import Path

import klayout.db as db

from idsel.files import replacing
from idsel.lef import GENERATED, SITE, site_lef
from idsel.netlist import NetlistError, subcircuit
from idsel.template import TEMPLATE

HEADER = GENERATED.split("{source}")[0]


class ViewError(RuntimeError):
    pass


def _text(path):
    if not path.is_file():
        raise ViewError(f"no built LEF {path}")
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise ViewError(f"built LEF {path} is not UTF-8 text") from None


def site_whole(path):
    if _text(path) != site_lef(TEMPLATE):
        raise ViewError(f"built LEF {path} is not the site that idsel/lef.py writes")
    return path


def cell_whole(path, cell):
    """A built LEF with the writer's header, from which KLayout reads the cell's macro alone."""
    text = _text(path)
    if not text.startswith(HEADER):
        raise ViewError(f"built LEF {path} lacks the header of idsel/lef.py")
    if text.rstrip().splitlines()[-1:] != ["END LIBRARY"]:
        raise ViewError(f"built LEF {path} is cut short before END LIBRARY")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"built LEF {path} cannot be read: {error}") from None
    macros = sorted(each.name for each in layout.each_cell())
    if macros != [cell]:
        raise ViewError(f"built LEF {path} holds macros {macros}, not just {cell}")
    return path


def install_lef(cells, built=Path("build/lef"), committed=Path("lef")):
    """Copy the site and every cell's LEF, or nothing if one of them is not whole."""
    sources = [site_whole(built / f"{SITE}.lef")]
    sources += [cell_whole(built / f"{name}.lef", name) for name in cells]

    # Stage every copy before the first rename, so that a failed copy leaves
    # all the committed views as they were.
    with ExitStack() as stack:
        for source in sources:
            shutil.copyfile(source, stack.enter_context(replacing(committed / source.name)))
    return [committed / source.name for source in sources]


def check_extracted(cells, folder=Path("build/extracted")):
    """Every cell has the netlist that signoff extract writes, with its subcircuit whole."""
    for name in cells:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise ViewError(f"{name}: missing extracted netlist {path}; run signoff extract")
        try:
            subcircuit(path, name)
        except NetlistError as error:
            raise ViewError(f"{name}: {error}") from None
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.views")
    parser.add_argument("action", choices=["install-lef", "extracted"])
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "install-lef":
            for path in install_lef(arguments.cells):
                print(f"lef  {path}")
        else:
            check_extracted(arguments.cells)
            print(f"extracted netlists of {len(arguments.cells)} cells")
    except ViewError as error:
        print(f"idsel.views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
