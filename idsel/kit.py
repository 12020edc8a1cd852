# ----------------------------------------------------------------------
# kit.py  Paths and layout rules of the SG13G2 kit
# ----------------------------------------------------------------------

import json
import os
from functools import lru_cache
from pathlib import Path

KIT        = "ihp-sg13g2"
TECHNOLOGY = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
MAGICRC    = Path("libs.tech") / "magic" / "ihp-sg13g2.magicrc"
SPICEINIT  = Path("libs.tech") / "ngspice" / ".spiceinit"


class KitError(RuntimeError):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT / relative
    if not path.is_file():
        raise KitError(f"the {KIT} kit has no {relative} under {root}")
    return path


@lru_cache(maxsize=None)
def _parameters(path):
    try:
        parameters = json.loads(Path(path).read_text(encoding="utf-8"))["techParams"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the rules in {path}: {error}") from None
    if not isinstance(parameters, dict):
        raise KitError(f"{path} holds no table of rules")
    return parameters


class Rules:
    """Values of the kit's technology file, looked up by layout rule name."""

    def __getitem__(self, rule):
        table = _parameters(str(kit_file(TECHNOLOGY)))
        value = table.get(rule.replace(".", "_"))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"the kit's technology file gives no value for rule {rule}")
        return float(value)


RULES = Rules()
