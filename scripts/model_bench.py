#!/usr/bin/env python3
"""The model bench: block simulations at one corner, the model's figures, and the transistors'
load regulation from the whole regulator at the same corner.

Usage (a signoff command bench): model_bench.py, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Each deck under benches/model_*.sp is written
into SIGNOFF_DIR with the header and the netlist included, and run by ngspice in turn:

    model_pass  the pass device's current against its gate drive (DC sweep)
    model_reg   the whole regulator at 0.5 and then 5 mA (transistors, the compared figure)
    model_pump  the pump's delivered offset and mean VE current at the two VE levels that the
                pass device's gate drive and a first guess of the offset give
    model_ota   the OTA with its output held at the light and at the heavy load's VE: gm, output
                conductance, current at zero input, and its current swept against its input
    model_offset  the offset spread: copies of the OTA and the reference in one operating point,
                each its own mismatch draw under a fixed seed, and the same deck without mismatch
    model_noise the OTA's input-referred noise and the reference's, 10 Hz to 100 kHz (.noise)

With --blocks it runs model_pass, model_pump and model_ota alone, at the specification's load
currents (0.5 and 5 mA), and prints the model's VOUT error and the block figures it rests on: the
bench that the row model_accuracy reads, and that a planted fault of the OTA reruns at every
corner, without the whole regulator, the offset spread and the noise, which that row does not use.

Prints `name = number` figures; exits non-zero when a simulation fails or a figure is missing.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import ldo_model as m  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
# first guess of the delivered offset, the design's law V_OS = A (VIN - 1.8 V); the pump run at
# the guessed levels gives the line that the model then uses
A_LAW = 0.075
# the reference, to which the OTA's input is referred; the pump deck's VE step and its slot
VREF = 0.8
STEP_AT = 2.0e-6
SLOT = 25e-9
SETTLED = ((1.2e-6, 2.0e-6), (3.2e-6, 4.0e-6))
LAG_AT_MHZ = (1, 2, 3)
# the offset spread: copies of the OTA and the reference in one operating point, each its own
# mismatch draw, under a fixed seed; the accuracy limit the distribution is judged against
N_MISMATCH = 30
MISMATCH_SEED = 1
ACCURACY_LIMIT = 24e-3
# the buckets and the slices in transfer, as drawn in ldo_core, for the sampled noise
C_BUCKET = 3e-12
SLICES_IN_TRANSFER = 4
# the specification's two load currents, at which --blocks takes the model's error
LOADS_A = (0.5e-3, 5e-3)
SAMPLE = re.compile(r"^sample (\d+) i0_light_a = (\S+) i0_heavy_a = (\S+) vos_ref_v = (\S+)\s*$")


class BenchError(Exception):
    pass


def deck_text(name, header, netlist, params):
    """The run deck: the template's title, header, netlist, parameters, then its body."""
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {os.path.join(ROOT, fields[1])}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {key}={value:.6g}" for key, value in params.items()]
    return "\n".join(head + body) + "\n"


def figures(text):
    """The `name = number` lines of a log; a line of that form that is not a number fails."""
    found = {}
    for line in text.splitlines():
        hit = FIGURE.match(line.strip())
        if not hit:
            continue
        try:
            found[hit.group(1)] = float(hit.group(2))
        except ValueError:
            raise BenchError(f"unparsed figure line: {line.strip()}")
    return found


def need(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def run(directory, name, header, netlist, params=None, tag=None):
    tag = tag or name
    with open(os.path.join(directory, f"{tag}.sp"), "w") as handle:
        handle.write(deck_text(name, header, netlist, params or {}))
    return run_written(directory, tag)


def run_written(directory, tag):
    log_path = os.path.join(directory, f"{tag}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=directory, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"{tag}: ngspice exited with {done.returncode}; see {log_path}")
    # a failed operating point becomes a transient start, which can leave a start-up unfired
    # or a latch undecided: such a run is refused
    for bad in ("Error", "error:", "Timestep too small", "singular matrix", "Transient op"):
        if bad in text:
            raise BenchError(f"{tag}: '{bad}' in {log_path}")
    return text


def read_columns(path, columns, least, what):
    """Rows of a wrdata file as floats: each row must have exactly `columns` fields, and the
    file at least `least` rows (`what` names the run in the error)."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchError(f"{path}: a row of {len(fields)} columns, not {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}: unparsed row: {line.strip()}")
    if len(rows) < least:
        raise BenchError(f"{path}: {len(rows)} rows, {what} needs {least} or more")
    return rows


def read_pass(path):
    """Columns of wrdata: vsg, vsg, ipass, ipass. Returns (current, vsg) rising in vsg."""
    rows = sorted((row[1], row[3]) for row in read_columns(path, 4, 100, "the sweep"))
    vsg = [row[0] for row in rows]
    current = [row[1] for row in rows]
    # keep the part where the current rises strictly (leakage at the bottom is flat)
    start = max(k for k in range(1, len(current)) if current[k] <= current[k - 1]) \
        if any(current[k] <= current[k - 1] for k in range(1, len(current))) else 0
    return current[start:], vsg[start:]


def copies(text, count):
    """The deck with each block between '* COPY' and '* END COPY' repeated count times."""
    out, block, inside = [], [], False
    for line in text.splitlines():
        if line.strip() == "* COPY":
            inside, block = True, []
        elif line.strip() == "* END COPY":
            if not inside:
                raise BenchError("'* END COPY' without '* COPY'")
            out += [copy.replace("@K@", str(k)) for k in range(count) for copy in block]
            inside = False
        elif inside:
            block.append(line)
        else:
            out.append(line)
    if inside:
        raise BenchError("'* COPY' without '* END COPY'")
    return "\n".join(out) + "\n"


def mismatch_header(header_path, seed):
    """The header with the kit's mismatch switched on and the seed set."""
    with open(header_path) as handle:
        text = handle.read()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise BenchError(f"{header_path}: no mismatch switch or seed line to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+.*$", f".option seed={seed}", text, flags=re.M)


def read_samples(text, count):
    """The offset deck's sample lines: lists of i0 at the light and the heavy load's VE and of
    VAIN - VR, one entry per copy, in order."""
    found = {}
    for line in text.splitlines():
        hit = SAMPLE.match(line.strip())
        if hit:
            found[int(hit.group(1))] = tuple(float(hit.group(k)) for k in (2, 3, 4))
        elif line.startswith("sample "):
            raise BenchError(f"unparsed sample line: {line.strip()}")
    if sorted(found) != list(range(count)):
        raise BenchError(f"the offset deck printed {len(found)} of {count} samples")
    values = [found[k] for k in range(count)]
    if not all(math.isfinite(x) for value in values for x in value):
        raise BenchError("a sample's figure is not a number")
    return [[value[k] for value in values] for k in range(3)]


def run_offset(directory, header, netlist, ve_l, ve_h, count, tag):
    """The offset deck with count copies; header is the path of the header to include."""
    text = copies(deck_text("model_offset", header, netlist, {"ve_l": ve_l, "ve_h": ve_h}), count)
    with open(os.path.join(directory, f"{tag}.sp"), "w") as handle:
        handle.write(text)
    return read_samples(run_written(directory, tag), count)


def header_temp(path):
    """The temperature that signoff's header sets (.temp)."""
    with open(path) as handle:
        hits = re.findall(r"^\.temp\s+(\S+)", handle.read(), re.M)
    if len(hits) != 1:
        raise BenchError(f"{path}: {len(hits)} .temp lines, not one")
    return float(hits[0])


def read_step(path):
    """wrdata of the pump deck's v(vg) v(ve): (time, VG)."""
    rows = read_columns(path, 4, 1000, "the pump run")
    return [row[0] for row in rows], [row[1] for row in rows]


def read_sweep(path):
    """wrdata of the OTA's DC sweep: (input, output current), rising in input."""
    rows = read_columns(path, 2, 100, "the sweep")
    return [row[0] for row in rows], [row[1] for row in rows]


def main(argv):
    if argv not in ([], ["--blocks"]):
        raise BenchError(f"usage: model_bench.py [--blocks], not {' '.join(argv)}")
    blocks = argv == ["--blocks"]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run through signoff")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    pass_txt = os.path.join(directory, "pass.txt")
    for stale in (pass_txt, os.path.join(directory, "pump_step.txt")):
        if os.path.exists(stale):
            os.remove(stale)
    run(directory, "model_pass", header, netlist)
    i_table, vsg_table = read_pass(pass_txt)

    if blocks:
        i_l, i_h = LOADS_A
    else:
        reg = figures(run(directory, "model_reg", header, netlist))
        v_l, v_h, i_l, i_h = need(reg, ["reg_v_l", "reg_v_h", "reg_i_l", "reg_i_h"], "model_reg")
        if i_h - i_l <= 0:
            raise BenchError(f"model_reg: the load did not rise ({i_l} to {i_h} A)")
        lr_transistors = abs(v_l - v_h) / (i_h - i_l)

    vsg_l = m.vsg_at(i_l, i_table, vsg_table)
    vsg_h = m.vsg_at(i_h, i_table, vsg_table)
    vos_guess = A_LAW * (vdd - 1.8)
    pump = figures(run(directory, "model_pump", header, netlist,
                       {"ve_a": vdd - vsg_l - vos_guess, "ve_b": vdd - vsg_h - vos_guess}))
    ve_a, ve_b, vg_a, vg_b, ia, ib, ripple = need(
        pump, ["pump_ve_a", "pump_ve_b", "pump_vg_a", "pump_vg_b", "pump_i_a", "pump_i_b",
               "pump_vg_pp_b"], "model_pump")
    v0, s = m.offset_line(ve_a, vg_a - ve_a, ve_b, vg_b - ve_b)
    time, vg_wave = read_step(os.path.join(directory, "pump_step.txt"))
    before, after = (float(np.mean(m.slot_means(time, vg_wave, t0, int(round((t1 - t0) / SLOT)),
                                                 SLOT))) for t0, t1 in SETTLED)
    remaining = (m.slot_means(time, vg_wave, STEP_AT, 40, SLOT) - after) / (before - after)
    f0, tau = m.refresh_lag(remaining, SLOT)
    g_sc = m.switched_conductance(ve_a, ia, ve_b, ib)
    ve_l = m.ve_for_vg(vdd - vsg_l, v0, s)
    ve_h = m.ve_for_vg(vdd - vsg_h, v0, s)

    # the OTA at the two loads' VE: small-signal figures, then the input at which its
    # output current meets the pump's mean current there
    ota, balance = {}, {}
    for tag, ve in (("light", ve_l), ("heavy", ve_h)):
        sweep = os.path.join(directory, "ota_dc.txt")
        if os.path.exists(sweep):
            os.remove(sweep)
        found = figures(run(directory, "model_ota", header, netlist, {"ve_at": ve},
                            f"model_ota_{tag}"))
        ota[tag] = dict(zip(("gm", "g_out", "i0"),
                            need(found, ["gm_s", "gout_s", "iout0_a"], f"model_ota_{tag}")))
        v_in, i_out = read_sweep(sweep)
        balance[tag] = m.input_for_current(ia + g_sc * (ve - ve_a), v_in, i_out) - VREF
    gains = [m.ota_gain(ota[tag]["gm"], ota[tag]["g_out"], g_sc) for tag in ("light", "heavy")]
    vd_l, vd_h = balance["light"], balance["heavy"]
    if blocks:
        print_blocks(ve_l, ve_h, vsg_h - vsg_l, s, g_sc, ripple, gains, vd_l, vd_h, f0, tau)
        return
    lr_model = m.load_regulation(vd_l, vd_h, i_l, i_h)

    # the offset spread at each load: nominal, then N_MISMATCH copies under the fixed seed
    mm_header = os.path.join(directory, "header_mismatch.spice")
    with open(mm_header, "w") as handle:
        handle.write(mismatch_header(header, MISMATCH_SEED))
    nominal = run_offset(directory, header, netlist, ve_l, ve_h, 1, "model_offset_nominal")
    samples = run_offset(directory, mm_header, netlist, ve_l, ve_h, N_MISMATCH, "model_offset")
    spread = {}
    for k, (tag, vd, gain) in enumerate((("light", vd_l, gains[0]), ("heavy", vd_h, gains[1]))):
        i0, vos = samples[k], samples[2]
        i0_nom, vos_nom = nominal[k][0], nominal[2][0]
        errors = m.error_samples(vd, i0, i0_nom, ota[tag]["gm"], vos, vos_nom, 1 + s, gain)
        spread[tag] = m.error_distribution(errors, ACCURACY_LIMIT)
        spread[tag] += (float(np.std(i0, ddof=1)) / ota[tag]["gm"],
                        float(np.std(vos, ddof=1)))

    # noise, 10 Hz to 100 kHz, at the light load's VE (an estimate: .noise of a clocked circuit)
    noise = figures(run(directory, "model_noise", header, netlist, {"ve_at": ve_l}))
    vn_ota, vn_ref = need(noise, ["noise_ota_in_v", "noise_ref_v"], "model_noise")
    vn_out = m.output_noise(vn_ota, vn_ref, 1 + s, gains[0], C_BUCKET, header_temp(header),
                            SLICES_IN_TRANSFER)

    print_blocks(ve_l, ve_h, vsg_h - vsg_l, s, g_sc, ripple, gains, vd_l, vd_h, f0, tau)
    print(f"vout_err_light_transistors_mv = {1e3 * (v_l - VREF):.6g}")
    print(f"vout_err_heavy_transistors_mv = {1e3 * (v_h - VREF):.6g}")
    for tag in ("light", "heavy"):
        mean, sigma, counted, normal, ota_sigma, ref_sigma = spread[tag]
        print(f"err_{tag}_mean_mv = {1e3 * mean:.6g}")
        print(f"err_{tag}_sigma_mv = {1e3 * sigma:.6g}")
        print(f"err_{tag}_yield_pct = {100 * counted:.6g}")
        print(f"err_{tag}_yield_normal_pct = {100 * normal:.6g}")
        print(f"ota_offset_sigma_mv_{tag} = {1e3 * ota_sigma:.6g}")
        print(f"ref_offset_sigma_mv_{tag} = {1e3 * ref_sigma:.6g}")
    print(f"noise_ota_in_uv = {1e6 * vn_ota:.6g}")
    print(f"noise_ref_uv = {1e6 * vn_ref:.6g}")
    print(f"noise_out_estimate_uv = {1e6 * vn_out:.6g}")
    print(f"load_reg_model_mv_per_ma = {lr_model:.6g}")
    print(f"load_reg_transistors_mv_per_ma = {lr_transistors:.6g}")
    print(f"load_reg_error_pct = {m.error_pct(lr_model, lr_transistors):.6g}")


def print_blocks(ve_l, ve_h, vsg_step, s, g_sc, ripple, gains, vd_l, vd_h, f0, tau):
    """The figures that rest on the block runs alone: the model's VOUT error and its parts."""
    print(f"ve_light_v = {ve_l:.6g}")
    print(f"ve_heavy_v = {ve_h:.6g}")
    print(f"vsg_step_v = {vsg_step:.6g}")
    print(f"pump_pass_through = {1 + s:.6g}")
    print(f"pump_gsc_us = {1e6 * g_sc:.6g}")
    print(f"pump_vg_ripple_mv = {1e3 * ripple:.6g}")
    print(f"ota_gain_light_db = {20 * math.log10(gains[0]):.6g}")
    print(f"ota_gain_heavy_db = {20 * math.log10(gains[-1]):.6g}")
    print(f"vout_err_model_mv = {1e3 * max(abs(vd_l), abs(vd_h)):.6g}")
    print(f"vout_err_light_model_mv = {1e3 * vd_l:.6g}")
    print(f"vout_err_heavy_model_mv = {1e3 * vd_h:.6g}")
    print(f"refresh_immediate_share = {f0:.6g}")
    print(f"refresh_tau_ns = {1e9 * tau:.6g}")
    for mhz in LAG_AT_MHZ:
        print(f"refresh_lag_deg_{mhz}mhz = {m.lag_phase_deg(mhz * 1e6, f0, tau):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, m.ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
