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
    lower, upper, oxide = window.bounds(1.1, 0.35, 0.6)
    assert lower == pytest.approx(-0.15)
    assert upper == pytest.approx(0.3)
    assert oxide == pytest.approx(-0.8)


def test_known_answer():
    # light bound at 1.1 V: -0.7 A >= 0.2 - 0.305 -> A <= 0.15; heavy bound at 1.1 V:
    # -0.7 A <= 1.1 - 0.2 - 1.005 = -0.105 -> A >= 0.15. Only A = 0.15 keeps both margins at 0.
    rows = [("a 1.1 V", 1.1, 0.305, 1.005), ("a 1.8 V", 1.8, 0.5, 0.5)]
    assert window.choose_slope(rows) == pytest.approx(0.15)


def test_balance_point():
    # margins 0.7 A - 0.07 (heavy side) and 0.21 - 0.7 A (light side) meet at A = 0.2
    rows = [("b 1.1 V", 1.1, 0.41, 0.97), ("b 1.8 V", 1.8, 0.8, 0.8)]
    assert window.choose_slope(rows) == pytest.approx(0.2)
    # a swapped sign of V_OS, or swapped bounds, would move it far from 0.2
    worst = min(value for value, _ in window.margins(rows, 0.2))
    assert worst == pytest.approx(0.07)


def test_worst_row_in_either_order():
    # narrow alone balances at A = 0.071 (margin 0.05), wide alone at A = 0.286 (margin 0.3)
    narrow = ("narrow 1.1 V", 1.1, 0.30, 0.90)
    wide = ("wide 1.1 V", 1.1, 0.70, 0.80)
    first = window.choose_slope([narrow, wide])
    second = window.choose_slope([wide, narrow])
    assert first == second
    assert first == pytest.approx(0.07)


def test_oxide_binds_at_top():
    # a light-load bound that wants a positive V_OS at 1.8 V cannot be met by any slope,
    # and the oxide margin at 1.8 V is 0.1 V whatever A is
    rows = [("c 1.8 V", 1.8, 0.1, 0.5)]
    values = dict((label, value) for value, label in window.margins(rows, 0.3))
    assert values["c 1.8 V oxide"] == pytest.approx(0.1)
    assert values["c 1.8 V light"] == pytest.approx(-0.1)


def test_empty_rows_raise():
    with pytest.raises(ValueError):
        window.choose_slope([])
