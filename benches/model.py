# Model bench

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.runner import BENCHES, BenchError, by_code, compose, figures, frozen_sigma, run  # noqa: E402
from model import calibration, core  # noqa: E402
from model.impedance import SweepError, ceq_10khz_pf, read_sweep, rs_1mhz_ohm  # noqa: E402
from model.parameters import load_parameters, write_parameters  # noqa: E402

DECKS = BENCHES / "model"
MISMATCH = ROOT / "model" / "mismatch.toml"
LOGIC = ROOT / "rtl" / "tokap_cal.sv"
FIXTURE_CODES = (0, 16, 31)
LEVEL_MV = 800
END_CODES = (0, 31)
DRAWS = 1000
SIMULATION_MINUTES = 5


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def bench_deck(name, folder):
    # Run a row's own deck, so that the model meets the very fixture of the rows
    return compose(BENCHES / f"{name}.sp", folder)


def simulate(name, folder, deck=None):
    deck = deck or DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BenchError(f"{deck}: deck not found")
    progress(f"simulating {deck.relative_to(ROOT) if deck.is_relative_to(ROOT) else deck}")
    return by_code(figures(run(deck, folder, SIMULATION_MINUTES), deck.name))


def need(figures, deck, names, code=None):
    found = figures.get(code, {})
    missing = [name for name in names if name not in found]
    if missing:
        where = f" at code {code}" if code is not None else ""
        raise BenchError(f"{deck}.sp printed no {', '.join(missing)}{where}")
    return [found[name] for name in names]


def block_parameters(corner, folder):
    # Simulate the core with its trim at the ends of the map
    core_figures = simulate("core", folder)
    names = ("c_base_pf", "k", "chain_pole_mhz", "gmo_us", "g_out_us", "c_t_pf", "in_vx_pa")
    ends = {code: dict(zip(names, need(core_figures, "core", names, code))) for code in END_CODES}
    for code, values in ends.items():
        progress(f"code {code}: " + ", ".join(f"{name} {value:.5g}" for name, value in values.items()))

    # Add the output switch and the idle copier, both seen at t once done
    az = simulate("az", folder)
    g_az_us, c_az_pf, vx_follows = need(az, "az", ("g_az_us", "c_az_pf", "vx_follows"))
    if abs(vx_follows - 1.0) > 1e-3:
        raise BenchError(f"az.sp: vx follows t by {vx_follows:.6g}, so the output switch is not closed")

    # Take the loop filter, the ramp and the comparator
    r_kohm, c2_pf = need(simulate("lf", folder), "lf", ("r_kohm", "c2_pf"))
    (i_ramp_ua,) = need(simulate("ramp", folder), "ramp", ("i_ramp_ua",))
    (comp_offset_mv,) = need(simulate("comp", folder), "comp", ("comp_offset_mv",))

    # Take the offset DAC's steps and the chain offset, each sign from its own code 0
    odac = simulate("odac", folder)
    source = dict(zip((0, 1, 31), need(odac, "odac", ("it_s1_m0_ua", "it_s1_m1_ua", "it_s1_m31_ua"))))
    sink = dict(zip((0, 1, 31), need(odac, "odac", ("it_s0_m0_ua", "it_s0_m1_ua", "it_s0_m31_ua"))))

    # Take the frozen noise from the aznoise bench's deck, the worst of its codes
    frozen_na, _ = frozen_sigma(simulate("aznoise", folder, bench_deck("aznoise", folder)))

    # Average the figures that the code leaves alone, and keep the worse end of
    # every loss and noise.
    noise_code = max(END_CODES, key=lambda code: ends[code]["in_vx_pa"])
    params = {
        "corner": corner,
        "c_base_pf": (ends[0]["c_base_pf"] + ends[31]["c_base_pf"]) / 2,
        "c_t_pf": (ends[0]["c_t_pf"] + ends[31]["c_t_pf"]) / 2 + c_az_pf,
        "k_code0": ends[0]["k"],
        "k_code31": ends[31]["k"],
        "chain_pole_mhz": (ends[0]["chain_pole_mhz"] + ends[31]["chain_pole_mhz"]) / 2,
        "gmo_us": (ends[0]["gmo_us"] + ends[31]["gmo_us"]) / 2,
        "g_out_us": max(ends[0]["g_out_us"], ends[31]["g_out_us"]) + g_az_us,
        "c2_pf": c2_pf,
        "r_kohm": r_kohm,
        "i_ramp_ua": i_ramp_ua,
        "comp_offset_mv": comp_offset_mv,
        "in_vx_pa": ends[noise_code]["in_vx_pa"],
        "frozen_noise_na": frozen_na,
        "odac_step_sink_ua": sink[0] - sink[1],
        "odac_step_source_ua": source[1] - source[0],
        "odac_full_sink_ua": sink[0] - sink[31],
        "odac_full_source_ua": source[31] - source[0],
        "chain_offset_ua": source[0],
    }
    return params, noise_code


def transistor_figures(folder):
    # The impedance bench's deck, at the filter's middle level of t
    figures = simulate("impedance", folder, bench_deck("impedance", folder))
    found = {}
    for code in FIXTURE_CODES:
        if code not in figures:
            raise BenchError(f"impedance.sp printed no sweep for code {code}")
        try:
            sweep = read_sweep(folder / f"impedance_code{code}_t{LEVEL_MV}.txt")
            found[code] = {"ceq_tr_pf": ceq_10khz_pf(sweep), "rs_tr_1mhz_ohm": rs_1mhz_ohm(sweep)}
        except SweepError as error:
            raise BenchError(str(error)) from error
    return found


def model_figures(params, code):
    ceq_f = core.trim_map(params)[code] * 1e-12
    r_ohm = params["r_kohm"] * 1e3
    c2_f = params["c2_pf"] * 1e-12
    return {
        "rs_1mhz_ohm": core.series_resistance_ohm(core.admittance(params, code, 1e6)),
        "rp_100hz_mohm": core.parallel_resistance_mohm(core.admittance(params, code, 100.0)),
        "fz_khz": core.filter_zero_hz(r_ohm, ceq_f) * 1e-3,
        "fp_khz": core.filter_pole_hz(r_ohm, ceq_f, c2_f) * 1e-3,
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such run folder")

    # Simulate the blocks and keep their figures
    progress(f"block simulations at {corner}")
    values, noise_code = block_parameters(corner, folder)
    path = write_parameters(folder / "model_params.json", values)
    params = load_parameters(path)
    progress(f"wrote {path}")
    for key, value in params.items():
        if key != "corner":
            print(f"{key} = {value:.6g}")

    # Compare the trim map with the whole fixture on transistors
    progress("simulating the impedance bench's fixture at codes 0, 16 and 31")
    ceq_map = core.trim_map(params)
    transistors = transistor_figures(folder)
    for code in FIXTURE_CODES:
        ceq_tr = transistors[code]["ceq_tr_pf"]
        print(f"code = {code}")
        print(f"ceq_tr_pf = {ceq_tr:.6g}")
        print(f"ceq_model_pf = {ceq_map[code]:.6g}")
        print(f"ceq_err_pct = {core.ceq_err_pct(ceq_map[code], ceq_tr):.4g}")
        print(f"rs_tr_1mhz_ohm = {transistors[code]['rs_tr_1mhz_ohm']:.6g}")
        for name, value in model_figures(params, code).items():
            print(f"{name} = {value:.6g}")

        # The noise current is the worse end's, so its density at vctrl is printed there only.
        if code == noise_code:
            print(f"vn_1mhz_nv = {core.vctrl_noise_nv(params, code, 1e6):.6g}")

    # Calibrate the model's parts, with and without the logic's C2 table
    progress(f"calibrating {DRAWS} draws in the model")
    mismatch = calibration.load_mismatch(MISMATCH, corner)
    inputs = calibration.CalibrationInputs.from_parameters(params, ceq_map)
    table = calibration.read_logic_table(LOGIC)
    result = calibration.run_draws(inputs, mismatch, draws=DRAWS, seed=calibration.DEFAULT_SEED,
                                   table=table)
    draws_path = calibration.write_draws(result, folder / "model_draws.csv")
    progress(f"wrote {draws_path}")
    print(f"The yield, trim error and offset figures below come from the model's {DRAWS} draws "
          f"at {corner}, not from transistors. They keep the code that tokap_cal's C2 table makes "
          f"of the code found; those named _without_table_ keep the code found, over the same draws.")
    for name, value in calibration.yield_figures(result).items():
        print(f"{name} = {value:.6g}")
    print("C2 table in tokap_cal, codes 0 to 31: " + calibration.format_table(table))
    print(f"C2 table of the {corner} map alone:     "
          + calibration.format_table(calibration.correction_table(inputs)))

    # State every line of the error budget in Ceq terms
    progress("error budget in Ceq terms")
    ratio = calibration.ctot_ratio(inputs)
    print(f"The term_ and budget_ figures below are the error budget's lines in Ceq terms, "
          f"in percent of {calibration.TARGET_PF:.0f} pF, from the model's parameters and "
          f"mismatch at {corner}, not from transistors. Random terms are 3 sigma and the others "
          f"their extremes. Errors of the ramp's judgement of Ctot are multiplied by Ctot/Ceq, "
          f"{ratio:.4f} here. Those named _without_table_ take C2 without tokap_cal's C2 "
          f"table, and the others keep the code that it makes of the code found. budget_shift_pct is the signed sum of the terms that the "
          f"draws apply to every part, to be set against trim_err_mean_without_table_pct.")
    for name, value in calibration.budget_figures(inputs, mismatch, table).items():
        print(f"{name} = {value:.6g}")
    unmodelled = ", ".join(f"{name} {value:.2f}%"
                           for name, value in calibration.UNMODELLED_BUDGET_PCT.items())
    print(f"Not modelled, so taken at their budget in the systematic total: {unmodelled}.")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
