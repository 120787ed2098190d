import json
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from measure import MeasureError

from . import blocks, bypass, lna, spice, transistors
from .elements import taylor_coefficients
from .netlist import NetlistError
from .noisy import ModelError


def check_sweeps(coefficients, parameters, tolerance=0.1):
    """The linear terms of the DC sweeps must agree with the devices fitted at RF, or the sweep grid is misread."""
    pairs = [("input", "device", (1, 0, 0), "gm"), ("input", "device", (0, 1, 0), "gds"),
             ("cascode", "cascode", (1, 0, 0), "gm"), ("follower", "follower", (1, 0, 0), "gm")]
    for swept, fitted, term, name in pairs:
        direct, small_signal = coefficients[swept][term], parameters[fitted][name]
        if abs(direct / small_signal - 1) > tolerance:
            raise ModelError(f"{swept} {name} reads {direct:.4g} from its DC sweep and {small_signal:.4g} at RF")


def band_model(environment, design, band, bias):
    deck, runs, noise = blocks.block_simulations(environment, design, band, bias)
    parameters = lna.extract(deck, runs, noise, band, environment["temp"])
    return parameters, lna.figures(parameters, band.frequencies)


def spot_figures(parameters, mode, measured):
    """The model's S21 beside the transistors' at the spot frequencies, from elements read at the band's centre."""
    model_s21 = lna.figures(parameters, np.array(transistors.SPOT_FREQUENCIES))["s21_db"]
    figures = {}
    for index, frequency in enumerate(transistors.SPOT_FREQUENCIES):
        label = f"{frequency / 1e6:.0f}mhz"
        figures[f"s21_model_{mode}_{label}_db"] = float(model_s21[index])
        figures[f"s21_transistors_{mode}_{label}_db"] = measured["spot_s21_db"][f"s21_{mode}_{index}"]
    return figures


def main(root):
    environment = spice.environment()
    design = blocks.Design(root, environment["netlist"])
    bias = blocks.operating_points(environment, design)
    low, high = blocks.BANDS["lb"], blocks.BANDS["hb"]

    # LOW BAND, WITH IIP3
    parameters, low_curves = band_model(environment, design, low, bias["lb"])
    grid, currents = blocks.device_sweeps(environment, design, bias["lb"])
    coefficients = {name: taylor_coefficients(grid, current) for name, current in currents.items()}
    check_sweeps(coefficients, parameters)
    intercept = lna.iip3(parameters, coefficients, blocks.TONE_SPACING)

    # HIGH BAND
    high_parameters, high_curves = band_model(environment, design, high, bias["hb"])

    # BYPASS
    pad = bypass.figures(environment, design)

    # TRANSISTORS, FOR THE COMPARISON
    measured = transistors.noise_figure(environment, root, low.centre)
    bypass_errors = [abs(pad[f"s21_{index}"] - value) for index, value in enumerate(measured["bypass_s21_db"])]

    centre = lna.CENTRE
    model_nf = float(low_curves["nf_db"][centre])
    in_band = (high_curves["frequency"] >= high.low) & (high_curves["frequency"] <= high.high)
    referred = lna.referred_through(intercept["iip3_dbm"], intercept["buf_in_gain"], measured["buf_in_gain"])
    figures = {
        "iip3_lb_dbm": referred - lna.WIRING_ALLOWANCE_DB,
        "iip3_referred_lb_dbm": referred,
        "iip3_blocks_lb_dbm": intercept["iip3_dbm"],
        "buf_in_gain_drawn_over_model_db": intercept["iip3_dbm"] - referred,
        "nf_error_db": abs(model_nf - measured["nf_db"]),
        "nf_model_lb_db": model_nf,
        "nf_transistors_lb_db": measured["nf_db"],
        "s21_model_lb_db": float(low_curves["s21_db"][centre]),
        "s21_transistors_lb_db": measured["s21_db"],
        "s11_model_lb_db": float(low_curves["s11_db"][centre]),
        "s21_model_hb_min_db": float(np.min(high_curves["s21_db"][in_band])),
        "nf_model_hb_max_db": float(np.max(high_curves["nf_db"][in_band])),
        "iip3_buf_in_lb_dbm": intercept["iip3_buf_in_dbm"],
        "iip3_input_stage_lb_dbm": intercept["iip3_input_dbm"],
        "iip3_front_end_lb_dbm": intercept["iip3_front_end_dbm"],
        "iip3_buffer_lb_dbm": intercept["iip3_buffer_dbm"],
        "iip3_cascade_lb_dbm": intercept["iip3_cascade_dbm"],
        "gm_lb_ms": 1e3 * parameters["device"]["gm"],
        "cgs_lb_ff": 1e15 * parameters["device"]["cgs"],
        "gds_lb_ms": 1e3 * parameters["device"]["gds"],
        "rg_lb_ohm": parameters["device"]["rg"],
        "gamma_lb": parameters["device"]["channel_noise"] / (4 * BOLTZMANN * parameters["kelvin"] * parameters["device"]["gm"]),
        "gm2_lb_ma_per_v2": 1e3 * coefficients["input"][(2, 0, 0)],
        "gm3_lb_ma_per_v3": 1e3 * coefficients["input"][(3, 0, 0)],
        "buffer_gain_db": float(20 * np.log10(abs(parameters["buffer_gain"]))),
        "buffer_rout_ohm": parameters["buffer_rout"],
        "buffer_misfit": parameters["buffer_misfit"],
        "bypass_s21_error_db": max(bypass_errors),
        "bypass_s21_model_2g44_db": pad["s21_0"],
        "bypass_s21_model_4g_db": pad["s21_1"],
        "bypass_s21_transistors_2g44_db": measured["bypass_s21_db"][0],
        "bypass_s21_transistors_4g_db": measured["bypass_s21_db"][1],
        "bypass_iip3_model_dbm": pad["iip3_dbm"],
        "bypass_shunt_ohm": pad["shunt_ohm"],
        "c_tune_lb_ff": 1e15 * parameters["c_tune"],
        "r_tune_lb_ohm": parameters["r_tune"],
        "c_tune_hb_ff": 1e15 * high_parameters["c_tune"],
    }
    figures |= {f"iip3_{name}_lb_dbm": intercept[f"iip3_{name}_dbm"]
                for name in lna.FRONT_END + lna.BUFFER if name != "input"}
    figures |= spot_figures(parameters, "lb", measured) | spot_figures(high_parameters, "hb", measured)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    curves = {"lb": low_curves, "hb": high_curves}
    (environment["folder"] / "model_curves.json").write_text(json.dumps(
        {band: {key: [float(value) for value in values] for key, values in table.items()}
         for band, table in curves.items()}, indent=1))


if __name__ == "__main__":
    try:
        main(Path.cwd())
    except (spice.SimulationError, ModelError, MeasureError, NetlistError) as reason:
        sys.exit(f"model: {reason}")
