# ------------------------------------------------------------------------------
# test_step_report.py    tests of the step-study report
# ------------------------------------------------------------------------------

import pytest

from brosize.step_report import ReportError, main, read_log, read_pairs, report_line

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

HEAD = """margin_mv            =     -4.063
peak_margin_mv       =  -1843.263
model_card_margin_mv =  -3543.263

worst       device        pair    level_v  limit_v    time_ns
sustained   {device:<14}{pair:<6}   3.304    3.300      0.002
instant     x1.xms        ds        5.143    3.300   1002.550
model card  x1.xms        db        5.143    1.600   1002.550

pairs beyond the HV maximum for more than 1 ns
"""
TABLE = "device        pair     start_ns  duration_ns    peak_v  excess_mv\n"
TAIL = """
device        model         d           g           s           b            sustained_v  instant_v
x1.xm1        sg13_hv_nmos  vout        x1.gate     vin         x1.pwsw            3.065      3.098
"""
LOG = """vgs_track_v         =  3.123000e+00
settle_uv           =  -9.000000e-07
hold_change_uv = -3.051234e+02
vgs_track_v = 3.123000e+00
settle_uv = -9.00000e-01
gate_peak_v = 6.100000e+00
"""


def run(device, pair, start, duration, excess):
    return f"{device:<14}{pair:<6}{start:11.3f}{duration:13.3f}{3.3 + excess / 1e3:10.4f}{excess:11.3f}\n"


def checker(runs, device="x1.xmpt", pair="gd"):
    return HEAD.format(device=device, pair=pair) + (TABLE + "".join(runs) if runs else "none\n") + TAIL


def fields(line):
    return line.split()

# ------------------------------------------------------------------------------
# Greatest values, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_longest_run_of_the_worst_pair(order):
    runs = [run("x1.xmpt", "gd", 0, 5.0, 20.0), run("x1.xmpt", "gd", 500, 9.0, 0.2),
            run("x1.xmpb", "gd", 0, 40.0, 17.0)][::order]
    line = report_line("tt", "up2p7", checker(runs), LOG)
    assert fields(line)[3:6] == ["x1.xmpt", "gd", "9.0"]


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_m1_excess_with_its_own_run(order):
    runs = [run("x1.xm1", "gd", 750, 22.6, 255.972), run("x1.xm1", "gd", 250, 30.0, 12.5),
            run("x1.xm1", "gb", 750, 50.0, 900.0)][::order]
    line = report_line("ss_hot", "up2p7c8", checker(runs, "x1.xm1", "gd"), LOG)
    assert fields(line)[6:8] == ["255.972", "22.6"]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_no_runs_reads_zero_for_m1_and_the_run():
    line = report_line("tt", "flat2p0", checker([]), LOG)
    assert fields(line) == ["tt", "flat2p0", "-4.063", "x1.xmpt", "gd", "0.0", "0.000", "0.0",
                            "3.123", "-0.9", "-305.1"]


def test_last_printing_of_a_figure_counts():
    assert read_log(LOG)["settle_uv"] == pytest.approx(-0.9)


def test_margin_and_worst_pair():
    margin, worst, runs = read_pairs(checker([run("x1.xmd", "gd", 791, 1.4, 2.9)], "x1.xmd", "gd"))
    assert (margin, worst, len(runs), runs[0].excess) == (-4.063, ("x1.xmd", "gd"), 1, 2.9)

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    checker([]).replace("margin_mv            =     -4.063\n", ""),
    checker([]).replace("-4.063", "-4.O63"),
    checker([]).replace("sustained   x1.xmpt       gd  ", "sustained   x1.xmpt"),
    checker([]).replace("pairs beyond the HV maximum for more than 1 ns\n", ""),
    checker([run("x1.xmpt", "gd", 0, 5.0, 20.0)]).replace("device        pair     start_ns", "device start"),
    checker([run("x1.xmpt", "gd", 0, 5.0, 20.0)]).replace("   5.000", "   five "),
    checker([run("x1.xmpt", "gd", 0, 5.0, 20.0)]).split("\n\ndevice        model")[0],
    ""])
def test_garbled_checker_output_fails(text):
    with pytest.raises(ReportError):
        read_pairs(text)


@pytest.mark.parametrize("text", [
    LOG.replace("hold_change_uv = -3.051234e+02\n", ""),
    LOG.replace("vgs_track_v = 3.123000e+00", "vgs_track_v = nan"),
    LOG.replace("settle_uv = -9.00000e-01", "settle_uv = "),
    ""])
def test_garbled_log_fails(text):
    with pytest.raises(ReportError):
        read_log(text)


def test_command_reports_a_folder(tmp_path, capsys):
    folder = tmp_path / "schematic-tt-up0p46"
    folder.mkdir()
    (folder / "terminal_pairs.txt").write_text(checker([]))
    (folder / "run.log").write_text(LOG)
    assert main(["title", str(folder)]) == 0
    assert fields(capsys.readouterr().out.splitlines()[2])[:3] == ["tt", "up0p46", "-4.063"]


@pytest.mark.parametrize("name, files", [("schematic-tt-up0p46", ["terminal_pairs.txt"]),
                                         ("schematic-tt-up0p46", ["run.log"]),
                                         ("schematic-tt", ["terminal_pairs.txt", "run.log"])])
def test_command_fails_on_a_missing_file_or_name(tmp_path, name, files):
    folder = tmp_path / name
    folder.mkdir()
    for file in files:
        (folder / file).write_text(checker([]) if file == "terminal_pairs.txt" else LOG)
    assert main(["title", str(folder)]) == 1
