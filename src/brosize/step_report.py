# ------------------------------------------------------------------------------
# step_report.py    one report line a step-study run
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path
import argparse
import re
import sys

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURES = ("vgs_track_v", "settle_uv", "hold_change_uv")
M1          = "x1.xm1"
HEADER      = ("corner", "case", "margin_mv", "worst_pair", "run_ns", "m1_gd_mv", "m1_gd_ns",
               "vgs_v", "settle_uv", "hold_change_uv")
TITLES      = ("pairs beyond the HV maximum for more than 1 ns",
               "device        pair     start_ns  duration_ns    peak_v  excess_mv")


class ReportError(ValueError):
    pass


@dataclass
class Run:
    device:   str
    pair:     str
    start:    float
    duration: float
    excess:   float


# ------------------------------------------------------------------------------
# Checker output
# ------------------------------------------------------------------------------

def read_pairs(text):
    """Margin, worst sustained pair and the runs beyond the limit."""
    lines = text.splitlines()
    margin = sustained = None
    for line in lines:
        if line.startswith("margin_mv"):
            match = re.fullmatch(rf"margin_mv\s*=\s*({NUMBER})", line.strip())
            if not match:
                raise ReportError(f"unreadable margin line: {line!r}")
            margin = float(match.group(1))
        elif line.startswith("sustained"):
            fields = line.split()
            if len(fields) != 6:
                raise ReportError(f"unreadable sustained line: {line!r}")
            sustained = (fields[1], fields[2])
    if margin is None or sustained is None:
        raise ReportError("no margin_mv or sustained line in the checker output")

    try:
        top = lines.index(TITLES[0])
    except ValueError:
        raise ReportError("no table of pairs beyond the limit in the checker output") from None
    following = lines[top + 1].strip() if top + 1 < len(lines) else ""
    if following == "none":
        return margin, sustained, []
    if following.split() != TITLES[1].split():
        raise ReportError("the table of pairs beyond the limit has no header")

    runs = []
    for line in lines[top + 2:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != 6:
            raise ReportError(f"unreadable run line: {line!r}")
        try:
            runs.append(Run(fields[0], fields[1], float(fields[2]), float(fields[3]), float(fields[5])))
        except ValueError:
            raise ReportError(f"unreadable run line: {line!r}") from None
    else:
        raise ReportError("the table of pairs beyond the limit is not closed")
    return margin, sustained, runs


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def read_log(text):
    """The figures that step.sp prints; the last printing of each counts."""
    figures = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in LOG_FIGURES:
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unreadable figure line: {line!r}")
        figures[name] = float(match.group(1))
    missing = [name for name in LOG_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the ngspice log")
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_line(corner, case, pairs_text, log_text):
    margin, (device, pair), runs = read_pairs(pairs_text)
    figures = read_log(log_text)
    longest = max((run.duration for run in runs if (run.device, run.pair) == (device, pair)), default=0.0)
    m1 = max((run for run in runs if (run.device, run.pair) == (M1, "gd")),
             key=lambda run: run.excess, default=None)
    m1_excess, m1_duration = (m1.excess, m1.duration) if m1 else (0.0, 0.0)
    return (f"{corner:<8} {case:<10} {margin:10.3f} {device + ' ' + pair:<16} {longest:9.1f} "
            f"{m1_excess:12.3f} {m1_duration:9.1f} {figures['vgs_track_v']:9.3f} "
            f"{figures['settle_uv']:12.1f} {figures['hold_change_uv']:14.1f}")


def header_line():
    return ("{:<8} {:<10} {:>10} {:<16} {:>9} {:>12} {:>9} {:>9} {:>12} {:>14}".format(*HEADER))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.step_report",
                                     description="Report of the step study, one line a run folder.")
    parser.add_argument("title")
    parser.add_argument("runs", nargs="+", help="run folders named VARIANT-CORNER-CASE")
    args = parser.parse_args(argv)

    lines = [args.title, header_line()]
    try:
        for folder in map(Path, args.runs):
            words = folder.name.split("-")
            if len(words) != 3:
                raise ReportError(f"run folder {folder} is not named VARIANT-CORNER-CASE")
            for name in ("terminal_pairs.txt", "run.log"):
                if not (folder / name).is_file():
                    raise ReportError(f"no {name} in {folder}")
            lines.append(report_line(words[1], words[2], (folder / "terminal_pairs.txt").read_text(),
                                     (folder / "run.log").read_text()))
    except ReportError as error:
        print(f"step report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
