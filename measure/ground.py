# =============================================================================
# ground.py  Least K and mu over the vss bond sweep
# =============================================================================

import argparse
import dataclasses
import math
from pathlib import Path

from measure import cli, sparam
from measure.wrdata import MeasureError

STEPS   = 31
STEP_NH = 0.05
MODES   = ("hg", "lg")
MARGIN  = 1.02

HEADER  = ("vss_nh", "shared_nh", "lreturn_nh", "mode", "k_min", "k_ghz", "mu_min", "mu_ghz")


@dataclasses.dataclass
class Step:
    step:         int
    mode:         str
    k:            float = math.nan
    k_frequency:  float = math.nan
    mu:           float = math.nan
    mu_frequency: float = math.nan
    reason:       str = ""

    @property
    def vss_nh(self):
        return round(self.step * STEP_NH, 4)

    @property
    def failed(self):
        return bool(self.reason)


def file_name(mode, step):
    return f"{mode}_{step}.txt"


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def measure_step(path):
    network = sparam.load(path)
    k, k_frequency = sparam.least_k(network)
    mu, mu_frequency = sparam.least_mu(network)
    for name, value in (("K", k), ("mu", mu)):
        if not math.isfinite(value):
            raise MeasureError(f"least {name} is not finite ({value})")
    return k, k_frequency, mu, mu_frequency


def read_steps(folder):
    """Every step and mode in the order the deck writes them, failed ones included."""
    folder = Path(folder)
    steps = []
    for step in range(STEPS):
        for mode in MODES:
            name = file_name(mode, step)
            path = folder / name
            result = Step(step, mode)
            steps.append(result)
            if not path.is_file():
                result.reason = f"no file {name}"
                continue
            try:
                result.k, result.k_frequency, result.mu, result.mu_frequency = measure_step(path)
            except MeasureError as error:
                result.reason = str(error).replace(f"{folder}/", "")
    return steps


# -----------------------------------------------------------------------------
# Table and figures
# -----------------------------------------------------------------------------

def table(steps, lshared, lreturn):
    lines = ["  ".join(f"{name:>10}" for name in HEADER)]
    for step in steps:
        fields = [f"{step.vss_nh:10.2f}", f"{lshared:10.3f}", f"{lreturn:10.4f}", f"{step.mode:>10}"]
        if step.failed:
            fields.append(f"failed: {step.reason}")
        else:
            fields += [f"{step.k:10.4f}", f"{step.k_frequency / 1e9:10.2f}",
                       f"{step.mu:10.4f}", f"{step.mu_frequency / 1e9:10.2f}"]
        lines.append("  ".join(fields))
    return "\n".join(lines) + "\n"


def read_table(path):
    """Steps of a table that table() wrote, with its shared and return inductances."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError):
        raise MeasureError(f"{path}: cannot read")
    if not lines or tuple(lines[0].split()) != HEADER:
        raise MeasureError(f"{path}: no header line {' '.join(HEADER)}")

    steps, inductances = [], set()
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            vss, shared, lreturn = map(float, fields[:3])
            mode = fields[3]
            step = Step(round(vss / STEP_NH), mode)
            if fields[4] == "failed:":
                step.reason = line.split("failed:", 1)[1].strip() or "failed"
            elif len(fields) == len(HEADER):
                step.k, k_ghz, step.mu, mu_ghz = map(float, fields[4:])
                step.k_frequency, step.mu_frequency = k_ghz * 1e9, mu_ghz * 1e9
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if mode not in MODES or not 0 <= step.step < STEPS or abs(step.vss_nh - vss) > 1e-6:
            raise MeasureError(f"{path}:{number}: no step {vss} nH in mode {mode}")
        if any((other.step, other.mode) == (step.step, step.mode) for other in steps):
            raise MeasureError(f"{path}:{number}: a second row for {vss} nH in mode {mode}")
        steps.append(step)
        inductances.add((shared, lreturn))
    if len(inductances) != 1:
        raise MeasureError(f"{path}: {len(inductances)} pairs of shared and return inductance, one expected")
    lshared, lreturn = inductances.pop()
    return steps, lshared, lreturn


def figures(steps):
    ran = [step for step in steps if not step.failed]
    if not ran:
        raise MeasureError(f"none of the {len(steps)} steps could be read "
                           f"({steps[0].reason}, ...)")
    result = {}
    for mode in MODES:
        mode_ran = [step for step in ran if step.mode == mode]
        if mode_ran:
            worst = min(mode_ran, key=lambda step: step.mu)
            result[f"mu_{mode}_min"] = worst.mu
            if mode == "hg":
                result["mu_hg_min_vss_nh"] = worst.vss_nh
    result["failed_steps"] = len(steps) - len(ran)
    high_gain = [step.mu for step in ran if step.mode == "hg"]
    result["steps_below_1"] = sum(mu < 1 for mu in high_gain)
    result["steps_below_1p02"] = sum(mu < MARGIN for mu in high_gain)
    return result


def sweep_figures(folder, lshared, lreturn, out):
    steps = read_steps(folder)
    try:
        Path(out).write_text(table(steps, lshared, lreturn))
    except OSError as error:
        raise MeasureError(f"{out}: cannot write ({error.strerror})")
    return figures(steps)


def non_negative(text):
    value = cli.finite_float(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def main(argv=None):
    parser = cli.Parser(
        prog="measure.ground",
        description="Least Rollett K and Edwards-Sinsky mu over 0.1 to 10 GHz at each step of "
                    "the vss bond sweep (hg_N.txt and lg_N.txt, N = 0 to 30, vss bond "
                    "N x 0.05 nH). Failed steps stay in the table and are counted.")
    parser.add_argument("--lshared", type=non_negative, required=True,
                        help="inductance shared by vss and vss_rf, nH")
    parser.add_argument("--lreturn", type=non_negative, required=True,
                        help="drawn vss return added to every step, nH")
    parser.add_argument("--out", required=True, help="table of every step and mode")
    parser.add_argument("folder", help="folder of the sweep's wrdata files")
    args = parser.parse_args(argv)
    return cli.run(parser.prog, sweep_figures, args.folder, args.lshared, args.lreturn, args.out)


if __name__ == "__main__":
    raise SystemExit(main())
