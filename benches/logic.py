#!/usr/bin/env python3
"""Tokap calibration logic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/tokap_cal.sv", "rtl/tokap_cal_tb.sv"]
TOP = "tokap_cal_tb"
FIGURE = re.compile(r"^(failures|unknown_outputs)\s*=\s*(.*)$")


class BenchError(Exception):
    pass


def run_streamed(command):
    """Run a command, echo its output line by line and return the lines."""
    print("running " + " ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from error
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        # Hold back figure lines so that each figure is printed once, at the end
        if not FIGURE.match(line):
            print(line, flush=True)
    status = process.wait()
    if status != 0:
        raise BenchError(f"{command[0]} exited with status {status}")
    return lines


def read_figure(lines, name):
    """Return the one integer that the simulation printed under name."""
    values = []
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            continue
        text = match.group(2).strip()
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"unparsable line: {line!r}")
        values.append(int(text))
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    # Compile the bench
    for source in SOURCES:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    if image.exists():
        image.unlink()
    run_streamed(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + SOURCES)
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image}")

    # Run the functional cases
    lines = run_streamed(["vvp", "-n", str(image)])
    failures = read_figure(lines, "failures")

    # Run the reset test
    lines = run_streamed(["vvp", "-n", str(image), "+reset_test"])
    unknown_outputs = read_figure(lines, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
