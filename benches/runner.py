# ngspice runs for the command benches

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# copier drain level while it tracks, outside which its gm and noise mean nothing
VX_AZ_RANGE_V = (0.6, 0.94)
FROZEN_CODES = (0, 16, 31)

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
EMPTY = re.compile(r"^([a-z_][a-z0-9_]*) =$")
FAILURE = re.compile(r"\berror\b|abort|singular|timestep too small|no such|failed|cannot|can't", re.IGNORECASE)


class BenchError(Exception):
    pass


def compose(source, folder, name=None, params=None):
    # Put the run's header and netlist in front of a deck's body, as signoff does for a
    # plain deck, so that a command bench meets the very fixture of the rows.
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"{source}: deck not found")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set; run this bench through signoff")
    title, _, body = source.read_text().partition("\n")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.9g}")
    deck = Path(folder) / f"{name or source.stem}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT)))
    return deck


def run(deck, folder, minutes, allowed=None):
    # Reject the run on any error line, because ngspice carries on after a failed analysis;
    # the lines that match allowed are returned for the bench to judge
    deck = Path(deck)
    log = Path(folder) / f"{deck.stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck.name}: ngspice ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    kept = []
    for line in (result.stdout + result.stderr).splitlines():
        if allowed and allowed.search(line):
            kept.append(line.strip())
        elif FAILURE.search(line):
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return (result.stdout, kept) if allowed else result.stdout


def figures(text, source="ngspice"):
    # List every printed figure in order, and refuse one that is not a finite number
    found = []
    for line in text.splitlines():
        empty = EMPTY.match(line.strip())
        if empty:
            raise BenchError(f"{source}: {empty.group(1)} was printed without a value")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, value_text = match.groups()
        try:
            value = float(value_text)
        except ValueError:
            raise BenchError(f"{source}: {key} = {value_text} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {key} = {value_text} is not finite")
        found.append((key, value))
    return found


def by_code(found):
    # Group figures under the code printed above them
    grouped = {}
    code = None
    for key, value in found:
        if key == "code":
            code = int(value)
            grouped.setdefault(code, {})
        else:
            grouped.setdefault(code, {})[key] = value
    return grouped


def frozen_sigma(grouped, source="aznoise.sp"):
    # Take the largest frozen noise of the trial codes, each with the copier checked to
    # be in its loop, so that a trial's draw is scaled to the worst code it can be at
    sigma = {}
    low, high = VX_AZ_RANGE_V
    for code in FROZEN_CODES:
        found = grouped.get(code, {})
        for name in ("az_noise_na", "vx_az_v"):
            if name not in found:
                raise BenchError(f"{source} printed no {name} at code {code}")
        if not low <= found["vx_az_v"] <= high:
            raise BenchError(f"{source}: vx sits at {found['vx_az_v']:.3f} V at code {code} while the "
                             f"copier tracks, outside {low} to {high} V, so the copier is not tracking")
        if found["az_noise_na"] <= 0:
            raise BenchError(f"{source} gave {found['az_noise_na']:.6g} nA at code {code}")
        sigma[code] = found["az_noise_na"]
    return max(sigma.values()), sigma
