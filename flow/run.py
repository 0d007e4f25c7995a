#!/usr/bin/env python3
# Stock flow for tokap_cal

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORNERS = ["slow", "fast"]
THREADS = 2
SLACK = r"(-?\d+\.\d+)"

TIMING_TCL = """\
read_liberty {libs}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation -report_unannotated

# List outputs left open, which carry no parasitics
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"}} {{
      puts "open output [$inst getName]/[[$iterm getMTerm] getName]"
    }}
  }}
}}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def say(message):
    print(f"flow: {message}", flush=True)


def fail(message):
    say(f"FAIL: {message}")
    sys.exit(1)


def flow_make(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def read_report(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(pattern, text, source):
    counts = re.findall(pattern, text, re.M)
    if not counts:
        fail(f"no '{pattern}' in {source}")
    return int(counts[-1])


def flow_variable(work, env, name):
    result = subprocess.run(flow_make(work, f"print-{name}"), env=env,
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        fail(f"the flow gives no {name}")
    return match.group(1).split()


def run_stages(work, env, log_path):
    with open(log_path, "w") as log:
        for stage in STAGES:
            say(f"{stage} ...")
            started = time.time()
            result = subprocess.run(flow_make(work, stage), env=env,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                fail(f"stage {stage} exited with {result.returncode}, see {log_path}")
            say(f"{stage} done in {time.time() - started:.0f} s")


def count_violations(reports, logs):
    route_report = read_report(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", route_report, re.M))
    route_log = read_report(logs / "5_2_route.log")
    router = last_count(r"DRT-0199\]\s+Number of violations = (\d+)", route_log, "5_2_route.log")
    if listed != router:
        fail(f"the router's log ends on {router} violations but 5_route_drc.rpt lists {listed}")
    antenna = last_count(r"ANT-0002\] Found (\d+) net violations", route_log, "5_2_route.log")

    # Check that KLayout finished its deck before trusting the count
    database = read_report(reports / "6_drc.lyrdb")
    if not re.search(r"<top-cell>tokap_cal</top-cell>", database) or "</report-database>" not in database:
        fail("6_drc.lyrdb is not a finished KLayout report on tokap_cal")
    klayout = read_report(reports / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"\d+", klayout):
        fail(f"unreadable KLayout DRC count '{klayout}'")
    say(f"violations: detailed router {router}, antenna nets {antenna}, KLayout DRC {klayout}")
    return router + antenna + int(klayout)


def time_corner(corner, work, env, out, results):
    libs = flow_variable(work, env, f"{corner.upper()}_LIB_FILES")
    script = out / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(libs=" ".join(libs), odb=results / "6_final.odb",
                                        sdc=SDC, spef=results / "6_final.spef"))
    say(f"timing at the {corner} corner ({', '.join(Path(lib).name for lib in libs)}) ...")
    result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                            env=env, capture_output=True, text=True)
    log_path = out / f"timing_{corner}.log"
    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error)", text, re.M):
        fail(f"OpenSTA failed at the {corner} corner, see {log_path}")

    # Every driver must carry parasitics, except an output left open
    match = re.search(r"Found (\d+) unannotated drivers\.\n((?: .*\n)*)", text)
    if not match:
        fail(f"no parasitic annotation report in {log_path}")
    unannotated = {line.strip() for line in match.group(2).splitlines()}
    open_outputs = set(re.findall(r"^open output (\S+)$", text, re.M))
    if len(unannotated) != int(match.group(1)) or unannotated - open_outputs:
        fail(f"drivers without parasitics at the {corner} corner: "
             f"{' '.join(sorted(unannotated - open_outputs))}")
    if not re.search(r"^Found 0 partially unannotated drivers", text, re.M):
        fail(f"drivers with partial parasitics at the {corner} corner, see {log_path}")

    # Nothing may be left unclocked or unconstrained
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not setup_check:
        fail(f"no check_setup output in {log_path}")
    if setup_check.group(1).strip():
        fail(f"check_setup at the {corner} corner: {setup_check.group(1).strip()}")

    slacks = {}
    for check, bound in (("setup", "max"), ("hold", "min")):
        match = re.search(rf"^worst slack {bound} {SLACK}$", text, re.M)
        if not match:
            fail(f"no timed {check} path at the {corner} corner, see {log_path}")
        slacks[check] = float(match.group(1))
    return slacks


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "orfs"
    results = work / "results" / "sky130hd" / "tokap_cal" / "base"
    reports = work / "reports" / "sky130hd" / "tokap_cal" / "base"
    logs = work / "logs" / "sky130hd" / "tokap_cal" / "base"
    started = time.time()
    cpu_before = os.times()

    # Start from an empty work folder, because the flow does not track config.mk
    say(f"work folder {work}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT", "PLATFORM", "DESIGN_NAME"):
        env.pop(name, None)

    # Run the flow and check its results
    run_stages(work, env, out / "flow.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {results / name}")

    # Judge the final design
    violations = count_violations(reports, logs)
    slacks = {corner: time_corner(corner, work, env, out, results) for corner in CORNERS}

    # Summarise cells and area
    report = read_report(logs / "6_report.log")
    cells = {name.strip(): int(count) for name, count in
             re.findall(r"^  (\w[\w ]*?)\s+(\d+)\s+[\d.]+$", report, re.M)}
    area = re.search(r"^Design area (\d+) um\^2 (\d+)% utilization", report, re.M)
    if "Total" not in cells or not area:
        fail("no cell report in 6_report.log")
    logic = cells["Total"] - cells.get("Fill cell", 0) - cells.get("Tap cell", 0)
    say(f"{logic} cells besides fill and taps ({cells.get('Sequential cell', 0)} registers), "
        f"{area.group(1)} um2 of cells, {area.group(2)}% of the core")
    cpu_after = os.times()
    cpu = (cpu_after.children_user + cpu_after.children_system
           - cpu_before.children_user - cpu_before.children_system)
    say(f"{time.time() - started:.0f} s wall, {cpu:.0f} s CPU")

    # Print the figures
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")


if __name__ == "__main__":
    main()
