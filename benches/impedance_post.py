# Impedance bench figures

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.impedance import FIGURES, SweepError, extract, read_sweep  # noqa: E402

REQUIRED_CODES = (0, 16, 31)
REQUIRED_LEVELS_MV = (500, 800, 1100)
NAME = re.compile(r"impedance_code(\d+)_t(\d+)\.txt")


def fail(message):
    print(f"impedance_post: {message}", file=sys.stderr)
    sys.exit(1)


def find_sweeps(folder):
    sweeps = {}
    for path in sorted(folder.glob("impedance_code*.txt")):
        match = NAME.fullmatch(path.name)
        if not match:
            fail(f"{path}: no trim code and level of t in the file name")
        case = (int(match.group(1)), int(match.group(2)))
        if case in sweeps:
            fail(f"{path}: code {case[0]} at {case[1]} mV also in {sweeps[case].name}")
        sweeps[case] = path
    return sweeps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    if not folder.is_dir():
        fail(f"{folder}: no such run folder")

    # Find one sweep for every code and level of t
    sweeps = find_sweeps(folder)
    if not sweeps:
        fail(f"{folder}: no impedance_code<N>_t<mV>.txt found")
    missing = [f"code {code} at {level} mV" for code in REQUIRED_CODES for level in REQUIRED_LEVELS_MV
               if (code, level) not in sweeps]
    if missing:
        fail(f"{folder}: no sweep for {', '.join(missing)}")

    # Extract every sweep before printing, so that a failure prints no figure at all
    results = {}
    errors = []
    for case in sorted(sweeps):
        print(f"impedance_post: reading {sweeps[case].name}", file=sys.stderr)
        try:
            results[case] = extract(read_sweep(sweeps[case]))
        except SweepError as error:
            errors.append(str(error))
    if errors:
        fail("\n".join(errors))

    for (code, level), figures in results.items():
        print(f"code = {code}")
        print(f"t_v = {level / 1000:g}")
        for name in FIGURES:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
