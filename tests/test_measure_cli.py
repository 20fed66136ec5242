# =============================================================================
# test_measure_cli.py  Printing of figures and failures
# =============================================================================

import pytest

from measure import cli
from measure.wrdata import MeasureError


def test_figures_print_one_per_line(capsys):
    assert cli.run("measure.test", lambda: {"gain_db": 15.0, "k_min": 1.23456}) == 0
    assert capsys.readouterr().out == "gain_db = 15.0000\nk_min = 1.2346\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_figure_prints_nothing(capsys, value):
    assert cli.run("measure.test", lambda: {"good": 1.0, "bad": value}) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("measure.test: error: bad is not finite")


def test_measure_error_takes_one_line(capsys):
    def fail():
        raise MeasureError("data.txt: empty file")

    assert cli.run("measure.test", fail) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == "measure.test: error: data.txt: empty file\n"


def test_usage_error_takes_one_line(capsys):
    parser = cli.Parser(prog="measure.test")
    parser.add_argument("--window", type=cli.finite_float, required=True)
    for argv in ([], ["--window", "nan"], ["--window", "abc"]):
        with pytest.raises(SystemExit) as stop:
            parser.parse_args(argv)
        assert stop.value.code != 0
        assert len(capsys.readouterr().err.strip().splitlines()) == 1
