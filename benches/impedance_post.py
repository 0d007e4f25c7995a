# Impedance bench figures

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.impedance import FIGURES, SweepError, extract, read_sweep  # noqa: E402

REQUIRED_CODES = (0, 16, 31)
NAME = re.compile(r"impedance_code(\d+)\.txt")


def fail(message):
    print(f"impedance_post: {message}", file=sys.stderr)
    sys.exit(1)


def find_sweeps(folder):
    sweeps = {}
    for path in sorted(folder.glob("impedance_code*.txt")):
        match = NAME.fullmatch(path.name)
        if not match:
            fail(f"{path}: no trim code in the file name")
        code = int(match.group(1))
        if code in sweeps:
            fail(f"{path}: code {code} also in {sweeps[code].name}")
        sweeps[code] = path
    return sweeps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    if not folder.is_dir():
        fail(f"{folder}: no such run folder")

    # Find one sweep per code
    sweeps = find_sweeps(folder)
    if not sweeps:
        fail(f"{folder}: no impedance_code<N>.txt found")
    missing = [code for code in REQUIRED_CODES if code not in sweeps]
    if missing:
        fail(f"{folder}: no sweep for code {', '.join(map(str, missing))}")

    # Extract every code before printing, so that a failure prints no figure at all
    results = {}
    errors = []
    for code in sorted(sweeps):
        print(f"impedance_post: reading {sweeps[code].name}", file=sys.stderr)
        try:
            results[code] = extract(read_sweep(sweeps[code]))
        except SweepError as error:
            errors.append(str(error))
    if errors:
        fail("\n".join(errors))

    for code, figures in results.items():
        print(f"code = {code}")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
