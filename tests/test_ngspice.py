# ------------------------------------------------------------------------------
# test_ngspice.py    tests of the ngspice runner and table reader
# ------------------------------------------------------------------------------

from pathlib import Path
import os

import pytest

from brosize import compare, devices
from brosize.ngspice import SimulationError, corner_lines, read_table, run_deck

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "compare"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COLUMNS  = ["v-sweep", "ron_low", "ron_mid", "ron_high"]

# The kit has no model of this name, so ngspice refuses the deck
BROKEN = ("broken deck\nXq d g s b nokit_model w=1u l=1u\nvd d 0 dc 1\n"
          ".control\nset num_threads=1\nop\n.endc\n.end\n")

# ------------------------------------------------------------------------------
# Corners and arguments
# ------------------------------------------------------------------------------


def test_corner_lines():
    lines = corner_lines({"process": "ss", "cap": "wcs", "temp": 85.0, "vdd": 3.3})
    assert lines == [".lib cornerMOShv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp 85"]


@pytest.mark.parametrize("command", [compare.main, devices.main])
@pytest.mark.parametrize("jobs", ["0", "-2", "two"])
def test_jobs_below_one_are_refused(tmp_path, capsys, command, jobs):
    with pytest.raises(SystemExit) as exit:
        command(["--jobs", jobs, "--run-dir", str(tmp_path)])
    assert exit.value.code == 2
    assert "--jobs: must be 1 or more" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())

# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------


def test_ron_table_reads():
    table = read_table(CASES / "ron.txt", COLUMNS, rows=1)
    assert table["ron_mid"][0] == pytest.approx(2640.692872)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_table(tmp_path / "waves.txt", compare.WAVE_COLUMNS)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("2.640692872e+03", "2.64O692872e+03"),
    lambda text: text.replace("2.640692872e+03", "nan"),
    lambda text: text.replace("ron_mid", "ron_middle"),
    lambda text: text.replace("  2.670037158e+03", ""),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, edit):
    path = tmp_path / "ron.txt"
    path.write_text(edit((CASES / "ron.txt").read_text()))
    with pytest.raises(SimulationError):
        read_table(path, COLUMNS, rows=1)


def test_table_that_is_not_text_fails(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_bytes((CASES / "ron.txt").read_bytes().replace(b"ron_mid", b"ron_\xffmid"))
    with pytest.raises(SimulationError, match="not a text file"):
        read_table(path, COLUMNS, rows=1)


@pytest.mark.parametrize("times", [("0", "2e-9", "1e-9"), ("0", "1e-9", "1e-9")])
def test_time_that_does_not_rise_fails(tmp_path, times):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n" + "".join(f"{time} 1.5\n" for time in times))
    with pytest.raises(SimulationError, match="time"):
        read_table(path, ["time", "v(a)"])

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def test_missing_ngspice_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="not on PATH"):
        run_deck(tmp_path / "run", "bad.sp", BROKEN, PDK_ROOT, ngspice="ngspice-that-is-not-installed")


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(SimulationError, match="error|exited"):
        run_deck(tmp_path / "run", "bad.sp", BROKEN, PDK_ROOT)


def test_run_of_a_deck_that_ngspice_refuses(tmp_path):
    with pytest.raises(SimulationError, match="ngspice (exited|reported)"):
        run_deck(tmp_path / "run", "deck.sp", BROKEN, PDK_ROOT)
    assert (tmp_path / "run" / "run.log").is_file()
