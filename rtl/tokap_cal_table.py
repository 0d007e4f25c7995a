#!/usr/bin/env python3
"""C2 correction table of tokap_cal"""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, core  # noqa: E402
from model.parameters import ParameterError, load_parameters  # noqa: E402

RTL = ROOT / "rtl" / "tokap_cal.sv"
BENCH = ROOT / "rtl" / "tokap_cal_tb.sv"
RUNS = ROOT / "build" / "signoff" / "tokap" / "spec" / "model"
MISMATCH = ROOT / "model" / "mismatch.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
INDENT = " " * 12


def corner_inputs(runs):
    inputs = []
    for corner in CORNERS:
        params = load_parameters(Path(runs) / corner / "model_params.json")
        if params["corner"] != corner:
            raise ParameterError(f"{runs}/{corner}: parameters of corner {params['corner']}")
        inputs.append(calibration.CalibrationInputs.from_parameters(params, core.trim_map(params)))
    return inputs


def render(path, table):
    # the logic as two edges, its testbench as one case item a code
    if path == RTL:
        raise_last, lower_first = calibration.table_edges(table)
        return (f"    localparam int C2_RAISE_LAST = {raise_last};\n"
                f"    localparam int C2_LOWER_FIRST = {lower_first};\n")
    kept = calibration.apply_table(range(calibration.CODES), table)
    return "".join(f"{INDENT}5'd{code}: kept = 5'd{int(code_kept)};\n"
                   for code, code_kept in enumerate(kept))


def rewrite(path, table):
    # Replace the lines between the markers and keep every other line
    lines = path.read_text().splitlines(keepends=True)
    begin, end = calibration.table_span(lines, path)
    path.write_text("".join(lines[:begin + 1]) + render(path, table) + "".join(lines[end:]))


def judge(inputs, table, draws, seed, residual_na=None):
    # Judge the one table at each corner over the model bench's own draws
    figures = {}
    for corner in inputs:
        mismatch = calibration.load_mismatch(MISMATCH, corner.corner)
        if residual_na is not None:
            mismatch = dataclasses.replace(mismatch, copier_residual_na=residual_na)
        result = calibration.run_draws(corner, mismatch, draws=draws, seed=seed, table=table)
        figures[corner.corner] = calibration.yield_figures(result)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS),
                        help="folder with the model bench's run of each corner (default %(default)s)")
    parser.add_argument("--rule", choices=("mean", "worst"), default="mean")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=calibration.DEFAULT_SEED)
    parser.add_argument("--residual-na", type=float,
                        help="copier residual for the judgement instead of the mismatch file's")
    parser.add_argument("--check", action="store_true",
                        help="compare with the table in the RTL instead of writing it")
    args = parser.parse_args()

    # Derive the table from each corner's trim map
    inputs = corner_inputs(args.runs)
    for corner in inputs:
        print(f"{corner.corner + ' own:':17s} "
              + calibration.format_table(calibration.correction_table(corner)), flush=True)
    table = calibration.check_table(calibration.common_table(inputs, args.rule))
    print(f"{'common (' + args.rule + '):':17s} " + calibration.format_table(table), flush=True)

    # Judge it with and without, corner by corner
    figures = judge(inputs, table, args.draws, args.seed, args.residual_na)
    for corner, values in figures.items():
        print(f"{corner}: 3 sigma error {values['trim_err_3sigma_without_table_pct']:.3f} -> "
              f"{values['trim_err_3sigma_pct']:.3f}%, yield {values['yield_without_table_pct']:.1f} -> "
              f"{values['yield_pct']:.1f}%, moved {values['c2_moved_pct']:.1f}% of parts", flush=True)
    without = max(values["trim_err_3sigma_without_table_pct"] for values in figures.values())
    with_table = max(values["trim_err_3sigma_pct"] for values in figures.values())
    print(f"worst corner: {without:.3f} -> {with_table:.3f}")

    # Compare with the logic and its bench, or write it into both
    differ = 0
    for path in (RTL, BENCH):
        name = path.relative_to(ROOT)
        if args.check:
            held = calibration.read_logic_table(path)
            print(f"{name} holds " + ("the same table" if held == table
                                      else calibration.format_table(held)))
            differ += held != table
        else:
            rewrite(path, table)
            print(f"wrote the table into {name}")
    return 1 if differ else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"tokap_cal_table: {error}", file=sys.stderr)
        sys.exit(1)
