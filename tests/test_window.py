import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import window  # noqa: E402

OUTPUT = """window typical vdd=1.1: vsg_light_v=0.34463, vsg_heavy_v=0.5634, vr_v=0.31096, vain_v=0.18775, cgate_pf=1.3326
window typical vdd=1.8: vsg_light_v=0.29368, vsg_heavy_v=0.50059, vr_v=0.31137, vain_v=0.30227, cgate_pf=1.2046
Not a sign-off. Schematic of pass_pfet, offset_ref; runs in build/signoff/dev_ref.sim.window/spec
"""


def test_parse_reads_both_supplies():
    table = window.parse_figures(OUTPUT, "typical")
    assert table[1.1]["vsg_heavy_v"] == pytest.approx(0.5634)
    assert table[1.8]["vain_v"] == pytest.approx(0.30227)


def test_parse_missing_figure_raises():
    text = OUTPUT.replace("vr_v=0.31137, ", "")
    with pytest.raises(ValueError, match="missing vr_v"):
        window.parse_figures(text, "typical")


def test_parse_missing_supply_raises():
    text = "\n".join(line for line in OUTPUT.splitlines() if "vdd=1.8" not in line)
    with pytest.raises(ValueError, match="vdd=1.8"):
        window.parse_figures(text, "typical")


def test_parse_garbled_value_raises():
    with pytest.raises(ValueError, match="not a number"):
        window.parse_figures(OUTPUT.replace("0.5634", "0.56.34"), "typical")
    with pytest.raises(ValueError, match="not a number"):
        window.parse_figures(OUTPUT.replace("0.5634", "nan"), "typical")


def test_bounds_known_values():
    # DV_TOP = 0.1 V (revised OTA), VE_MIN = 0.2 V, VE_CLAMP = 0.1 V, oxide 1.8 V
    lower, upper, oxide = window.bounds(1.1, 0.35, 0.6)
    assert lower == pytest.approx(-0.25)
    assert upper == pytest.approx(0.3)
    assert oxide == pytest.approx(-0.8)


def test_margins_sign():
    # V_OS = A*(VIN - 1.8) = -0.07 at A = 0.1, VIN = 1.1: light margin -0.07 - (0.1 - 0.2) = 0.03,
    # heavy margin (1.1 - 0.2 - 0.5) + 0.07 = 0.47, oxide margin -0.07 + 0.8 = 0.73
    values = dict((label, value) for value, label in window.margins([("m 1.1 V", 1.1, 0.2, 0.5)], 0.1))
    assert values["m 1.1 V light"] == pytest.approx(0.03)
    assert values["m 1.1 V heavy"] == pytest.approx(0.47)
    assert values["m 1.1 V oxide"] == pytest.approx(0.73)


def test_known_answer():
    # light margin at 1.1 V: 0.1 - 0.7 A >= 0.025 -> A <= 0.107 -> 0.105 on the grid.
    # A swapped sign of V_OS, or swapped light/heavy Vsg in the bounds, gives A = 0.5;
    # DV_TOP = 0.2 instead of 0.1 leaves no slope (fall-back, A = 0).
    rows = [("k 1.1 V", 1.1, 0.2, 0.5), ("k 1.8 V", 1.8, 0.15, 0.45)]
    assert window.choose_slope(rows) == (pytest.approx(0.105), True)


def test_known_answer_notes_table():
    # the pass device's figures in ref_notes.md: fast 1.1 V light binds, 0.062 - 0.7 A >= 0.025
    rows = [
        ("typical 1.1 V", 1.1, 0.345, 0.563), ("typical 1.8 V", 1.8, 0.294, 0.501),
        ("slow 1.1 V", 1.1, 0.499, 0.698), ("slow 1.8 V", 1.8, 0.450, 0.641),
        ("fast 1.1 V", 1.1, 0.162, 0.408), ("fast 1.8 V", 1.8, 0.108, 0.338),
        ("fs_cold 1.1 V", 1.1, 0.243, 0.465), ("fs_cold 1.8 V", 1.8, 0.193, 0.401),
        ("sf_hot 1.1 V", 1.1, 0.413, 0.637), ("sf_hot 1.8 V", 1.8, 0.361, 0.574),
    ]
    assert window.choose_slope(rows) == (pytest.approx(0.05), True)


def test_swapped_bound_caught():
    # heavy side wants A >= 0.107 (upper = -0.05), light side allows A <= 0.2 (lower = -0.165):
    # the rule takes the top of the interval, 0.2 (the bottom would be 0.11). Swapped light/heavy
    # Vsg gives 0.5; a swapped sign of V_OS fails the heavy side at every A (fall-back).
    rows = [("s 1.1 V", 1.1, 0.265, 0.95)]
    slope, met = window.choose_slope(rows)
    assert met
    assert slope == pytest.approx(0.2)
    values = dict((label, value) for value, label in window.margins(rows, slope))
    assert values["s 1.1 V light"] == pytest.approx(0.025)
    assert values["s 1.1 V heavy"] == pytest.approx(0.09)


def test_tighter_row_in_either_order():
    # tight alone allows A <= 0.107, loose alone A <= 0.25: the tight row sets A in both orders
    tight = ("tight 1.1 V", 1.1, 0.2, 0.5)
    loose = ("loose 1.1 V", 1.1, 0.3, 0.5)
    assert window.choose_slope([tight, loose]) == (pytest.approx(0.105), True)
    assert window.choose_slope([loose, tight]) == (pytest.approx(0.105), True)


def test_top_row_does_not_set_slope():
    # at 1.8 V V_OS = 0 whatever A: the light margin there (vsg_light 0.05: 0.05 - 0.1 = -0.05)
    # is negative but leaves A to the 1.1 V row
    rows = [("k 1.1 V", 1.1, 0.2, 0.5), ("top 1.8 V", 1.8, 0.05, 0.3)]
    assert window.choose_slope(rows) == (pytest.approx(0.105), True)
    values = dict((label, value) for value, label in window.margins(rows, 0.3))
    assert values["top 1.8 V light"] == pytest.approx(-0.05)
    assert values["top 1.8 V oxide"] == pytest.approx(0.1)
    assert not window.depends_on_slope(1.8)
    assert window.depends_on_slope(1.1)


def test_fall_back_when_no_slope_meets_margin():
    # light margin 0.02 - 0.7 A is below 0.025 for every A >= 0: fall back to the
    # largest smallest margin, which is A = 0 here, and say so (met = False)
    rows = [("f 1.1 V", 1.1, 0.12, 0.5), ("f 1.8 V", 1.8, 0.2, 0.5)]
    slope, met = window.choose_slope(rows)
    assert not met
    assert slope == pytest.approx(0.0)
    assert slope == window.choose_slope_balanced(rows)


def test_balanced_rule_interior():
    # fall-back rule alone: 0.7 A - 0.07 (heavy) and 0.11 - 0.7 A (light) meet at A = 0.129
    rows = [("b 1.1 V", 1.1, 0.21, 0.97)]
    assert window.choose_slope_balanced(rows) == pytest.approx(0.13)
    assert window.choose_slope_balanced(list(reversed(rows + [("c 1.1 V", 1.1, 0.5, 0.5)]))) \
        == pytest.approx(0.13)


def test_missing_or_garbled_row_raises():
    with pytest.raises(ValueError):
        window.choose_slope([])
    with pytest.raises(ValueError, match="not a finite number"):
        window.choose_slope([("g 1.1 V", 1.1, float("nan"), 0.5)])
    with pytest.raises(ValueError, match="not a finite number"):
        window.choose_slope([("g 1.1 V", 1.1, None, 0.5)])
    with pytest.raises(ValueError, match="not a finite number"):
        window.choose_slope([("g 1.1 V", 1.1, "0.2", 0.5)])
    with pytest.raises(ValueError, match="want"):
        window.choose_slope([("g 1.1 V", 1.1, 0.2)])
    with pytest.raises(ValueError, match="depends"):
        window.choose_slope([("g 1.8 V", 1.8, 0.2, 0.5)])


def test_pump_loss_moves_heavy_and_oxide_only():
    # loss 0.03 at VIN 1.1 V: the bottom offset is 0.033 above the top one, so the heavy margin
    # falls by 0.033 and the oxide margin rises by 0.033; the light margin does not move.
    row = [("m 1.1 V", 1.1, 0.2, 0.5)]
    plain = dict((label, value) for value, label in window.margins(row, 0.1))
    lossy = dict((label, value) for value, label in window.margins(row, 0.1, loss=0.03))
    assert lossy["m 1.1 V light"] == pytest.approx(plain["m 1.1 V light"])
    assert lossy["m 1.1 V heavy"] == pytest.approx(plain["m 1.1 V heavy"] - 0.033)
    assert lossy["m 1.1 V oxide"] == pytest.approx(plain["m 1.1 V oxide"] + 0.033)


def test_pump_loss_offsets_known_values():
    top, bottom = window.offsets(1.1, 0.05, loss=0.031)
    assert top == pytest.approx(-0.035)
    assert bottom == pytest.approx(-0.035 + 0.0341)
    top, bottom = window.offsets(1.8, 0.05, loss=0.031)
    assert top == pytest.approx(0.0)
    assert bottom == pytest.approx(0.0558)


def test_pump_loss_binds_heavy_side():
    # Heavy margin at 1.1 V: (1.1 - 0.2 - 0.85) - (-0.7 A + 1.1 loss) >= 0.025.
    # loss 0 -> A >= -0.036: the light rule gives A = 0.105 as in test_known_answer's rows;
    # a large loss 0.2 makes the heavy side bind: 0.05 + 0.7 A - 0.22 >= 0.025 -> A >= 0.279,
    # which the light bound (A <= 0.107) forbids, so the rule falls back.
    rows = [("t 1.1 V", 1.1, 0.2, 0.85), ("t 1.8 V", 1.8, 0.15, 0.6)]
    assert window.choose_slope(rows, loss=0.0) == (0.105, True)
    slope, met = window.choose_slope(rows, loss=0.2)
    assert met is False
