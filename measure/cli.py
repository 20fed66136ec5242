# =============================================================================
# cli.py  Command-line plumbing shared by the measure modules
# =============================================================================

import argparse
import math
import sys

import numpy as np

from measure.wrdata import MeasureError


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors take one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def run(prog, measure, *args):
    """Print the figures that measure(*args) returns, or fail on one line.

    Every figure is checked before any is printed, so a failure never
    leaves a partial set on stdout.
    """
    try:
        with np.errstate(all="ignore"):
            figures = measure(*args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
