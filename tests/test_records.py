import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402

RUN_LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
xldo.xcore.xs4_onb                     1.09999
vsense#branch                       0.00500127
No. of Data Rows : 4820
e_hi                =  8.038897e-01 at=  1.573552e-06
e_lo                =  7.915197e-01 at=  1.319444e-06
vout_avg            =  7.981234e-01 from=  1.300000e-06 to=  2.100000e-06
vout_err_mv = 8.4803
Note: Simulation executed from .control section
"""
NAMES = ("e_hi", "e_lo", "vout_avg", "vout_err_mv")


def test_parse_known_answer():
    f = records.parse_run_log(RUN_LOG, NAMES)
    assert f["e_hi"] == pytest.approx(0.8038897)
    assert f["e_lo"] == pytest.approx(0.7915197)
    assert f["vout_avg"] == pytest.approx(0.7981234)
    assert f["vout_err_mv"] == pytest.approx(8.4803)


def test_parse_both_orders():
    lines = RUN_LOG.splitlines()
    assert records.parse_run_log("\n".join(reversed(lines)), NAMES) == records.parse_run_log(RUN_LOG, NAMES)


def test_parse_missing_figure_fails():
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith("vout_avg"))
    with pytest.raises(records.RecordError, match="missing vout_avg"):
        records.parse_run_log(text, NAMES)


@pytest.mark.parametrize("bad", ["failed", "8.0.1e-01", "nan", "", "inf"])
def test_parse_garbled_figure_fails(bad):
    text = RUN_LOG.replace("8.038897e-01", bad)
    with pytest.raises(records.RecordError):
        records.parse_run_log(text, NAMES)


def test_parse_conflicting_repeat_fails():
    with pytest.raises(records.RecordError, match="twice"):
        records.parse_run_log(RUN_LOG + "e_lo = 0.5\n", NAMES)


def test_errors_known_answer_and_sign():
    # band 0.79..0.81: centred, 10 mV either way
    assert records.err_mv(0.81, 0.79) == pytest.approx(10.0)
    assert records.signed_mv(0.81, 0.79) == pytest.approx(0.0)
    # band above 0.8 V: positive error; below: negative, same size
    assert records.signed_mv(0.83, 0.82) == pytest.approx(25.0)
    assert records.err_mv(0.83, 0.82) == pytest.approx(30.0)
    assert records.signed_mv(0.78, 0.77) == pytest.approx(-25.0)
    assert records.err_mv(0.78, 0.77) == pytest.approx(30.0)


def test_read_run_checks_deck_error(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert records.read_run(tmp_path)["vout_err_mv"] == pytest.approx(8.4803)
    (tmp_path / "run.log").write_text(RUN_LOG.replace("8.4803", "4.2401"))
    with pytest.raises(records.RecordError, match="deck error"):
        records.read_run(tmp_path)


def test_read_run_without_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no run.log"):
        records.read_run(tmp_path)


def test_spice_number():
    assert records.spice_number("5m") == pytest.approx(0.005)
    assert records.spice_number("0.5m") == pytest.approx(0.0005)
    assert records.spice_number("1.45") == pytest.approx(1.45)
    with pytest.raises(records.RecordError):
        records.spice_number("5mA")


def run_folder(out, name, log):
    """A run folder of the steady bench under a signoff --out folder, with its run.log."""
    folder = out / "spec" / "steady" / name
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)


def test_folder_name():
    key = records.parse_folder_name("fs_cold_iload_0.5m_temp_70.0_vdd_1.45_sample_3")
    assert key == {"corner": "fs_cold", "iload": pytest.approx(0.0005), "temp": 70.0,
                   "vdd": pytest.approx(1.45), "sample": 3}
    assert "sample" not in records.parse_folder_name("slow_iload_5m_temp_0.0_vdd_1.1")
    for bad in ("slowish_iload_5m_temp_0.0_vdd_1.1", "slow_iload_5m_temp_0.0", "slow_iload_5m_temp"):
        with pytest.raises(records.RecordError):
            records.parse_folder_name(bad)


def test_sweep_rows_mark_missing_and_garbled_runs_failed(tmp_path):
    run_folder(tmp_path, "typical_iload_0.5m_temp_0.0_vdd_1.1", RUN_LOG)
    run_folder(tmp_path, "slow_iload_5m_temp_70.0_vdd_1.8", RUN_LOG.replace("7.915197e-01", "7.91x"))
    rows = records.sweep_rows(tmp_path)
    assert len(rows) == 5 * 4 * 2 * 3  # every crossing, failed ones kept
    by = {tuple(r[:4]): r for r in rows}
    ok = by[("typical", "1.1", "0", "0.5m")]
    assert ok[-1] == "ok"
    assert float(ok[7]) == pytest.approx(0.8038897 - 0.7915197)  # ripple, positive
    assert float(ok[8]) == pytest.approx(8.4803)
    assert by[("slow", "1.8", "70", "5m")][-1].startswith("failed")
    assert by[("fast", "1.2", "0", "2m")][-1] == "failed: no run folder"
    assert sum(r[-1] == "ok" for r in rows) == 1


def test_lowest_vin_known_answer():
    grid = records.grid_values()
    assert grid[0] == 0.80 and grid[-1] == 1.30 and len(grid) == 51
    runs = []

    def evaluate(values):
        runs.extend(values)
        return {v: (5.0 if v >= 1.03 - 1e-9 else 40.0) for v in values}

    idx, results = records.lowest_vin(evaluate, grid, 4)
    assert grid[idx] == pytest.approx(1.03)
    assert results[1.02] == 40.0 and results[1.03] == 5.0
    assert len(runs) < 20


def test_lowest_vin_edges_and_failed_runs():
    grid = records.grid_values()
    idx, results = records.lowest_vin(lambda vs: {v: 1.0 for v in vs}, grid, 4)
    assert idx == 0 and 0.79 in results  # the value below the grid is run
    idx, _ = records.lowest_vin(lambda vs: {v: None for v in vs}, grid, 4)
    assert idx is None  # a crashed run never holds
    idx, _ = records.lowest_vin(lambda vs: {v: 30.0 for v in vs}, grid, 2)
    assert idx is None


def test_stats_known_answer():
    mean, sigma = records.stats([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)


def test_read_csv_garbled_fails(tmp_path):
    p = tmp_path / "x.csv"
    p.write_text("# generated\n")
    with pytest.raises(records.RecordError):
        records.read_csv(p)


def test_mc_rows_keep_failed_and_stopped_samples(tmp_path):
    run_folder(tmp_path, "slow_iload_5m_temp_0.0_vdd_1.1_sample_1", RUN_LOG)
    run_folder(tmp_path, "slow_iload_5m_temp_0.0_vdd_1.1_sample_2", None)  # in flight, no run.log yet
    run_folder(tmp_path, "slow_iload_5m_temp_0.0_vdd_1.1", RUN_LOG)
    rows, not_started = records.mc_rows("c", "slow", "1.1", "0", "5m", tmp_path, 5, stopped=True)
    assert not_started == 3
    assert [r[1] for r in rows] == [1, 2]  # the nominal run is no sample
    assert rows[0][-1] == "ok"
    assert float(rows[0][4]) == pytest.approx(1e3 * ((0.8038897 + 0.7915197) / 2 - 0.8))
    assert rows[1][-1].startswith("failed: stopped unfinished")
    rows, _ = records.mc_rows("c", "slow", "1.1", "0", "5m", tmp_path, 5)
    assert rows[1][-1] == "failed: no run.log"
