#!/usr/bin/env python3
# =============================================================================
# touchstone.py  Touchstone and noise-figure files of every corner
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from runs import CORNERS, ROOT, MeasureError, Run
from measure import noise, sparam, wrdata

MODES = {"hg": "high gain", "lg": "low gain"}

# readback must agree with the figure printed to four decimals
TOLERANCE_DB = 1e-3


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_sparameters(run, corner, mode, out):
    source = run.point(corner) / f"{mode}.txt"
    network = sparam.load(source)
    network.frequency.unit = "ghz"
    network.name = f"lna_{mode}_{corner}"
    network.comments = (f"LNA {MODES[mode]}, {corner}, {run.netlist(corner)}\n"
                        f"{run.config}, bench {run.bench}, {shown(source)}")
    network.write_touchstone(network.name, dir=out, form="ri")
    return out / f"{network.name}.s2p"


def check_readback(path, run, corner, mode):
    """S21 at 2.14 GHz of the written file against the bench's own figure."""
    network = skrf.Network(str(path))
    written = np.interp(sparam.SPOT, network.f, network.s_db[:, 1, 0])
    printed = run.figures(corner)[f"s21_{mode}_db"]
    if abs(written - printed) > TOLERANCE_DB:
        raise MeasureError(f"{path}: S21 at 2.14 GHz reads {written:.4f} dB, "
                           f"the bench printed {printed:.4f} dB")
    return written, printed


def write_noise_figure(run, corner, out):
    folder = run.point(corner)
    frequency, (inoise,) = wrdata.read(folder / "noise.txt", ["real"], min_points=3,
                                       strictly_increasing=True)
    nf = noise.noise_figure_db(inoise, noise.RS)
    path = out / f"lna_hg_{corner}_nf.csv"
    header = (f"LNA high gain, {corner}, {run.netlist(corner)}, 50 ohm source at 290 K\n"
              f"{run.config}, bench {run.bench}\n"
              f"frequency_hz,nf_db")
    np.savetxt(path, np.column_stack([frequency, nf]), fmt=["%.6e", "%.4f"],
               delimiter=",", header=header)
    return path


def main():
    parser = argparse.ArgumentParser(description="Write .s2p files of both modes and the "
                                                 "high-gain noise figure at every corner")
    parser.add_argument("--sparam", required=True, help="run folder of the sparam bench")
    parser.add_argument("--noise", required=True, help="run folder of a noise bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sparameters = Run(args.sparam)
        noise_run = Run(args.noise)
        for corner in CORNERS:
            for mode in MODES:
                path = write_sparameters(sparameters, corner, mode, out)
                written, printed = check_readback(path, sparameters, corner, mode)
                print(f"{path}: S21 at 2.14 GHz {written:.4f} dB, bench {printed:.4f} dB")
            print(write_noise_figure(noise_run, corner, out))
    except MeasureError as error:
        sys.exit(f"touchstone: {error}")


if __name__ == "__main__":
    main()
