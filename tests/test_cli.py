# ------------------------------------------------------------------------------
# test_cli.py    tests of the brosize command line
# ------------------------------------------------------------------------------

from pathlib import Path
import argparse
import json
import os

import pytest

from brosize import cli
from brosize.engine import DESIGN

CASES = Path(__file__).parent / "cases" / "cli"

FLAGS = ["--resolution", "--input-range", "--sampling-cap", "--sample-rate", "--track-window",
         "--input-frequency", "--jitter", "--supply", "--corner", "--ron-fraction", "--max-loss",
         "--sfdr-target", "--pretrack", "--edges", "--devices", "--cell", "--clock-generator",
         "--isolated-nmos", "--wiring", "--gate-wiring", "--output"]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def size(tmp_path, capsys, *flags):
    """Exit status and standard error of brosize size run in this process."""
    output = tmp_path / "sampler.json"
    status = cli.main(["size", *flags, "--output", str(output)])
    captured = capsys.readouterr()
    return status, captured.err, output


def refused(tmp_path, capsys, *flags):
    """Standard error of a run that must stop with brosize: error and write nothing."""
    status, error, output = size(tmp_path, capsys, *flags)
    assert status != 0, f"brosize size {' '.join(flags)} was accepted"
    assert error.startswith("brosize: error: "), error
    assert not output.exists()
    return error


def rejected(capsys, *flags):
    """Standard error of a run that argparse must turn down."""
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", *flags, "--output", os.devnull])
    assert stop.value.code != 0
    return capsys.readouterr().err


# ------------------------------------------------------------------------------
# Help
# ------------------------------------------------------------------------------


def test_help_names_every_flag(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    missing = [flag for flag in FLAGS if flag not in text]
    assert not missing, f"help lacks {missing}"


def test_help_lists_no_other_flag():
    commands = next(action for action in cli.parser()._actions if action.dest == "command")
    options = {option for action in commands.choices["size"]._actions for option in action.option_strings}
    assert options == set(FLAGS) | {"-h", "--help"}


def test_console_script_help(run_brosize):
    result = run_brosize("size", "--help", timeout=60)
    assert result.returncode == 0, result.stderr
    assert "--sampling-cap" in result.stdout


# ------------------------------------------------------------------------------
# SI prefixes
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("unit, text, value", [
    ("F",      "4p",     4e-12),
    ("F",      "4pF",    4e-12),
    ("F",      "4 pF",   4e-12),
    ("F",      "0.5f",   0.5e-15),
    ("s",      "250n",   250e-9),
    ("s",      "250ns",  250e-9),
    ("s",      "2m",     2e-3),
    ("s",      "1e-9",   1e-9),
    ("S/s|Hz", "2meg",   2e6),
    ("S/s|Hz", "2MHz",   2e6),
    ("S/s|Hz", "2M",     2e6),
    ("S/s|Hz", "2MS/s",  2e6),
    ("S/s|Hz", "2megHz", 2e6),
    ("S/s|Hz", "1.5k",   1.5e3),
    ("V",      "3.3",    3.3),
    ("V",      "-4",     -4.0),
    ("",       "0.65",   0.65),
])
def test_quantity_reads_prefixes(unit, text, value):
    assert cli.quantity(unit)(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("unit, text", [
    ("F",      "4x"),
    ("F",      "4pV"),
    ("F",      "p4"),
    ("F",      ""),
    ("F",      "4..2p"),
    ("S/s|Hz", "2MV"),
    ("s",      "250 n s s"),
])
def test_quantity_refuses_garbled_numbers(unit, text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.quantity(unit)(text)


# ------------------------------------------------------------------------------
# Inputs outside their range
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("flags, message", [
    (["--sampling-cap=-4p"],               "sampling capacitance must be a positive number"),
    (["--sampling-cap", "0"],              "sampling capacitance must be a positive number"),
    (["--sample-rate=-2meg"],              "sample rate must be a positive number"),
    (["--sample-rate", "0"],               "sample rate must be a positive number"),
    (["--track-window=-250n"],             "track window must be a positive number"),
    (["--track-window", "0"],              "track window must be a positive number"),
    (["--jitter=-1p"],                     "jitter must be a positive number"),
    (["--jitter", "0"],                    "jitter must be a positive number"),
    (["--supply=-3.3"],                    "supply must be a positive number"),
    (["--gate-wiring=-1f"],                "gate wiring must be 0 F or more"),
    (["--track-window", "500e-9"],         "is not shorter than the 500 ns period"),
    (["--track-window", "501n"],           "is not shorter than the 500 ns period"),
    (["--resolution", "3"],                "outside 4 to 20 bits"),
    (["--resolution", "21"],               "outside 4 to 20 bits"),
    (["--input-range", "3.0", "0.3"],      "input range 3 to 0.3 V is empty"),
    (["--input-range", "1.5", "1.5"],      "input range 1.5 to 1.5 V is empty"),
    (["--input-range", "-0.1", "3.0"],     "input range low end must be"),
    (["--input-frequency", "1meg"],        "not below half the sample rate"),
    (["--pretrack", "235n"],               "leave nothing of the 250 ns track window"),
    (["--ron-fraction", "0.5499"],         "outside 0.55 to 0.75"),
    (["--ron-fraction", "0.7501"],         "outside 0.55 to 0.75"),
    (["--max-loss", "0"],                  "outside 0 to 0.5"),
    (["--max-loss", "0.5"],                "outside 0 to 0.5"),
    (["--sfdr-target", "19.99"],           "outside 20 to 160 dB"),
    (["--sfdr-target", "160.01"],          "outside 20 to 160 dB"),
    (["--sampling-cap", "7.99p"],          "above the 8 pF of one cap_cmim"),
])
def test_out_of_range_input_is_refused(tmp_path, capsys, flags, message):
    assert message in refused(tmp_path, capsys, *flags)


# ------------------------------------------------------------------------------
# Garbled numbers
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("flags, message", [
    (["--sampling-cap", "4x"],         "'4x' is not a number in F"),
    (["--track-window", "250nF"],      "'250nF' is not a number in s"),
    (["--resolution", "12.5"],         "'12.5' is not a whole number"),
    (["--input-range", "0.3"],         "expected 2 arguments"),
    (["--jitter"],                     "expected one argument"),
    (["--speed", "2meg"],              "unrecognized arguments: --speed"),
])
def test_garbled_argument_is_rejected(capsys, flags, message):
    error = rejected(capsys, *flags)
    assert "error:" in error and message in error, error


def test_console_script_exit_status(tmp_path, run_brosize):
    output = tmp_path / "sampler.json"
    result = run_brosize("size", "--resolution", "21", "--output", str(output), timeout=60)
    assert result.returncode == 2
    assert result.stderr.startswith("brosize: error: resolution 21 bits"), result.stderr
    assert not output.exists()


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------


def test_missing_device_table(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--devices", str(tmp_path / "devices.json"))
    assert "device table" in error and "is missing" in error


def test_truncated_device_table(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--devices", str(CASES / "devices_truncated.json"))
    assert "devices_truncated.json is garbled" in error


def test_device_table_lacking_a_figure(tmp_path, capsys, devices_file):
    table = json.loads((DESIGN / "devices.json").read_text())
    del table["corners"]["ss_hot"]["pmos"]["vth_v"]
    path = devices_file(table)
    assert "ss_hot pmos lacks vth_v" in refused(tmp_path, capsys, "--devices", str(path))


def test_device_table_of_the_wrong_shape(tmp_path, capsys, devices_file):
    path = devices_file([1, 2, 3])
    assert "device table" in refused(tmp_path, capsys, "--devices", str(path))


def test_corner_the_table_lacks(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--corner", "tt", "--corner", "nokit")
    assert "corner nokit is not in the device table" in error


def test_missing_cell_file(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--cell", str(tmp_path / "cell.toml"))
    assert "cell file" in error and "is missing" in error


def test_garbled_cell_file(tmp_path, capsys):
    text = (DESIGN / "cell.toml").read_text()
    path = tmp_path / "cell.toml"
    path.write_text(text.replace('"pwsw", 0.7, 0.6, 2]', '"pwsw", "wide", 0.6, 2]', 1))
    assert path.read_text() != text
    assert "is garbled" in refused(tmp_path, capsys, "--cell", str(path))


@pytest.mark.parametrize("flag", ["--clock-generator", "--isolated-nmos"])
def test_missing_hand_table(tmp_path, capsys, flag):
    error = refused(tmp_path, capsys, flag, str(tmp_path / "hand.toml"))
    assert "hand table" in error and "is missing" in error


def test_hand_table_of_another_cell(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--isolated-nmos", str(DESIGN / "clock_generator.toml"))
    assert "holds clock_generator, not isolated_nmos" in error


def test_missing_wiring_table(tmp_path, capsys):
    error = refused(tmp_path, capsys, "--wiring", str(tmp_path / "wiring.toml"))
    assert "wiring.toml" in error


# ------------------------------------------------------------------------------
# Standard output
# ------------------------------------------------------------------------------


def test_module_writes_json_to_standard_output(tmp_path, run_brosize):
    flags = ["--corner", "tt", "--corner", "ss_hot", "--jitter", "2ps"]
    result = run_brosize("size", *flags, "--output", "-", module=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads(result.stdout)
    assert record["specification"]["corners"] == ["tt", "ss_hot"]
    assert record["specification"]["jitter_s"] == pytest.approx(2e-12)
    assert record["jitter"]["rms_s"] == pytest.approx(2e-12)
    assert "--jitter 2e-12 --corner tt --corner ss_hot" in record["command"]
    assert set(record["corners"]) == {"tt", "ss_hot"}
    assert not list(tmp_path.iterdir())
