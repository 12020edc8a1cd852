# ----------------------------------------------------------------------
# ngspice.py  One ngspice process in its own run folder
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from idsel.kit import KIT, SPICEINIT, kit_file

# Every figure of a deck is echoed as "result NAME = VALUE". ngspice goes on
# after a failed measure and leaves the value empty, so an empty or missing
# value is a fault of the run, as is any line that starts "result" and does
# not read.
PREFIX = "result"
RESULT = re.compile(r"^result\s+([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$")
ERROR  = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|\bfailed!|simulation\(s\) aborted|doAnalyses")


class SimulationError(RuntimeError):
    pass


def figure(name, text):
    """The finite number that a printed figure holds."""
    try:
        number = float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text} is not a number") from None
    if not math.isfinite(number):
        raise SimulationError(f"{name} = {text} is not finite")
    return number


def results(text, expected):
    """The figures a run printed, each of the expected names present once and numeric."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SimulationError(f"ngspice error at output line {number}: {line.strip()}")
        if not line.startswith(PREFIX):
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"output line {number} does not read: {line.strip()}")
        name, text_value = match.groups()
        if not text_value:
            raise SimulationError(f"{name} has no value (a failed measure)")
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        found[name] = figure(name, text_value)
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise SimulationError(f"no value for {shown}")
    return found


def run(deck, folder, expected, ngspice="ngspice"):
    """Run deck in folder, which it owns, and give the expected figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise SimulationError(f"ngspice is not installed ({ngspice} not found)") from None
    output = process.stdout + process.stderr
    (folder / "ngspice.out").write_text(output)
    if process.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"ngspice exited with {process.returncode} in {folder}: {last[0]}")
    try:
        return results(output, expected)
    except SimulationError as error:
        raise SimulationError(f"{error} in {folder}") from None


# ----------------------------------------------------------------------
# Interactive session
# ----------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, with its circuit loaded once, fed run after run."""

    def __init__(self, deck, folder, ngspice="ngspice"):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(kit_file(SPICEINIT), self.folder / ".spiceinit")
        (self.folder / "deck.sp").write_text(deck)
        self.transients = 0
        self.log = (self.folder / "ngspice.out").open("w")
        self.marks = 0
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([ngspice, "-p", "deck.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError(f"ngspice is not installed ({ngspice} not found)") from None
        self.command(["set num_threads=1"], ())

    def command(self, lines, expected):
        """Send lines, read up to a mark echoed after them, and give the expected figures."""
        self.marks += 1
        mark = f"idsel_mark_{self.marks}"
        self.transients += sum(1 for line in lines if line.startswith("tran "))
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice stopped in {self.folder}") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise SimulationError(f"ngspice stopped before {mark} in {self.folder}")
            if line.strip() == mark:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        try:
            return results(text, expected)
        except SimulationError as error:
            raise SimulationError(f"{error} in {self.folder}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.stdin.close()
            self.process.stdout.read()
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False
