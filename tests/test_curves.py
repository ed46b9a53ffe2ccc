import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import curves  # noqa: E402

# TWO TONES ON VIN, A KNOWN REJECTION AT EACH, WITH THE PUMP'S RIPPLE AND A DRIFT ON VOUT
START, STOP = 1.6e-6, 11.6e-6
TONES = (1e5, 1e6)
REJECTION_DB = (-43.0, -21.0)
AMPLITUDE = 20e-3


def waveforms(jitter=True):
    rng = np.random.default_rng(7)
    steps = np.full(14000, 1e-9)
    if jitter:
        steps *= rng.uniform(0.3, 1.7, steps.size)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    vin = np.full_like(time, 1.2)
    vout = np.full_like(time, 0.8)
    on = time >= 1e-6
    for freq, gain_db, phase in zip(TONES, REJECTION_DB, (0.7, -1.9)):
        arg = 2 * np.pi * freq * (time - 1e-6)
        vin += on * AMPLITUDE * np.sin(arg)
        vout += on * AMPLITUDE * 10 ** (gain_db / 20) * np.sin(arg + phase)
    # pump ripple: 1.5 mV at 5 MHz and a 40 MHz comb, far above the tones
    vout += 1.5e-3 * np.sin(2 * np.pi * 5e6 * time) + 0.5e-3 * np.sign(np.sin(2 * np.pi * 40e6 * time))
    # what is left of the start: a 0.3 mV tail of 0.5 us and a drift of 0.1 mV over the window
    vout += 0.3e-3 * np.exp(-time / 0.5e-6) + 0.1e-3 * (time - START) / (STOP - START)
    return time, vin, vout


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {s[k]:.12e}" for s in signals) + "\n")


def test_known_rejection_within_0p1_db():
    time, vin, vout = waveforms()
    got = curves.rejection_db(time, vin, vout, TONES, START, STOP)
    for value, expected in zip(got, REJECTION_DB):
        assert value == pytest.approx(expected, abs=0.1)


def test_swapped_ratio_flips_the_sign():
    time, vin, vout = waveforms()
    got = curves.rejection_db(time, vout, vin, TONES, START, STOP)
    for value, expected in zip(got, REJECTION_DB):
        assert value == pytest.approx(-expected, abs=0.1)


def test_half_the_output_reads_6_db_less():
    time, vin, vout = waveforms()
    full = curves.rejection_db(time, vin, vout, TONES, START, STOP)
    half = curves.rejection_db(time, vin, 0.8 + (vout - 0.8) / 2, TONES, START, STOP)
    for a, b in zip(full, half):
        assert a - b == pytest.approx(20 * math.log10(2), abs=0.1)


def test_lockin_command_reads_the_file(tmp_path, capsys):
    time, vin, vout = waveforms()
    write_wrdata(tmp_path / "psrr.txt", time, vin, vout)
    code = curves.main(["lockin", "--dir", str(tmp_path), "--start", str(START), "--stop", str(STOP),
                        "--tone", "100k=1e5", "--tone", "1m=1e6"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["psrr_db_100k"]) == pytest.approx(REJECTION_DB[0], abs=0.1)
    assert float(printed["psrr_db_1m"]) == pytest.approx(REJECTION_DB[1], abs=0.1)


def test_missing_file_fails(tmp_path):
    code = curves.main(["lockin", "--dir", str(tmp_path), "--start", str(START), "--stop", str(STOP),
                        "--tone", "1m=1e6"])
    assert code == 1


def test_garbled_file_fails(tmp_path):
    time, vin, vout = waveforms()
    write_wrdata(tmp_path / "psrr.txt", time, vin, vout)
    with open(tmp_path / "psrr.txt", "a") as handle:
        handle.write("1.2e-5 0.8 1.2e-5 nan?\n")
    code = curves.main(["lockin", "--dir", str(tmp_path), "--start", str(START), "--stop", str(STOP),
                        "--tone", "1m=1e6"])
    assert code == 1


def test_one_column_short_fails(tmp_path):
    time, vin, vout = waveforms()
    write_wrdata(tmp_path / "psrr.txt", time, vin)
    code = curves.main(["lockin", "--dir", str(tmp_path), "--start", str(START), "--stop", str(STOP),
                        "--tone", "1m=1e6"])
    assert code == 1


def test_window_of_partial_cycles_fails():
    time, vin, vout = waveforms()
    with pytest.raises(curves.CurveError):
        curves.rejection_db(time, vin, vout, TONES, START, STOP - 50e-9)


def test_tone_not_whole_in_window_fails():
    time, vin, vout = waveforms()
    with pytest.raises(curves.CurveError):
        curves.rejection_db(time, vin, vout, (1.5e5,), START, START + 10.2e-6)


def test_no_tone_on_vin_fails():
    time, vin, vout = waveforms()
    with pytest.raises(curves.CurveError):
        curves.rejection_db(time, np.full_like(time, 1.2), vout, TONES, START, STOP)


def test_window_outside_data_fails():
    time, vin, vout = waveforms()
    with pytest.raises(curves.CurveError):
        curves.rejection_db(time, vin, vout, TONES, START + 10e-6, STOP + 10e-6)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.figures(str(tmp_path / "run.log"))


def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 12\nline_reg_mv_per_v = 1.234\nvo1 = 8.0e-01 at= 1e-6\n")
    assert curves.figures(str(log)) == {"line_reg_mv_per_v": 1.234}
