#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py   sar_cal through ORFS, then its gate-level bench
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
BENCH = PROJECT / "tb" / "sar_cal_tb.sv"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_cal"
CORNERS = ("slow", "fast")


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, cwd, log):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        sys.stderr.write(tail)
        fail(f"{' '.join(str(part) for part in command[:2])} failed, see {log}")


def metrics(path):
    if not path.is_file():
        fail(f"no metrics in {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def count(table, key, path):
    if key not in table:
        fail(f"{key} is missing from {path}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        fail(f"{key} in {path} is {value!r}, not a count")
    return value


def drc_count(report):
    if not report.is_file():
        fail(f"no DRC count in {report}")
    text = report.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        fail(f"DRC count in {report} is {text!r}")
    return int(text)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

if len(sys.argv) > 2:
    fail("usage: flow.py [output directory]")
if len(sys.argv) == 2:
    work = Path(sys.argv[1])
else:
    work = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "flow")
work = work.resolve()
work.mkdir(parents=True, exist_ok=True)
flow_home = os.environ.get("FLOW_HOME")
pdk_root = os.environ.get("PDK_ROOT")
if not flow_home or not pdk_root:
    fail("FLOW_HOME and PDK_ROOT must be set")

# Yosys's abc hangs on a long TMPDIR, so every tool gets /tmp.
os.environ["TMPDIR"] = "/tmp"
cores = os.environ.get("NUM_CORES", "2")

# ORFS skips steps whose files exist and never sees a changed configuration,
# so every run starts from an empty tree.
for folder in ("logs", "objects", "reports", "results"):
    shutil.rmtree(work / folder, ignore_errors=True)

make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
        f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
run(make + ["finish"], work, work / "flow.log")
run(make + ["drc"], work, work / "drc.log")

logs = work / "logs" / PLATFORM / DESIGN / "base"
reports = work / "reports" / PLATFORM / DESIGN / "base"
results = work / "results" / PLATFORM / DESIGN / "base"

# The deck's density rules are met by the fill of the level that places the
# block, as in signoff's own block DRC, so the same deck runs again without
# them for the count; the density markers are printed apart.
block_rdb = reports / "6_drc_block.lyrdb"
run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={block_rdb}",
     "-rd", "densityRules=false", "-r", f"{flow_home}/platforms/{PLATFORM}/drc/sg13g2_minimal.lydrc"],
    work, work / "drc_block.log")
if not block_rdb.is_file():
    fail(f"no DRC report in {block_rdb}")
(reports / "6_drc_block_count.rpt").write_text(f"{block_rdb.read_text().count('<value>')}\n")

# ---------------------------------------------------------------------------
# Slack and violations
# ---------------------------------------------------------------------------

setup = {}
hold = {}
slack_path = reports / "6_corner_slack.rpt"
if not slack_path.is_file():
    fail(f"no corner slack in {slack_path}")
for line in slack_path.read_text().splitlines():
    match = re.fullmatch(r"(\w+) (setup|hold) (\S+)", line.strip())
    if not match:
        fail(f"unreadable line in {slack_path}: {line!r}")
    corner, check, value = match.groups()
    try:
        slack = float(value)
    except ValueError:
        fail(f"{check} slack at {corner} in {slack_path} is {value!r}")
    # OpenSTA gives a huge slack where no path is timed
    if not abs(slack) < 1e3:
        fail(f"{check} slack at {corner} in {slack_path} is {value}, so no path was timed")
    (setup if check == "setup" else hold)[corner] = slack
for corner in CORNERS:
    if corner not in setup or corner not in hold:
        fail(f"{slack_path} lacks the {corner} corner")

route_path = logs / "5_2_route.json"
route = metrics(route_path)
routing_drc = count(route, "detailedroute__route__drc_errors", route_path)
antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
whole_deck = drc_count(reports / "6_drc_count.rpt")
drc = drc_count(reports / "6_drc_block_count.rpt")
if drc > whole_deck:
    fail(f"the deck without density rules found {drc} markers, more than the whole deck's {whole_deck}")

print(f"setup_slack_ns = {min(setup.values()):.4f}")
print(f"hold_slack_ns = {min(hold.values()):.4f}")
print(f"violations = {routing_drc + antenna + drc}")
print(f"density_markers = {whole_deck - drc}")

# each figure's parts, for the log
for corner in CORNERS:
    print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", file=sys.stderr)
print(f"routing DRC {routing_drc}, KLayout DRC {drc} and {whole_deck - drc} density, antenna {antenna}",
      file=sys.stderr)

# ---------------------------------------------------------------------------
# Gate-level bench
# ---------------------------------------------------------------------------

# The final netlist is simulated in place of Yosys's, because it holds what
# the flow added after synthesis (clock tree, hold and port buffers, ties).
# The kit's models run it without delays.
netlist = results / "6_final.v"
if not netlist.is_file():
    fail(f"no netlist {netlist}")
models = Path(pdk_root) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
image = work / "sar_cal_tb_gates.vvp"
run(["iverilog", "-g2012", "-DGATE_LEVEL", "-s", "sar_cal_tb", "-o", image, BENCH, netlist,
     models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"], work, work / "gates_build.log")
run(["vvp", "-n", image], work, work / "gates.log")

found = re.findall(r"^failures = (\d+)\s*$", (work / "gates.log").read_text(), re.MULTILINE)
if len(found) != 1:
    fail(f"no single 'failures = N' line in {work / 'gates.log'}")
print(f"gate_failures = {found[0]}")
