# ----------------------------------------------------------------------
# corners.py  Corners of the locked specification
# ----------------------------------------------------------------------

from dataclasses import dataclass, replace
from pathlib import Path

from idsel.files import read_toml
from idsel.kit import KIT

SPECIFICATION = Path("signoff") / "idsel.limits.toml"
PROCESSES     = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    vdd:         float
    temperature: float
    liberty:     Path
    header:      Path = None

    @property
    def library(self):
        """The Liberty library name, which is its file's stem."""
        return self.liberty.stem


def _corner(entry):
    if not isinstance(entry, dict):
        raise CornerError(f"corner {entry!r} is not a table")
    name = entry.get("name")
    if not isinstance(name, str):
        raise CornerError(f"corner {entry!r} has no name")
    process = entry.get("process")
    if process not in PROCESSES:
        raise CornerError(f"corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CornerError(f"corner {name}: {key} = {value!r} is not a number")
        values[key] = float(value)
    libraries = entry.get("lib")
    if not isinstance(libraries, list) or len(libraries) != 1 or not isinstance(libraries[0], str):
        raise CornerError(f"corner {name}: lib names no single Liberty file")
    return Corner(name, process, values["vdd"], values["temp"], Path(libraries[0]))


def load(path=SPECIFICATION, kit=KIT):
    """The specification's corners by name, in its order, for the kit the project is built for."""
    path = Path(path)
    specification = read_toml(path, CornerError, "no specification")
    if specification.get("kit") != kit:
        raise CornerError(f"{path} is for kit {specification.get('kit')!r}, not {kit}")
    corners = {}
    for entry in specification.get("corner", []):
        corner = _corner(entry)
        if corner.name in corners:
            raise CornerError(f"corner {corner.name} is given twice in {path}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def pick(corners, names):
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"corner {', '.join(unknown)} is not in the specification "
                          f"({', '.join(corners)})")
    return [corners[name] for name in names]


def from_signoff(environment, error, specification=SPECIFICATION):
    """The specification's corner that signoff names in a bench's environment, with signoff's own model header.

    A missing or unreadable variable, and a supply or temperature that is
    not the specification's, raise error.
    """
    try:
        name, header = environment["SIGNOFF_CORNER"], environment["SIGNOFF_HEADER"]
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise error(f"signoff did not set {missing.args[0]}") from None
    except ValueError as problem:
        raise error(f"signoff's corner does not read: {problem}") from None
    corner, = pick(load(specification), [name])
    if (vdd, temperature) != (corner.vdd, corner.temperature):
        raise error(f"signoff's corner {name} is {vdd:g} V and {temperature:g} C, the specification's "
                    f"{corner.vdd:g} V and {corner.temperature:g} C")
    return replace(corner, header=Path(header))
