# ------------------------------------------------------------------------------
# flow.py    netlist, layout and extraction runs shared by the tests
# ------------------------------------------------------------------------------

from collections import Counter
from pathlib import Path
import os
import re
import shutil
import subprocess
import sys

ROOT     = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
DESIGN   = ROOT / "design"

sys.path.insert(0, str(ROOT / "layout"))

from schematic import micron  # noqa: E402


def run_netlist_rule(cell, folder, parameters=DESIGN / "parameters.json"):
    """The Makefile's own xschem recipe, run on xschem/CELL.sch into folder with a parameter file."""
    netlist = folder / f"{cell}.spice"
    rule = f"{netlist}: xschem/{cell}.sch $(PARAMETERS) xschem/brosize.tcl\n\t$(call xschem_netlist,)"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "--eval", rule, f"PARAMETERS={parameters}",
                             str(netlist)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    return result, netlist


def generate(cell, schematic, parameters, output):
    """layout/CELL.py run by KLayout on a netlist and a parameter file."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    return subprocess.run(["klayout", "-zz", "-rd", f"schematic={schematic}", "-rd", f"parameters={parameters}",
                           "-rd", f"output={output}", "-r", str(ROOT / "layout" / f"{cell}.py")],
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT)), capture_output=True, text=True,
                          timeout=300)


def extract(gds, cell, folder):
    """The kit's LVS deck, extraction only: {kind: Counter of sizes} of the drawn devices."""
    netlist, values = folder / f"{cell}.cir", {
        "input": gds, "topcell": cell, "target_netlist": folder / f"{cell}.cir", "report": folder / f"{cell}.lvsdb",
        "log": folder / "deck.log", "run_mode": "flat", "net_only": "true", "top_lvl_pins": "true"}
    command = ["klayout", "-b", "-r", str(KLAYOUT / "tech" / "lvs" / "sg13g2.lvs")]
    command += [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and netlist.exists(), done.stdout[-2000:]

    found = {"mos": Counter(), "cap": Counter(), "isolbox": Counter()}
    for line in re.sub(r"\n\+", " ", netlist.read_text()).splitlines():
        words  = line.split()
        values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        if line.startswith("M"):
            found["mos"][(words[5], round(micron(values["w"]), 3), round(micron(values["l"]), 3))] += 1
        elif "cap_cmim" in words:
            found["cap"][(round(micron(values["w"]), 3), round(micron(values["l"]), 3))] += 1
        elif "isolbox" in words:
            found["isolbox"][round(float(values["a"].rstrip("p")), 2)] += 1
    return found
