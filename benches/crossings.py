# Block benches at the crossings of the specification's ranges

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
CONFIG = WORK / "crossings.toml"
TABLE = ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"

BENCHES = ["ramp", "comp", "lf", "impedance", "stability", "noise"]

# Each process corner with the passives of its locked corner, at both ends of supply
# and temperature
PROCESSES = [("tt", "tt", "res and cap nominal"), ("ss", "ss_cold", "res and cap high"),
             ("ff", "ff_hot", "res and cap low")]
TEMPERATURES = [("cold", -40), ("hot", 95)]
SUPPLIES = [("low", 1.71), ("high", 1.89)]

# Name, corner, overrides, description
CROSSINGS = [
    (f"{process}_{temp_name}_{vdd_name}", corner, [f"temp={temp}", f"vdd={vdd}"],
     f"{process}, {temp} C, {vdd} V, {passives}")
    for process, corner, passives in PROCESSES
    for temp_name, temp in TEMPERATURES
    for vdd_name, vdd in SUPPLIES
] + [
    ("ff_passives_high", "ff_rc_high", [], "ff, 95 C, 1.89 V, res and cap high"),
    ("ss_passives_low", "ss_rc_low", [], "ss, -40 C, 1.71 V, res and cap low"),
]

# The locked corners pair ss with high passives and ff with low ones, and
# --at sets only supply and temperature, so the other pairings are corners
# of a configuration that includes the project's own.
EXTRA_CORNERS = """
[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = 95
res = "high"
cap = "high"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"
"""

# Figures shown in the table for each bench
SHOWN = {
    "ramp": ["ramp_err_low_pct", "ramp_err_high_pct", "ramp_first_pct", "ramp_off_na"],
    "comp": ["comp_delay_ns", "comp_ok", "comp_offset_mv", "comp_static_na"],
    "lf": ["lf_r_kohm", "lf_c2_pf", "lf_iso_ohm", "lf_rst_ohm", "lf_leak_na"],
    "impedance": ["rp_100hz_mohm", "rs_1mhz_ohm", "ceq_10khz_pf"],
    "stability": ["pm_deg", "pm_follower_deg"],
    "noise": ["vn_1mhz_nv", "vn_int_uv"],
}

ROW = re.compile(r"^row (\S+), (met|missed)\b(.*)$")


def rows_of(key):
    names = set()
    for path in (ROOT / "signoff" / "tokap.toml", ROOT / "signoff" / "tokap.limits.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if any(row.get(name) for name in key):
                names.add(row["name"])
    return names


def write_config():
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text('include = "signoff/tokap.toml"\n' + EXTRA_CORNERS)


def run_one(bench, crossing, corner, at):
    out = WORK / f"{bench}_{crossing}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--out", str(out.relative_to(ROOT)), "--samples", "0", "-j", "1"]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / f"{bench}_{crossing}.log").write_text(text)
    return bench, crossing, out, text


def parse(text, skip):
    figures = {}
    first = text.splitlines()[0] if text.strip() else ""
    if ":" in first:
        for item in first.split(":", 1)[1].split(", "):
            if "=" in item:
                name, value = item.split("=", 1)
                figures[name.strip()] = value.strip()
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match and match.group(1) not in skip:
            rows[match.group(1)] = (match.group(2), match.group(3).strip(" ;"))
    failed = "failed" in first or "Error" in first or not figures
    return figures, rows, failed, first


def views(results):
    """Which cells the runs simulated from an extracted layout, read from their netlists."""
    extracted = sorted({path.stem for out, _ in results.values()
                        for path in (out / "netlists").glob("*.spice") if not path.name.endswith(".schematic.spice")})
    if not extracted:
        return "every block on its schematic"
    return f"{', '.join(extracted)} extracted from its layout and every other block on its schematic"


def main():
    parser = argparse.ArgumentParser(description="Run block benches at the crossings and write doc/crossings.md")
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", type=int, default=2, help="simulations at a time")
    args = parser.parse_args()

    # Write the configuration with the extra corners
    # Rows over mismatch samples are left out, since each crossing runs once.
    write_config()
    # Rows swept over supply and temperature repeat a plain row at each point, so they
    # are left out as well.
    skip = rows_of(["samples", "statistic", "at"])
    stretch = rows_of(["stretch"])

    # Run every bench at every crossing, two at a time
    jobs = [(bench, name, corner, at) for name, corner, at, _ in CROSSINGS for bench in args.benches]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(run_one, *job) for job in jobs]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            bench, crossing, out, text = future.result()
            results[(bench, crossing)] = (out, parse(text, skip))
            figures, rows, failed, _ = results[(bench, crossing)][1]
            missed = [name for name, (status, _) in rows.items() if status == "missed" and name not in stretch]
            state = "run failed" if failed else ("missed " + ", ".join(missed) if missed else "ok")
            print(f"[{done}/{len(jobs)}] {bench} at {crossing}: {state}", flush=True)

    # Write the table
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Block benches at the crossings",
        "",
        "The corners of the specification pair slow transistors with cold, high passives",
        "and low supply, and fast transistors with hot, low passives and high supply. The",
        "crossings below take each block's shortest bench once to every combination of",
        "tt, ss and ff transistors with both ends of the supply and temperature ranges,",
        "the passives following the transistors as in the locked corners, and to the two",
        "pairings of passives against transistors. They are run outside CI: from the",
        f"project's root, `make crossings` runs {len(CROSSINGS) * len(args.benches)} simulations, "
        f"{args.j} at a time, and rewrites this page.",
        "",
        "| Crossing | Process, temperature, supply, passives | Corner used |",
        "|---|---|---|",
    ]
    for name, corner, at, text in CROSSINGS:
        lines.append(f"| {name} | {text} | {corner}{' with ' + ', '.join(at) if at else ''} |")
    lines += [
        "",
        "ss_cold_low and ff_hot_high are the ss_cold and ff_hot corners of the specification",
        "itself. The supply and temperature crossings are also judged in CI, by the rows",
        "phase_margin_crossings, series_resistance_crossings and parallel_resistance_crossings",
        "of the stability and impedance benches. The crossings",
        "ff_passives_high and ss_passives_low are corners of a configuration",
        "that includes signoff/tokap.toml and adds them, because the locked corners fix",
        "the passives of each process and `signoff sim --at` sets only supply and",
        "temperature. The script writes that configuration to build/crossings/crossings.toml.",
        "",
        "## Results",
        "",
        f"All figures are from `{COMMAND}` ({stamp}), {views(results)}. Each run's deck and",
        "log are in build/crossings/BENCH_CROSSING. A row is a row of signoff/tokap.toml",
        "that applies at the crossing, rows over mismatch samples left out.",
        "",
    ]
    for bench in args.benches:
        lines += [f"### {bench}", "", "| Crossing | " + " | ".join(SHOWN.get(bench, [])) + " | Rows |",
                  "|---|" + "---|" * (len(SHOWN.get(bench, [])) + 1)]
        for name, _, _, _ in CROSSINGS:
            out, (figures, rows, failed, first) = results[(bench, name)]
            if failed:
                lines.append(f"| {name} | run failed: {first[:80]} |")
                continue
            cells = [figures.get(figure, "") for figure in SHOWN.get(bench, [])]
            verdict = ", ".join(f"{row}{' (stretch)' if row in stretch else ''} {status}"
                                for row, (status, _) in sorted(rows.items())) or "none"
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {verdict} |")
        lines.append("")
    missed = [(bench, name, row, detail) for (bench, name), (_, (_, rows, _, _)) in results.items()
              for row, (status, detail) in rows.items() if status == "missed" and row not in stretch]
    failed = [(bench, name) for (bench, name), (_, (_, _, bad, _)) in results.items() if bad]
    lines += ["## Missed rows", ""]
    if missed or failed:
        lines += ["| Bench | Crossing | Row | Result |", "|---|---|---|---|"]
        lines += [f"| {bench} | {name} | {row} | {detail} |" for bench, name, row, detail in sorted(missed)]
        lines += [f"| {bench} | {name} | run | failed |" for bench, name in sorted(failed)]
    else:
        lines.append("Every binding row that applies is met at every crossing.")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
