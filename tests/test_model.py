import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ldo_model as m  # noqa: E402
import model_bench as mb  # noqa: E402


# THE MODEL'S EQUATIONS
def test_ota_gain_is_gm_over_the_sum_of_conductances():
    assert m.ota_gain(1e-3, 1e-6, 1e-6) == pytest.approx(500)
    # the switched load counts: without it the gain doubles
    assert m.ota_gain(1e-3, 1e-6, 0) == pytest.approx(1000)


@pytest.mark.parametrize("gm, g_out, g_sc", [(0, 1e-6, 1e-6), (1e-3, 0, 0), (1e-3, -1e-6, 0)])
def test_ota_gain_refuses_what_is_not_a_loaded_amplifier(gm, g_out, g_sc):
    with pytest.raises(m.ModelError):
        m.ota_gain(gm, g_out, g_sc)


def test_load_regulation_known_case():
    # 3 mV over 4.5 mA, the same whichever load's input is the larger
    assert m.load_regulation(0.0107, 0.0077, 0.5e-3, 5e-3) == pytest.approx(0.003 / 4.5e-3)
    assert m.load_regulation(0.0077, 0.0107, 0.5e-3, 5e-3) == pytest.approx(0.003 / 4.5e-3)
    with pytest.raises(m.ModelError):
        m.load_regulation(0.0107, 0.0077, 5e-3, 0.5e-3)


def test_vsg_interpolates_in_log_current():
    i_table = [1e-4, 1e-3, 1e-2]
    vsg = [0.3, 0.4, 0.5]
    assert m.vsg_at(1e-3, i_table, vsg) == pytest.approx(0.4)
    assert m.vsg_at(np.sqrt(1e-4 * 1e-3), i_table, vsg) == pytest.approx(0.35)


@pytest.mark.parametrize("current", [1e-5, 1e-1])
def test_vsg_refuses_a_current_outside_the_sweep(current):
    with pytest.raises(m.ModelError):
        m.vsg_at(current, [1e-4, 1e-3, 1e-2], [0.3, 0.4, 0.5])


def test_vsg_refuses_a_sweep_that_does_not_rise():
    with pytest.raises(m.ModelError):
        m.vsg_at(1e-3, [1e-4, 1e-3, 1e-3], [0.3, 0.4, 0.5])


def test_offset_line_and_its_inverse():
    # V_OS = -0.1 - 0.05 VE: at VE 0.5 V it is -0.125, at 0.9 V -0.145
    v0, s = m.offset_line(0.5, -0.125, 0.9, -0.145)
    assert (v0, s) == (pytest.approx(-0.1), pytest.approx(-0.05))
    # swapped points give the same line
    assert m.offset_line(0.9, -0.145, 0.5, -0.125) == (pytest.approx(v0), pytest.approx(s))
    vg = 0.7 + (-0.1 - 0.05 * 0.7)
    assert m.ve_for_vg(vg, v0, s) == pytest.approx(0.7)


def test_switched_conductance_sign_and_order():
    assert m.switched_conductance(0.5, 1e-6, 0.9, 3e-6) == pytest.approx(5e-6)
    assert m.switched_conductance(0.9, 3e-6, 0.5, 1e-6) == pytest.approx(5e-6)
    with pytest.raises(m.ModelError):
        m.switched_conductance(0.5, 3e-6, 0.9, 1e-6)


def test_error_pct_both_ways_and_refuses_zero():
    assert m.error_pct(1.2, 1.0) == pytest.approx(20)
    assert m.error_pct(0.8, 1.0) == pytest.approx(20)
    assert m.error_pct(1.0, 0.5) == pytest.approx(100)
    with pytest.raises(m.ModelError):
        m.error_pct(1.0, 0.0)


# THE BENCH'S READING
def test_figures_reads_numbers_and_refuses_garble():
    found = mb.figures("noise\nreg_v_l = 0.8012\n  gm_s = 1.5e-04 \n")
    assert found == {"reg_v_l": 0.8012, "gm_s": 1.5e-4}
    with pytest.raises(mb.BenchError):
        mb.figures("reg_v_l = 0.80x12\n")


def test_need_refuses_missing_and_nan():
    with pytest.raises(mb.BenchError):
        mb.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(mb.BenchError):
        mb.need({"a": float("nan")}, ["a"], "deck")


def test_read_pass_sorts_and_drops_the_flat_bottom(tmp_path):
    path = tmp_path / "pass.txt"
    rows = []
    for k in range(120):
        vsg = 1.0 - k * 0.01
        current = 1e-12 if vsg <= 0.05 else 1e-3 * vsg ** 2
        rows.append(f"{vsg} {vsg} {vsg} {current}")
    path.write_text("\n".join(rows) + "\n")
    current, vsg = mb.read_pass(str(path))
    assert vsg == sorted(vsg)
    assert all(b > a for a, b in zip(current, current[1:]))
    assert m.vsg_at(1e-3 * 0.5 ** 2, current, vsg) == pytest.approx(0.5, abs=1e-3)


def test_read_pass_refuses_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "pass.txt"
    path.write_text("0.1 0.1 0.1 1e-6\n" * 10)
    with pytest.raises(mb.BenchError):
        mb.read_pass(str(path))
    path.write_text("0.1 0.1 1e-6\n" * 200)
    with pytest.raises(mb.BenchError):
        mb.read_pass(str(path))


def test_model_pass_and_baseline_decks_carry_the_cores_pass_device():
    def device(path, name):
        lines = open(path).read().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
        hit = [line.split() for line in joined if line.upper().startswith(name + " ")]
        assert len(hit) == 1, path
        return hit[0][5:]
    root = os.path.join(HERE, "..")
    core = device(os.path.join(root, "ip", "ldo_core.spice"), "XMP")
    assert device(os.path.join(root, "benches", "model_pass.sp"), "XMP") == core
    assert device(os.path.join(root, "benches", "baseline.sp"), "XPASS") == core


# THE OTA'S LARGE-SIGNAL BALANCE
def test_input_for_current_known_and_refused():
    v_in = [0.79, 0.80, 0.81, 0.82]
    i_out = [-10e-6, 0.0, 10e-6, 18e-6]
    assert m.input_for_current(5e-6, v_in, i_out) == pytest.approx(0.805)
    # the gain falls: 14 uA needs half the last step
    assert m.input_for_current(14e-6, v_in, i_out) == pytest.approx(0.815)
    with pytest.raises(m.ModelError):
        m.input_for_current(20e-6, v_in, i_out)          # beyond the sweep
    with pytest.raises(m.ModelError):
        m.input_for_current(-20e-6, v_in, i_out)         # below it
    with pytest.raises(m.ModelError):
        m.input_for_current(5e-6, v_in[::-1], i_out)     # falling input points


def test_read_sweep_columns_and_refusals(tmp_path):
    path = tmp_path / "ota_dc.txt"
    rows = [f"{0.78 + k * 1e-4:.4f} {k * 1e-7:.3e}" for k in range(601)]
    path.write_text("\n".join(rows) + "\n")
    v_in, i_out = mb.read_sweep(str(path))
    assert len(v_in) == 601 and v_in[0] == pytest.approx(0.78) and i_out[10] == pytest.approx(1e-6)
    path.write_text("\n".join(rows[:50]) + "\n")
    with pytest.raises(mb.BenchError):
        mb.read_sweep(str(path))
    path.write_text("\n".join(rows).replace("0.7800 ", "0.7800 x ", 1) + "\n")
    with pytest.raises(mb.BenchError):
        mb.read_sweep(str(path))
    with pytest.raises(OSError):
        mb.read_sweep(str(tmp_path / "absent.txt"))


# THE OFFSET SPREAD AND THE ERROR DISTRIBUTION
def test_error_samples_signs_and_scale():
    # an OTA that gives 1 uA more at zero input needs 1 uA / 1 mS = 1 mV less input
    e = m.error_samples(0.005, [1e-6, 0.0], 0.0, 1e-3, [0.0, 0.0], 0.0, 1.0, 100)
    assert e == pytest.approx([0.004, 0.005])
    # a delivered offset 10 mV higher lowers VE by 10 mV / (1 + s), and the input by that / A
    e = m.error_samples(0.005, [0.0, 0.0], 0.0, 1e-3, [0.01, 0.0], 0.0, 0.5, 100)
    assert e == pytest.approx([0.005 - 0.01 / 50, 0.005])
    with pytest.raises(m.ModelError):
        m.error_samples(0.0, [0.0], 0.0, 1e-3, [0.0], 0.0, 1.0, 100)
    with pytest.raises(m.ModelError):
        m.error_samples(0.0, [0.0, 0.0], 0.0, 0.0, [0.0, 0.0], 0.0, 1.0, 100)


def test_error_distribution_known_population():
    errors = [-0.030, -0.010, 0.0, 0.010, 0.030]
    mean, sigma, counted, normal = m.error_distribution(errors, 0.024)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.std(errors, ddof=1))
    assert counted == pytest.approx(0.6)
    # a normal law at sigma 22.4 mV puts 71.7% inside +/-24 mV
    assert normal == pytest.approx(0.717, abs=0.002)
    # a shifted population loses yield on one side, the same either way
    _, _, _, right = m.error_distribution([0.02, 0.022, 0.018, 0.021], 0.024)
    _, _, _, left = m.error_distribution([-0.02, -0.022, -0.018, -0.021], 0.024)
    assert right == pytest.approx(left) and right < 0.999
    with pytest.raises(m.ModelError):
        m.error_distribution([0.01, float("nan")], 0.024)


def test_output_noise_known_cases():
    # with no delivered-offset noise the output carries the OTA's input noise alone
    assert m.output_noise(10e-6, 0.0, 1.0, 1e9, 3e-12, 27, 4) == pytest.approx(10e-6, rel=1e-6)
    # a 100 uV reference noise over a gain of 10 adds 10 uV in quadrature (kT/C kept tiny)
    assert m.output_noise(10e-6, 100e-6, 1.0, 10, 1.0, 27, 4) == \
        pytest.approx(math.sqrt(2) * 10e-6, rel=1e-6)
    # kT/C of 3 pF at 27 C, both buckets over four slices: sqrt(2 kT / 12 pF) = 26.3 uV
    assert m.output_noise(0.0, 0.0, 1.0, 1.0, 3e-12, 27, 4) == pytest.approx(26.3e-6, rel=0.01)
    with pytest.raises(m.ModelError):
        m.output_noise(-1e-6, 0.0, 1.0, 10, 3e-12, 27, 4)


def test_copies_repeats_each_block_and_refuses_unclosed():
    text = "a\n* COPY\nX@K@ n@K@\n* END COPY\nb\n* COPY\necho @K@\n* END COPY\n"
    assert mb.copies(text, 2) == "a\nX0 n0\nX1 n1\nb\necho 0\necho 1\n"
    with pytest.raises(mb.BenchError):
        mb.copies("* COPY\nX@K@\n", 2)
    with pytest.raises(mb.BenchError):
        mb.copies("X\n* END COPY\n", 2)


def test_mismatch_header_switches_on_and_seeds(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = mb.mismatch_header(str(path), 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "seed=1" not in text
    path.write_text(".temp 27\n")
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(str(path), 7)


def test_read_samples_in_order_and_refuses_gaps():
    text = ("sample 1 i0_light_a = 2e-6 i0_heavy_a = 3e-6 vos_ref_v = 0.02\n"
            "sample 0 i0_light_a = 1e-6 i0_heavy_a = 4e-6 vos_ref_v = 0.01\n")
    light, heavy, vos = mb.read_samples(text, 2)
    assert light == [1e-6, 2e-6] and heavy == [4e-6, 3e-6] and vos == [0.01, 0.02]
    with pytest.raises(mb.BenchError):
        mb.read_samples(text, 3)
    with pytest.raises(mb.BenchError):
        mb.read_samples(text + "sample 2 i0_light_a = x\n", 3)


def test_header_temp(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.1\n.temp 70\n")
    assert mb.header_temp(str(path)) == 70
    path.write_text(".param vdd=1.1\n")
    with pytest.raises(mb.BenchError):
        mb.header_temp(str(path))


# THE PUMP'S REFRESH LAG
def test_slot_means_of_a_ramp_and_refusals():
    time = np.linspace(0, 100e-9, 1001)
    means = m.slot_means(time, 1e7 * time, 0, 4, 25e-9)
    assert means == pytest.approx([0.125, 0.375, 0.625, 0.875])
    with pytest.raises(m.ModelError):
        m.slot_means(time, 1e7 * time, 0, 5, 25e-9)
    with pytest.raises(m.ModelError):
        m.slot_means(time, np.ones(10), 0, 1, 25e-9)


def test_refresh_lag_recovers_a_known_decay():
    # 80% at once, the rest decaying by 0.85 a slot; slot 0 holds the edge and is skipped
    f0, ratio = 0.8, 0.85
    remaining = [(1 - f0) * ratio ** (k + 0.5) for k in range(40)]
    remaining[0] = 0.5
    got_f0, tau = m.refresh_lag(remaining, 25e-9)
    assert got_f0 == pytest.approx(f0, abs=1e-6)
    assert tau == pytest.approx(-25e-9 / math.log(ratio), rel=1e-6)
    with pytest.raises(m.ModelError):
        m.refresh_lag([0.5, 0.01, 0.01, 0.01], 25e-9)        # nothing left to fit
    with pytest.raises(m.ModelError):
        m.refresh_lag([0.5, 0.1, 0.2, 0.4, 0.8], 25e-9)      # growing, not decaying


def test_lag_phase_sign_and_limits():
    # a lag, largest between the two corners, none when all of the step comes at once
    assert m.lag_phase_deg(1e6, 0.8, 150e-9) < 0
    assert m.lag_phase_deg(1e6, 1.0, 150e-9) == pytest.approx(0)
    # f0 = 0, a single pole: -45 degrees at 1 / (2 pi tau)
    assert m.lag_phase_deg(1 / (2 * math.pi * 150e-9), 0.0, 150e-9) == pytest.approx(-45)


def test_read_step_columns_and_refusals(tmp_path):
    path = tmp_path / "pump_step.txt"
    rows = [f"{k}e-9 1.7 {k}e-9 1.67" for k in range(1200)]
    path.write_text("\n".join(rows) + "\n")
    time, vg = mb.read_step(str(path))
    assert len(time) == 1200 and vg[0] == 1.7
    path.write_text("\n".join(rows[:10]) + "\n")
    with pytest.raises(mb.BenchError):
        mb.read_step(str(path))
    path.write_text("1e-9 1.7\n" * 1200)
    with pytest.raises(mb.BenchError):
        mb.read_step(str(path))


def test_main_refuses_unknown_arguments_and_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(mb.BenchError, match="usage"):
        mb.main(["--block"])
    with pytest.raises(mb.BenchError, match="usage"):
        mb.main(["--blocks", "--blocks"])
    for argv in ([], ["--blocks"]):
        with pytest.raises(mb.BenchError, match="not set"):
            mb.main(argv)
