# ----------------------------------------------------------------------
# files.py  Files written under a temporary name
# ----------------------------------------------------------------------

import os
import tempfile
import tomllib
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path):
    """A unique temporary name beside path, renamed to path when the block ends without error."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=path.name + ".", suffix=".part", dir=path.parent)
    os.close(handle)
    try:
        yield partial
        os.chmod(partial, 0o644)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def read_toml(path, error, missing):
    """The tables of a TOML file; a missing or unreadable file raises error with its own words."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except FileNotFoundError:
        raise error(f"{missing} {path}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"cannot read {path}: {problem}") from None


def spec_row(path, name, figure, error):
    """The one [[spec]] row of a sign-off configuration with this name, which must judge figure."""
    path = Path(path)
    configuration = read_toml(path, error, "no configuration")
    rows = [row for row in configuration.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if not rows:
        raise error(f"{path} has no [[spec]] row named {name}")
    if len(rows) > 1:
        raise error(f"{path} has {len(rows)} [[spec]] rows named {name}")
    row, = rows

    # A limit of another figure or unit would judge this one wrongly.
    if row.get("figure") != figure:
        raise error(f"{path}: [[spec]] {name} judges {row.get('figure')!r}, not {figure}")
    return row
