# ----------------------------------------------------------------------
# test_timed.py  Wall and CPU time of a make step
# ----------------------------------------------------------------------

import re
import sys

from idsel import timed

LINE = re.compile(r"^time  (\S+)\s+wall\s+(\S+) s  cpu\s+(\S+) s  exit (\d+)$")

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"


def run(monkeypatch, tmp_path, capsys, *argv):
    monkeypatch.setattr(timed, "LOG", tmp_path / "times.txt")
    status = timed.main(list(argv))
    (line,) = capsys.readouterr().out.splitlines()
    step, wall, cpu, code = LINE.match(line).groups()
    assert (tmp_path / "times.txt").read_text().strip() == line
    return status, step, float(wall), float(cpu), int(code)


def test_sleep_takes_wall_time_only(monkeypatch, tmp_path, capsys):
    status, step, wall, cpu, code = run(monkeypatch, tmp_path, capsys, "sleep", "sleep", "0.6")
    assert (status, step, code) == (0, "sleep", 0)
    assert 0.5 <= wall < 2.0
    assert cpu < 0.3


def test_busy_loop_takes_cpu_time(monkeypatch, tmp_path, capsys):
    status, _, wall, cpu, _ = run(monkeypatch, tmp_path, capsys, "busy", sys.executable, "-c", BUSY)
    assert status == 0
    assert 0.5 <= cpu <= wall + 0.2


def test_failing_step_passes_its_status_on(monkeypatch, tmp_path, capsys):
    status, _, _, _, code = run(monkeypatch, tmp_path, capsys, "false", "false")
    assert status == code == 1


def test_unknown_command_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(timed, "LOG", tmp_path / "times.txt")
    assert timed.main(["unit", "nokit_simulator"]) == 127
    assert "no command nokit_simulator" in capsys.readouterr().err


def test_missing_command_is_refused(capsys):
    assert timed.main(["unit"]) == 2
    assert "usage" in capsys.readouterr().err
