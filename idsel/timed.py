# ----------------------------------------------------------------------
# timed.py  Runs one make step and records its time
# ----------------------------------------------------------------------

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/times.txt")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2:
        print("usage: python -m idsel.timed STEP COMMAND ...", file=sys.stderr)
        return 2
    step, command = argv[0], argv[1:]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except FileNotFoundError:
        print(f"idsel.timed: {step}: no command {command[0]}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    line = f"time  {step:12s} wall {wall:8.1f} s  cpu {cpu:8.1f} s  exit {status}"
    print(line, flush=True)
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("a") as log:
        log.write(line + os.linesep)
    return status


if __name__ == "__main__":
    sys.exit(main())
