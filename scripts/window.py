#!/usr/bin/env python3
"""Gate-drive window of the pass device per corner, and the offset slope A that fits it."""
import argparse
import math
import re
import subprocess
import sys

CORNERS = ["typical", "slow", "fast", "fs_cold", "sf_hot"]
VINS = [1.1, 1.8]
FIGURES = ["vsg_light_v", "vsg_heavy_v", "vr_v", "vain_v"]

VE_MIN = 0.2  # OTA linear floor
DV_TOP = 0.1  # OTA linear headroom below VIN (revised OTA)
VE_CLAMP = 0.1  # OTA output clamp from either rail
VSG_OXIDE = 1.8  # largest source-to-gate voltage
VIN_TOP = 1.8  # V_OS = A*(VIN - VIN_TOP)
A_STEP = 0.005
MARGIN_MIN = 0.025  # 4 sigma of V_OS from mismatch
# The pump's loss: each entering slice charges the parasitics of M and BT partly from VG, so the
# pump delivers less offset than VAIN - VR, about 0.035*(VE - VR) on the drawn core (pump bench,
# every corner). The divider (offset_ref's XRTOP and XRBOT, the one place it is set) adds
# PUMP_LOSS*VIN to VAIN, which the rule takes as lost at the top of VE and not at the bottom.
PUMP_LOSS = 0.054

SUMMARY = re.compile(r"^window (\S+) vdd=([0-9.]+): (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_figures(text, corner, vins=VINS):
    """Figures of one corner from signoff's output: {vin: {name: value}}. Raises ValueError."""
    table = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        vin = float(match.group(2))
        figures = {}
        for item in match.group(3).split(","):
            if "=" not in item:
                raise ValueError(f"{corner} vdd={vin}: unparsed item {item.strip()!r}")
            name, value = (part.strip() for part in item.split("=", 1))
            if not NUMBER.match(value):
                raise ValueError(f"{corner} vdd={vin}: {name} = {value!r} is not a number")
            figures[name] = float(value)
        table[vin] = figures
    for vin in vins:
        if vin not in table:
            raise ValueError(f"{corner} vdd={vin}: no figures in the output")
        missing = [name for name in FIGURES if name not in table[vin]]
        if missing:
            raise ValueError(f"{corner} vdd={vin}: missing {', '.join(missing)}")
    return table


def bounds(vin, vsg_light, vsg_heavy):
    """Window for V_OS (lower, upper) and the oxide's lower bound on V_OS."""
    lower = DV_TOP - vsg_light
    upper = vin - VE_MIN - vsg_heavy
    oxide = vin - VE_CLAMP - VSG_OXIDE  # Vsg_max = VIN - VE_CLAMP - V_OS <= VSG_OXIDE
    return lower, upper, oxide


def offsets(vin, slope, loss=0.0):
    """Delivered V_OS with VE at the top (light load) and at the bottom (heavy load, clamp).

    The divider's ratio is slope + loss and VR = VIN_TOP*slope; the pump loses loss*VIN at the
    top of VE's range and nothing at the bottom.
    """
    top = slope * (vin - VIN_TOP)
    return top, top + loss * vin


def margins(rows, slope, loss=0.0):
    """Margins of the delivered V_OS for rows [(label, vin, vsg_light, vsg_heavy)]."""
    result = []
    for label, vin, vsg_light, vsg_heavy in rows:
        vos_top, vos_bottom = offsets(vin, slope, loss)
        lower, upper, oxide = bounds(vin, vsg_light, vsg_heavy)
        result.append((vos_top - lower, f"{label} light"))
        result.append((upper - vos_bottom, f"{label} heavy"))
        result.append((vos_bottom - oxide, f"{label} oxide"))
    return result


def choose_slope_balanced(rows, a_min=0.0, a_max=0.5, step=A_STEP, loss=0.0):
    """Fall-back rule: slope whose margins, smallest first, are largest; ties go to the smaller slope."""
    check_rows(rows)
    count = int(round((a_max - a_min) / step))
    best = None
    for index in range(count + 1):
        slope = round(a_min + index * step, 6)
        ranked = sorted(value for value, _ in margins(rows, slope, loss))
        if best is None or ranked > best[1]:
            best = (slope, ranked)
    return best[0]


def check_rows(rows):
    """Rows are (label, vin, vsg_light, vsg_heavy) with finite numbers. Raises ValueError."""
    if not rows:
        raise ValueError("no rows")
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"row {row!r}: want (label, vin, vsg_light, vsg_heavy)")
        for value in row[1:]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"row {row[0]!r}: {value!r} is not a finite number")


def depends_on_slope(vin):
    """V_OS = A*(VIN - VIN_TOP) is zero at VIN_TOP whatever A is."""
    return abs(vin - VIN_TOP) > 1e-9


def choose_slope(rows, a_min=0.0, a_max=0.5, step=A_STEP, margin_min=MARGIN_MIN, loss=0.0):
    """Largest slope on the grid whose A-dependent margins are all >= margin_min.

    Returns (slope, met). Rows at VIN_TOP do not depend on A and do not set it. If no slope
    meets margin_min, falls back to choose_slope_balanced over all rows with met = False.
    """
    check_rows(rows)
    dependent = [row for row in rows if depends_on_slope(row[1])]
    if not dependent:
        raise ValueError("no row depends on the slope")
    count = int(round((a_max - a_min) / step))
    for index in range(count, -1, -1):
        slope = round(a_min + index * step, 6)
        if min(value for value, _ in margins(dependent, slope, loss)) >= margin_min - 1e-9:
            return slope, True
    return choose_slope_balanced(rows, a_min, a_max, step, loss), False


def run_corner(config, corner):
    command = ["signoff", "sim", config, "window", "--corner", corner,
               "--at", "vdd=" + ",".join(str(vin) for vin in VINS)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--a-min", type=float, default=0.0)
    parser.add_argument("--a-max", type=float, default=0.5)
    parser.add_argument("--log", help="keep signoff's output here")
    args = parser.parse_args()

    outputs = []
    rows = []
    print(f"{'corner':8} {'vin':>4} {'vsg_l':>7} {'vsg_h':>7} {'vr':>7} {'vain':>7} "
          f"{'vos_meas':>8} {'lower':>7} {'upper':>7} {'oxide':>7}")
    for corner in args.corners:
        text = run_corner(args.config, corner)
        outputs.append(text)
        table = parse_figures(text, corner)
        for vin in VINS:
            fig = table[vin]
            lower, upper, oxide = bounds(vin, fig["vsg_light_v"], fig["vsg_heavy_v"])
            print(f"{corner:8} {vin:4.1f} {fig['vsg_light_v']:7.3f} {fig['vsg_heavy_v']:7.3f} "
                  f"{fig['vr_v']:7.3f} {fig['vain_v']:7.3f} {fig['vain_v'] - fig['vr_v']:8.3f} "
                  f"{lower:7.3f} {upper:7.3f} {oxide:7.3f}")
            rows.append((f"{corner} {vin:.1f} V", vin, fig["vsg_light_v"], fig["vsg_heavy_v"]))
    if args.log:
        with open(args.log, "w") as handle:
            handle.write("\n".join(outputs))

    slope, met = choose_slope(rows, args.a_min, args.a_max, loss=PUMP_LOSS)
    if met:
        print(f"rule: largest A with every A-dependent margin >= {MARGIN_MIN:.3f} V")
    else:
        print(f"rule: no A keeps every A-dependent margin >= {MARGIN_MIN:.3f} V; "
              "fell back to the largest smallest margin")
    print(f"chosen A = {slope:.3f}")
    print(f"VR nominal = {VIN_TOP * slope:.3f} V")
    print(f"divider ratio = A + pump loss = {slope + PUMP_LOSS:.3f}")
    dependent = [row for row in rows if depends_on_slope(row[1])]
    fixed = [row for row in rows if not depends_on_slope(row[1])]
    for value, label in sorted(margins(dependent, slope, PUMP_LOSS)):
        print(f"margin {label:22} {value:7.3f} V")
    for value, label in sorted(margins(fixed, slope, PUMP_LOSS)):
        note = "  (negative; V_OS = 0 here, A cannot help)" if value < 0 else ""
        print(f"fixed  {label:22} {value:7.3f} V{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
