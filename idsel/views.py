# ----------------------------------------------------------------------
# views.py  Checks and installs the built views of the cells
# ----------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from idsel.lef import SITE


class ViewError(RuntimeError):
    pass


def _lef_whole(path):
    if not path.is_file():
        raise ViewError(f"no built LEF {path}")
    text = path.read_text()
    if not text.rstrip().endswith("END LIBRARY"):
        raise ViewError(f"built LEF {path} is cut short")
    return path


def install_lef(cells, built=Path("build/lef"), committed=Path("lef")):
    """Copy the site and every cell's LEF, or nothing if one is missing or cut short."""
    sources = [_lef_whole(built / f"{name}.lef") for name in [SITE] + list(cells)]
    committed.mkdir(parents=True, exist_ok=True)
    for source in sources:
        partial = committed / (source.name + ".part")
        shutil.copyfile(source, partial)
    for source in sources:
        (committed / (source.name + ".part")).replace(committed / source.name)
    return [committed / source.name for source in sources]


def check_extracted(cells, folder=Path("build/extracted")):
    """Every cell has the netlist that signoff extract writes, with its subcircuit."""
    for name in cells:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise ViewError(f"{name}: missing extracted netlist {path}; run signoff extract")
        lines = [line.split() for line in path.read_text().lower().splitlines()]
        heads = [i for i, words in enumerate(lines) if words[:2] == [".subckt", name.lower()]]
        if not heads:
            raise ViewError(f"{name}: {path} holds no subcircuit {name}")
        if not any(words[:1] == [".ends"] for words in lines[heads[0]:]):
            raise ViewError(f"{name}: {path} is cut short before .ends")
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
