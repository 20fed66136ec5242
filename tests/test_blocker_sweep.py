# =============================================================================
# test_blocker_sweep.py  Blocker sweep collector, table and plain-mirror patch
# =============================================================================

import shutil
import subprocess
import sys
import threading

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "datasheet"))

import blocker  # noqa: E402

CASES   = ROOT / "tests" / "cases" / "blocker"
OPTIONS = ["--corners", "tt", "--tx-ghz", "1.92", "--tx-dbm=-35,-15"]


def points():
    return blocker.sweep(blocker.CIRCUITS, ["tt"], [1.92], [-35.0, -15.0])


def rows_by_key(rows):
    return {(row["circuit"], row["tx_dbm"]): row for row in rows}


def run_main(tmp_path, *extra):
    out, png = tmp_path / "blocker_sweep.txt", tmp_path / "blocker_sweep.png"
    code = blocker.main(["--reuse", "--runs", str(CASES), *OPTIONS,
                         "--out", str(out), "--plot", str(png), *extra])
    return code, out, png


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

def test_loudest_points_first_and_ip3_last():
    order = [(point.circuit, point.tx_dbm) for point in points()]
    assert order == [("design", -15.0), ("plain_mirror", -15.0),
                     ("design", -35.0), ("plain_mirror", -35.0),
                     ("design", None), ("plain_mirror", None)]
    assert [point.bench for point in points()] == ["blocker"] * 4 + ["ip3"] * 2


def test_folder_names():
    point = blocker.Point("plain_mirror", "slow_cold", 1.95, -20.0)
    assert point.folder("build/blocker").as_posix() == \
        "build/blocker/runs/plain_mirror/slow_cold/tx_1.95ghz_-20dbm"
    assert blocker.Point("design", "tt").name == "no_tx"
    assert blocker.summary("runs/tt/tx_1.92ghz_-15dbm").name == "tx_1.92ghz_-15dbm.log"


def test_full_sweep_size():
    every = blocker.sweep(blocker.CIRCUITS, blocker.CORNERS, blocker.TX_GHZ, blocker.TX_DBM)
    assert len(every) == 2 * 4 * (3 * 5 + 1)
    assert len(set(every)) == len(every)


# -----------------------------------------------------------------------------
# Collector
# -----------------------------------------------------------------------------

def test_collect_good_runs():
    results = blocker.collect(points(), CASES)
    design = results[blocker.Point("design", "tt", 1.92, -15.0)]
    assert design.failure == ""
    assert design.figures["iip3_dbm"] == -10.8
    assert design.ic_shift_pct == pytest.approx(0.4)

    quiet = results[blocker.Point("design", "tt", 1.92, -35.0)]
    assert quiet.ic_shift_pct == pytest.approx(-0.8)
    assert quiet.figures["ic_shift_pct"] == 0.8

    ip3 = results[blocker.Point("design", "tt")]
    assert ip3.failure == "" and ip3.figures["gain_db"] == 14.15
    assert ip3.ic_shift_pct is None


def test_collect_failed_runs():
    results = blocker.collect(points(), CASES)
    ngspice = results[blocker.Point("plain_mirror", "tt", 1.92, -35.0)]
    assert ngspice.failure.startswith("blocker: ngspice failed, see build/blocker/runs/plain_mirror/")
    assert ngspice.figures == {}

    missing = results[blocker.Point("plain_mirror", "tt")]
    assert missing.failure.startswith("no ip3 run under ")
    assert missing.failure.endswith("(stopped before its run folder was written)")


def test_missing_figure_is_a_failure(tmp_path):
    point = blocker.Point("design", "tt", 1.92, -15.0)
    source = point.folder(CASES)
    shutil.copytree(source, point.folder(tmp_path))
    log = next(point.folder(tmp_path).glob("spec/blocker/*/command.log"))
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("vce_peak_v")) + "\n")
    result = blocker.read_run(point.folder(tmp_path), point)
    assert result.failure.startswith("no vce_peak_v in ")


def test_run_of_another_corner_is_not_read(tmp_path):
    point = blocker.Point("design", "slow_cold", 1.92, -15.0)
    folder = point.folder(tmp_path) / "spec" / "blocker" / "slow_cold_high_tx_dbm_-15.0_tx_ghz_1.92"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("iip3_dbm = 1\n")
    assert "no blocker run" in blocker.read_run(point.folder(tmp_path), point).failure

    ip3 = blocker.Point("design", "slow_cold")
    (ip3.folder(tmp_path) / "spec" / "ip3" / "slow_cold_high").mkdir(parents=True)
    assert "no ip3 run" in blocker.read_run(ip3.folder(tmp_path), ip3).failure


# -----------------------------------------------------------------------------
# Table and plot
# -----------------------------------------------------------------------------

def test_table_order():
    results = blocker.collect(points(), CASES)
    text = blocker.table(results, None, "", "test")
    keys = [tuple(line.split()[:4]) for line in text.splitlines()
            if line.startswith(("design ", "plain_mirror "))]
    assert keys == [("design", "tt", "none", "none"), ("design", "tt", "1.92", "-35"),
                    ("design", "tt", "1.92", "-15"), ("plain_mirror", "tt", "none", "none"),
                    ("plain_mirror", "tt", "1.92", "-35"), ("plain_mirror", "tt", "1.92", "-15")]


def test_table_keeps_failed_runs_and_fails(tmp_path, capsys):
    code, out, png = run_main(tmp_path)
    assert code == 1
    text = out.read_text()
    assert "Generated by datasheet/blocker.py (make blocker)" in text
    assert "schematic core" in text and "benches/plain_mirror.patch" in text
    assert "iref_bias of the plain mirror: 0.4708 mA, searched at tt in 3 runs" in text
    assert "design's ic_quiet_ma of 6.2500 mA (plain mirror 6.2499 mA)" in text

    header = next(line for line in text.splitlines() if line.startswith("circuit"))
    assert tuple(header.split()) == ("circuit", "corner", "tx_ghz", "tx_dbm", "ic_quiet_ma",
                                     "ic_shift_pct", "gain_db", "iip3_dbm", "vce_peak_v", "failure")
    rows = rows_by_key(blocker.read_table(out))
    assert len(rows) == 6
    assert rows[("design", -35.0)]["ic_shift_pct"] == -0.8
    assert rows[("plain_mirror", -15.0)]["ic_shift_pct"] == 11.0
    assert rows[("design", None)]["tx_ghz"] is None
    assert rows[("design", None)]["iip3_dbm"] == -0.9
    assert rows[("design", None)]["failure"] == "-"
    assert rows[("plain_mirror", -35.0)]["failure"].startswith("blocker: ngspice failed")
    assert rows[("plain_mirror", -35.0)]["iip3_dbm"] is None
    assert rows[("plain_mirror", None)]["failure"].startswith("no ip3 run")

    line = next(line for line in text.splitlines() if line.startswith("design  ") and " -15 " in line)
    assert line.split() == ["design", "tt", "1.92", "-15", "6.2500", "+0.400", "13.80", "-10.80",
                            "1.525", "-"]
    assert png.stat().st_size < 100_000
    assert "2 failed" in capsys.readouterr().out


def test_partial_accepts_failed_runs(tmp_path):
    code, out, _ = run_main(tmp_path, "--partial")
    assert code == 0
    assert "ngspice failed" in out.read_text()


def test_missing_search_record_is_named(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    (runs / blocker.SEARCH_RECORD).unlink()
    out = tmp_path / "table.txt"
    code = blocker.main(["--reuse", "--runs", str(runs), *OPTIONS, "--out", str(out),
                         "--plot", str(tmp_path / "plot.png"), "--partial"])
    assert code == 0
    assert "iref_bias of the plain mirror: none" in out.read_text()


def test_table_reads_back(tmp_path):
    result = blocker.Result(blocker.Point("plain_mirror", "fast_cold", 1.98, -20.0),
                            {"ic_quiet_ma": 6.5, "ic_tone_ma": 6.37, "gain_db": 14.0,
                             "iip3_dbm": -3.25, "vce_peak_v": 1.2})
    failed = blocker.Result(blocker.Point("design", "fast_cold"), failure="no ip3 run\nunder x")
    path = tmp_path / "table.txt"
    path.write_text(blocker.table({1: result, 2: failed}, None, "not searched", "test"))
    failed_row, first = blocker.read_table(path)
    assert first == {"circuit": "plain_mirror", "corner": "fast_cold", "tx_ghz": 1.98, "tx_dbm": -20.0,
                     "ic_quiet_ma": 6.5, "ic_shift_pct": -2.0, "gain_db": 14.0, "iip3_dbm": -3.25,
                     "vce_peak_v": 1.2, "failure": "-"}
    assert failed_row["failure"] == "no ip3 run under x"
    assert failed_row["iip3_dbm"] is None and failed_row["tx_dbm"] is None


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("design tt 1.92\n")
    with pytest.raises(blocker.MeasureError, match="cannot parse"):
        blocker.read_table(path)


# -----------------------------------------------------------------------------
# Iref search
# -----------------------------------------------------------------------------

def mirror(iref):
    """Near-proportional mirror, in mA for an Iref in A."""
    return 13.0 * (iref * 1e3) ** 1.05


def test_secant_finds_the_current():
    calls = []

    def measure(iref):
        calls.append(iref)
        return mirror(iref)

    steps = blocker.secant(6.2874, measure, 0.5e-3)
    assert steps[-1][1] == pytest.approx(6.2874, rel=blocker.SEARCH_REL)
    assert len(steps) == len(calls) <= 4
    assert calls[0] == 0.5e-3


def test_secant_is_bounded_by_count():
    calls = []

    def stuck(iref):
        calls.append(iref)
        return 5.0 + 0.001 * len(calls)

    with pytest.raises(blocker.SearchError, match="10 runs"):
        blocker.secant(6.0, stuck, 0.5e-3)
    assert len(calls) == blocker.SEARCH_RUNS


def test_secant_stops_on_a_failed_run():
    with pytest.raises(blocker.SearchError, match="no quiescent current"):
        blocker.secant(6.0, lambda iref: None, 0.5e-3)


def test_search_record_reads_back(tmp_path):
    search = blocker.Search(6.2874, [(0.5e-3, 6.66), (0.4721e-3, 6.2911)])
    blocker.write_search(tmp_path / "search.txt", search)
    read = blocker.read_search(tmp_path / "search.txt")
    assert read.target_ma == 6.2874
    assert read.iref == pytest.approx(0.4721e-3)
    assert read.current_ma == 6.2911


# -----------------------------------------------------------------------------
# Scheduler
# -----------------------------------------------------------------------------

def test_scheduler_starts_the_lowest_rank_first():
    scheduler = blocker.Scheduler(1)
    gate, order = threading.Event(), []
    first = scheduler.submit(0, gate.wait, 5)
    futures = [scheduler.submit(rank, order.append, rank) for rank in (5, 1, 3, 1)]
    gate.set()
    assert first.result(timeout=5)
    for future in futures:
        future.result(timeout=5)
    scheduler.close()
    assert order == [1, 1, 3, 5]


def test_scheduler_passes_exceptions():
    scheduler = blocker.Scheduler(2)
    future = scheduler.submit(0, int, "x")
    with pytest.raises(ValueError):
        future.result(timeout=5)
    scheduler.close()


# -----------------------------------------------------------------------------
# Plain-mirror patch
# -----------------------------------------------------------------------------

def devices(path):
    """Element lines of a deck by name, comments and blank lines left out."""
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith(("*", "."))]
    return {words[0]: words[1:] for words in lines}


def apply_patch(folder):
    return subprocess.run(["patch", "-p1", "--batch", "--input", str(ROOT / blocker.PATCH)],
                          cwd=folder, capture_output=True, text=True)


def test_patch_shorts_r1_and_r2_only(tmp_path):
    (tmp_path / "circuit").mkdir()
    shutil.copy(ROOT / "circuit" / "bias.sp", tmp_path / "circuit" / "bias.sp")
    process = apply_patch(tmp_path)
    assert process.returncode == 0, process.stdout + process.stderr

    before = devices(ROOT / "circuit" / "bias.sp")
    after = devices(tmp_path / "circuit" / "bias.sp")
    resistors = {"xr1", "xr2a", "xr2b", "xr2c", "xr2d"}
    assert resistors <= set(before)
    assert not resistors & set(after)
    assert after.pop("vr1") == ["iref", "chk", "dc", "0"]
    assert after.pop("vr2") == ["iref", "nb2", "dc", "0"]
    assert after == {name: words for name, words in before.items() if name not in resistors}
    assert after["xq2a"] == after["xq2b"] == ["iref", "nb2", "vss", "vss", "npn13G2", "Nx=1"]


def test_patch_header_and_work_tree():
    text = (ROOT / blocker.PATCH).read_text()
    head = text[:text.index("\n--- ")]
    assert "Plain-mirror reference for the blocker sweep" in head
    assert "make blocker" in head and "copy" in head
    assert "neither a product option nor a fault" in head
    assert "never applied" in head
    assert "xr1" in devices(ROOT / "circuit" / "bias.sp")


def test_copy_is_patched_and_the_work_tree_is_not(tmp_path):
    copy = blocker.copy_sources(ROOT, tmp_path / "plain_mirror", 0.4717e-3)
    assert "xr1" not in devices(copy / "circuit" / "bias.sp")
    assert blocker.read_iref(copy) == pytest.approx(0.4717e-3)
    assert (copy / "signoff" / "lna.toml").is_file()
    assert (copy / "benches" / "blocker.sh").read_text() == (ROOT / "benches" / "blocker.sh").read_text()
    assert "xr1" in devices(ROOT / "circuit" / "bias.sp")
    assert blocker.read_iref(ROOT) == pytest.approx(0.5e-3)


def test_set_iref_changes_one_line(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / blocker.SUPPLY, tmp_path / blocker.SUPPLY)
    blocker.set_iref(tmp_path, 0.47171e-3)
    before = (ROOT / blocker.SUPPLY).read_text().splitlines()
    after = (tmp_path / blocker.SUPPLY).read_text().splitlines()
    assert [pair for pair in zip(before, after) if pair[0] != pair[1]] == \
        [(".param iref_bias = 0.5m", ".param iref_bias = 0.47171m")]
    assert len(before) == len(after)


def test_iref_line_must_be_there_once(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "supply.inc").write_text(".param vdd = 1.2\n")
    with pytest.raises(blocker.MeasureError, match="0 iref_bias lines"):
        blocker.set_iref(tmp_path, 0.5e-3)
