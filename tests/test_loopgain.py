import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loopgain  # noqa: E402

# TWO-POLE LOOP WITH A KNOWN CROSSOVER
DC_GAIN = 300.0
POLE1_HZ = 4e3
POLE2_HZ = 2.5e6


def two_pole(freq):
    s = 2j * np.pi * freq
    return DC_GAIN / ((1 + s / (2 * np.pi * POLE1_HZ)) * (1 + s / (2 * np.pi * POLE2_HZ)))


def exact_crossover():
    low, high = 1e5, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(two_pole(low)))


def write_probe(path, transfer, scale=1.0, sign=-1.0, garble=None):
    """Tones on VFB and the loop's answer on VOUT, sampled on an uneven grid as ngspice writes it."""
    freqs = [loopgain.TONE_BASE_HZ * h for h in loopgain.TONE_HARMONICS]
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 13e-6, 32000))
    time[0], time[-1] = 0.0, 13e-6
    vfb = np.full_like(time, 0.8)
    vout = np.full_like(time, 0.8)
    for k, freq in enumerate(freqs):
        phase = 0.7 * k
        gain = scale * transfer(freq)
        vfb += 1.5e-3 * np.sin(2 * np.pi * freq * time + phase)
        vout += sign * 1.5e-3 * abs(gain) * np.sin(2 * np.pi * freq * time + phase + np.angle(gain))
    ve = 0.6 + 0.01 * np.sin(2 * np.pi * freqs[2] * time)
    vg = 0.5 + 0.0045 * np.sin(2 * np.pi * freqs[2] * time)
    with open(path, "w") as handle:
        for k, moment in enumerate(time):
            line = " ".join(f"{moment:.9e} {value:.9e}" for value in (vout[k], vfb[k], ve[k], vg[k]))
            if garble is not None and k == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    return path


def test_known_loop_recovered(tmp_path):
    ugf, margin = exact_crossover()
    measured_ugf, measured_margin, alpha = loopgain.analyse(write_probe(tmp_path / "p.txt", two_pole), 4.5e-6, 7e-6)
    assert measured_ugf == pytest.approx(ugf, rel=0.03)
    assert measured_margin == pytest.approx(margin, abs=1.5)
    assert alpha == pytest.approx(0.45, rel=0.01)


def test_gain_doubled_moves_crossover(tmp_path):
    ugf, _ = exact_crossover()
    measured_ugf, _, _ = loopgain.analyse(write_probe(tmp_path / "p.txt", two_pole, scale=2.0), 4.5e-6, 7e-6)
    assert measured_ugf > 1.3 * ugf


def test_wrong_sign_is_not_a_stable_loop(tmp_path):
    _, margin = exact_crossover()
    _, measured_margin, _ = loopgain.analyse(write_probe(tmp_path / "p.txt", two_pole, sign=1.0), 4.5e-6, 7e-6)
    assert abs(measured_margin - margin) > 90


def test_both_windows_printed(tmp_path, capsys):
    write_probe(tmp_path / "probe.txt", two_pole)
    assert loopgain.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pm_light_deg", "ugf_light_mhz", "alpha", "pm_heavy_deg", "ugf_heavy_mhz"}


def test_missing_file_fails(tmp_path):
    assert loopgain.main(["--dir", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write_probe(tmp_path / "probe.txt", two_pole, garble=500)
    assert loopgain.main(["--dir", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    path = write_probe(tmp_path / "probe.txt", two_pole)
    with open(path, "a") as handle:
        handle.write("1.4e-05 0.8\n")
    assert loopgain.main(["--dir", str(tmp_path)]) == 1


def test_no_crossover_fails(tmp_path):
    write_probe(tmp_path / "probe.txt", lambda freq: 0.5 * two_pole(freq) / DC_GAIN)
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
