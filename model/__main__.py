# =============================================================================
# __main__.py  Model figures at one corner, beside the transistors
# =============================================================================

import argparse
import math
import sys

import numpy as np

from measure import noise as measured_noise
from measure import sparam as measured_sparam
from measure.wrdata import MeasureError
from model import amplifier, distortion, hold, noise, params

SPOT     = 2.14e9
BAND     = np.linspace(2.11e9, 2.17e9, 7)
TX_LEVEL = -20.0


def figures(values):
    s = amplifier.s_params(values, BAND)
    spot = int(np.argmin(abs(BAND - SPOT)))
    tone = hold.tone_point(values, TX_LEVEL)
    return {
        "s21_hg_db":       amplifier.db(s[spot, 1, 0]),
        "s11_hg_max_db":   amplifier.db(s[:, 0, 0]).max(),
        "nf_db":           noise.noise_figure_db(values, BAND).max(),
        "iip3_dbm":        distortion.iip3_dbm(values),
        "tx_ic_shift_pct": tone.ic_shift_pct,
        "tx_vce_peak_v":   tone.vce_peak_v,
    }


def transistor_figures(sparam_path, noise_path):
    result = {}
    if sparam_path:
        network = measured_sparam.load(sparam_path)
        result["s21_hg_transistor_db"] = measured_sparam.s21_db(network)
        result["s11_hg_max_transistor_db"] = measured_sparam.worst_in_band_db(network, 0)
    if noise_path:
        result["nf_transistor_db"] = measured_noise.figures(noise_path)["nf_max_db"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model",
        description="High-gain S21 at 2.14 GHz, worst S11 and NF over 2.11 to 2.17 GHz, IIP3, and "
                    "the collector current shift and Vce peak under a -20 dBm tone at 1.95 GHz "
                    "from the parameter file, and the difference from the transistors' S21.")
    parser.add_argument("params")
    parser.add_argument("--sparam", help="transistor high-gain S-parameters (wrdata, 2.11 to 2.17 GHz)")
    parser.add_argument("--noise", help="transistor input-referred noise (wrdata)")
    args = parser.parse_args(argv)

    try:
        values = params.load(args.params)
        with np.errstate(all="raise"):
            result = figures(values)
        measured = transistor_figures(args.sparam, args.noise)
        if "s21_hg_transistor_db" in measured:
            result = {"s21_error_db": abs(result["s21_hg_db"] - measured["s21_hg_transistor_db"]),
                      **result}
        result.update(measured)
        for name, value in result.items():
            if not math.isfinite(value):
                raise params.ModelError(f"{name} is not finite")
    except (params.ModelError, MeasureError, FloatingPointError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
