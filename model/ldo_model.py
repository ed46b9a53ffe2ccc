"""Model of the regulator from block simulations at one corner.

The loop in DC, with VFB = VOUT and the OTA's input vd = VOUT - VREF:

    I_pass(VIN - VG) = I_load                     the pass device, VOUT at 0.8 V
    VG = VE + V_OS,  V_OS = V0 + s * VE           the pump's delivered offset (s: its loss)
    I_ota(vd, VE) = I_sc(VE) = I_a + g_sc (VE - VE_a)
                                                  the OTA's output current, at its output VE,
                                                  equals the pump's mean current into VE

Each load sets VG, so VE = (VIN - Vsg(I) - V0) / (1 + s), and the OTA's large-signal transfer,
swept at that VE, gives the input vd at which it delivers the pump's current. VOUT's error is
vd, and load regulation is

    |vd(VE_l) - vd(VE_h)| / (I_h - I_l)

The small-signal gain A = gm / (g_out + g_sc) is the slope of the same balance; a linear model
built on it read 43% low at fast, VIN 1.8 V, where the OTA's gain falls across the 11 mV its input
needs there (doc/design.md, the model). The pass device's output conductance moves the current by
g_ds * dVOUT, under 0.1% of the step, and is left out.
"""

import math

import numpy as np


class ModelError(Exception):
    pass


def ota_gain(gm, g_out, g_sc):
    """DC gain of the OTA into its own output conductance and the pump's switched load."""
    if gm <= 0 or g_out < 0 or g_sc < 0 or g_out + g_sc <= 0:
        raise ModelError(f"gm {gm}, g_out {g_out}, g_sc {g_sc}: not a loaded amplifier")
    return gm / (g_out + g_sc)


def vsg_at(current, i_table, vsg_table):
    """Gate drive that the pass device needs for a current, from its DC sweep (linear in log I)."""
    i_table = np.asarray(i_table, dtype=float)
    vsg_table = np.asarray(vsg_table, dtype=float)
    if i_table.size < 2 or i_table.size != vsg_table.size:
        raise ModelError("the pass device's sweep needs two or more points of I and Vsg")
    if np.any(np.diff(vsg_table) <= 0) or np.any(np.diff(i_table) <= 0) or i_table[0] <= 0:
        raise ModelError("the pass device's current must rise with Vsg over the sweep")
    if not i_table[0] <= current <= i_table[-1]:
        raise ModelError(f"{current} A lies outside the sweep ({i_table[0]} to {i_table[-1]} A)")
    return float(np.interp(np.log(current), np.log(i_table), vsg_table))


def offset_line(ve_a, vos_a, ve_b, vos_b):
    """The pump's delivered offset V_OS = V0 + s * VE through two settled points."""
    if ve_b == ve_a:
        raise ModelError("the pump's two VE levels are equal")
    s = (vos_b - vos_a) / (ve_b - ve_a)
    if not -1 < s < 1:
        raise ModelError(f"the pump passes VE to VG at {1 + s:.3f}, outside 0 to 2")
    return vos_a - s * ve_a, s


def ve_for_vg(vg, v0, s):
    """The VE at which the pump delivers VG."""
    return (vg - v0) / (1 + s)


def switched_conductance(ve_a, i_a, ve_b, i_b):
    """The pump's averaged conductance at VE, from its mean current into VE at two levels."""
    if ve_b == ve_a:
        raise ModelError("the pump's two VE levels are equal")
    g = (i_b - i_a) / (ve_b - ve_a)
    if g < 0:
        raise ModelError(f"the pump's averaged conductance at VE is negative ({g} S)")
    return g


def load_regulation(vd_light, vd_heavy, i_l, i_h):
    """Load regulation in V/A: the OTA's input moves from one load's balance to the other's."""
    if i_h <= i_l:
        raise ModelError("the heavy load must exceed the light one")
    return abs(vd_light - vd_heavy) / (i_h - i_l)


def input_for_current(current, v_in, i_out):
    """The OTA's differential input at which its output current, swept against its input with
    the output held at one VE, equals the given current (linear between sweep points). The
    sweep must rise through the current; a current outside it fails."""
    v_in = np.asarray(v_in, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if v_in.size < 2 or v_in.size != i_out.size or np.any(np.diff(v_in) <= 0):
        raise ModelError("the OTA's sweep needs rising input points and one current each")
    above = np.nonzero(i_out >= current)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the OTA's sweep ({i_out.min():.3g} to {i_out.max():.3g} A) does "
                         f"not rise through {current:.3g} A")
    k = above[0]
    if i_out[k] == i_out[k - 1]:
        raise ModelError("the OTA's current is flat where it crosses the load's")
    return float(v_in[k - 1] + (v_in[k] - v_in[k - 1]) * (current - i_out[k - 1])
                 / (i_out[k] - i_out[k - 1]))


def error_samples(e_nominal, i0, i0_nominal, gm, vos_ref, vos_ref_nominal, pass_through, gain):
    """The output error of each mismatch sample at one load, in V:

        e_k = e + (i0 - i0_k) / gm - (V_OS,k - V_OS) / ((1 + s) A)

    the OTA's current at zero input over gm is its offset, and the reference's shift of the
    delivered offset moves VE by -dV_OS / (1 + s), which the OTA's input follows at 1 / A."""
    i0 = np.asarray(i0, dtype=float)
    vos_ref = np.asarray(vos_ref, dtype=float)
    if i0.size < 2 or i0.size != vos_ref.size:
        raise ModelError("the spread needs two or more samples of the OTA and the reference")
    if gm <= 0 or gain <= 0 or pass_through <= 0:
        raise ModelError("gm, the loop's gain and the pump's pass-through must be positive")
    return e_nominal + (i0_nominal - i0) / gm - (vos_ref - vos_ref_nominal) / (pass_through * gain)


def error_distribution(errors, limit):
    """Mean, sigma and yield inside +/- limit (share of samples, and of a normal law)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ModelError("the error distribution needs two or more finite samples")
    mean, sigma = float(np.mean(errors)), float(np.std(errors, ddof=1))
    counted = float(np.mean(np.abs(errors) <= limit))
    if sigma == 0:
        normal = float(abs(mean) <= limit)
    else:
        phi = lambda x: 0.5 * (1 + math.erf(x / math.sqrt(2)))  # noqa: E731
        normal = phi((limit - mean) / sigma) - phi((-limit - mean) / sigma)
    return mean, sigma, counted, normal


def slot_means(time, values, start, count, slot):
    """Means of a waveform over count whole slots from start (trapezoid in time)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or np.any(np.diff(time) < 0):
        raise ModelError("a waveform needs rising time points and one value each")
    if start < time[0] or start + count * slot > time[-1] + 1e-15 or count < 1 or slot <= 0:
        raise ModelError(f"{count} slots from {start} s lie outside the waveform")
    means = []
    for k in range(count):
        t0, t1 = start + k * slot, start + (k + 1) * slot
        grid = np.concatenate(([t0], time[(time > t0) & (time < t1)], [t1]))
        column = np.interp(grid, time, values)
        means.append(np.sum(np.diff(grid) * (column[1:] + column[:-1]) / 2) / slot)
    return np.array(means)


def refresh_lag(remaining, slot):
    """The pump's refresh after a VE step, from the share of VG's step still to come in each
    slot after it (remaining[k], slot 0 holding the step's own edge): VG follows at once by
    the capacitive share f0, and the rest as each entering slice refreshes the offset, a
    geometric decay per slot. Returns (f0, tau) from a straight line through log(remaining)
    over slots 1 on while above 2%, read back to the step (half a slot before slot 0's middle)."""
    remaining = np.asarray(remaining, dtype=float)
    keep = [k for k in range(1, remaining.size) if remaining[k] > 0.02]
    if len(keep) < 3 or keep != list(range(1, len(keep) + 1)):
        raise ModelError("VG's step does not decay over three or more slots after the step")
    slope, intercept = np.polyfit(keep, np.log(remaining[keep]), 1)
    if slope >= 0:
        raise ModelError("VG's remaining step does not decay")
    return 1 - math.exp(intercept - 0.5 * slope), -slot / slope


def lag_phase_deg(freq, f0, tau):
    """Phase of the refresh, (1 + j w f0 tau) / (1 + j w tau), at freq: negative, a lag."""
    w = 2 * math.pi * freq
    return math.degrees(math.atan(w * f0 * tau) - math.atan(w * tau))


BOLTZMANN = 1.380649e-23


def output_noise(vn_ota_in, vn_ref, pass_through, gain, c_bucket, temp_c, slices):
    """RMS output noise in a band inside the loop's crossover, an estimate:

        vn_out^2 = vn_ota^2 + (vn_os / ((1 + s) A))^2,   vn_os^2 = vn_ref^2 + 2 kT / (C N)

    The loop copies the OTA's input noise to VOUT at a gain of one. The delivered offset's
    noise (the reference's VAIN - VR, and each slice's two buckets sampled with kT/C, averaged
    over the N slices in transfer, all counted in the band) moves VE, which the OTA's input
    follows at 1 / A."""
    if min(vn_ota_in, vn_ref) < 0 or min(pass_through, gain, c_bucket, slices) <= 0:
        raise ModelError("noise figures must not be negative, gains and sizes must be positive")
    sampled = 2 * BOLTZMANN * (temp_c + 273.15) / (c_bucket * slices)
    vn_os = math.sqrt(vn_ref ** 2 + sampled)
    return math.sqrt(vn_ota_in ** 2 + (vn_os / (pass_through * gain)) ** 2)


def error_pct(model, transistors):
    """The model's error against the transistors, in % of the transistors' figure."""
    if transistors <= 0:
        raise ModelError(f"the transistors' load regulation is {transistors}: nothing to compare")
    return 100 * abs(model - transistors) / transistors
