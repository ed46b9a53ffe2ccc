#!/usr/bin/env python3
"""Records of the regulator: runs signoff sim and writes doc/records/{sweep,baseline,mc}.{csv,md}.

This script generates doc/records/sweep.csv, sweep.md, baseline.csv, baseline.md, mc.csv, mc.md,
and the plots doc/img/vout_vs_load.png, doc/img/vout_vs_vin.png (from sweep.csv) and
doc/img/mc_hist.png (from mc.csv). Subcommands:

  sweep     steady bench, every locked corner x VIN x 0 and 70 C x load
  baseline  lowest VIN holding VOUT within 0.8 V +/-24 mV at 5 mA, without the pump
            (baseline bench, a 10 mV grid) and with it (steady bench, a 4-point search)
  mc        200 fixed-seed mismatch samples of the steady bench at two conditions
  plots     the two sweep plots from doc/records/sweep.csv

Each figure is read from the run folder's run.log (`name = value` lines). A run that left no
run.log, a missing or garbled figure, or a figure that disagrees with the deck's own error is
a row marked failed, never a dropped row.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "benches/records.toml"
CORNERS = ["typical", "slow", "fast", "fs_cold", "sf_hot"]
# each locked corner's own temperature (signoff/ldo.limits.toml)
CORNER_TEMP = {"typical": 27, "slow": 0, "fast": 70, "fs_cold": 0, "sf_hot": 70}
SWEEP_VDD = ["1.1", "1.2", "1.45", "1.8"]
SWEEP_TEMP = ["0", "70"]
SWEEP_ILOAD = ["0.5m", "2m", "5m"]
VOUT_NOM = 0.8  # V
LIMIT_MV = 24.0  # accuracy row: |VOUT - 0.8 V| <= 24 mV
SEARCH_LO, SEARCH_HI = 0.80, 1.30  # V, 10 mV steps
MC_SAMPLES = 200
MC_CONDITIONS = [  # name, corner, vdd, temp, iload
    ("slow_0C_1.1V_5mA", "slow", "1.1", "0", "5m"),
    ("fast_70C_1.8V_0.5mA", "fast", "1.8", "70", "0.5m"),
]
RECORDS = Path("doc/records")
IMG = Path("doc/img")
RUNS = Path("build/records")

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class RecordError(ValueError):
    """A run whose figures cannot be read."""


def spice_number(text):
    """'5m' -> 0.005, '1.45' -> 1.45; anything else raises RecordError."""
    text = text.strip()
    scale = 1.0
    if text and text[-1] in SUFFIX:
        scale = SUFFIX[text[-1]]
        text = text[:-1]
    if not NUMBER.match(text):
        raise RecordError(f"not a number: {text!r}")
    return float(text) * scale


def parse_run_log(text, names):
    """The named figures from a run.log: `name = value` lines (ngspice meas and echo)."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value = m.group(1), m.group(2)
        if not NUMBER.match(value):
            raise RecordError(f"garbled {name}: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise RecordError(f"{name} is not finite")
        if name in found and found[name] != number:
            raise RecordError(f"{name} printed twice with different values")
        found[name] = number
    missing = [n for n in names if n not in found]
    if missing:
        raise RecordError("missing " + ", ".join(missing))
    return found


def err_mv(e_hi, e_lo):
    """The accuracy figure: the larger excursion of VOUT from 0.8 V, in mV (as the decks)."""
    return 1e3 * max(abs(e_hi - VOUT_NOM), abs(e_lo - VOUT_NOM))


def signed_mv(e_hi, e_lo):
    """Signed mean error: the band's middle less 0.8 V, in mV."""
    return 1e3 * ((e_hi + e_lo) / 2 - VOUT_NOM)


def read_run(folder, names=("e_hi", "e_lo", "vout_err_mv")):
    """Figures of one run folder, with the deck's error checked against e_hi and e_lo."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RecordError("no run.log")
    figures = parse_run_log(log.read_text(errors="replace"), names)
    mine = err_mv(figures["e_hi"], figures["e_lo"])
    if abs(mine - figures["vout_err_mv"]) > 0.01:
        raise RecordError(f"deck error {figures['vout_err_mv']} mV against {mine:.4f} mV from e_hi, e_lo")
    return figures


def parse_folder_name(name, corners=CORNERS):
    """'fs_cold_iload_0.5m_temp_70.0_vdd_1.45_sample_3' -> corner and the at-values."""
    for corner in sorted(corners, key=len, reverse=True):
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:].split("_")
            break
    else:
        raise RecordError(f"no corner in folder name {name!r}")
    if len(rest) % 2:
        raise RecordError(f"odd folder name {name!r}")
    out = {"corner": corner}
    for key, value in zip(rest[0::2], rest[1::2]):
        if key in out:
            raise RecordError(f"{key} twice in {name!r}")
        out[key] = int(value) if key == "sample" else spice_number(value)
    for key in ("vdd", "temp", "iload"):
        if key not in out:
            raise RecordError(f"no {key} in folder name {name!r}")
    return out


def same(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def find_run(folders, corner, vdd, temp, iload, sample=None):
    """The folder of one crossing among parsed folders, or None."""
    for folder, key in folders:
        if (key["corner"] == corner and same(key["vdd"], vdd) and same(key["temp"], temp)
                and same(key["iload"], iload) and key.get("sample") == sample):
            return folder
    return None


def run_folders(out, bench):
    """Every run folder of a bench under a signoff --out folder, parsed by name."""
    base = Path(out) / "spec" / bench
    result = []
    if base.is_dir():
        for folder in sorted(base.iterdir()):
            if folder.is_dir():
                result.append((folder, parse_folder_name(folder.name)))
    return result


# RUNNING SIGNOFF

_child = None


def _stop(signum, frame):
    raise KeyboardInterrupt(f"signal {signum}")


def descendants(pid):
    """Ids of every process below pid, read from /proc."""
    parent = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
            parent[int(stat.parent.name)] = int(fields[1])
        except (OSError, IndexError, ValueError):
            continue
    out, todo = [], [pid]
    while todo:
        p = todo.pop()
        kids = [c for c, pp in parent.items() if pp == p]
        out += kids
        todo += kids
    return out


def signoff_sim(bench, corner, at, out, samples=0, jobs=4, log=None):
    """One signoff sim; returns (exit code, the command, stopped). Never two of one bench at once."""
    global _child
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    for key, values in at.items():
        cmd += ["--at", f"{key}={','.join(values)}"]
    cmd += ["-j", str(jobs), "--out", str(out)]
    print("+ " + " ".join(cmd), flush=True)
    with open(log or os.devnull, "a") as fh:
        fh.write("+ " + " ".join(cmd) + "\n")
        fh.flush()
        _child = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = _child.wait()
            stopped = False
        except KeyboardInterrupt:
            # signoff starts each ngspice in a session of its own: stop those by their ids too
            os.kill(_child.pid, signal.SIGSTOP)  # no new run while the runs are listed
            for pid in [_child.pid] + descendants(_child.pid):
                try:
                    os.kill(pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass
            os.kill(_child.pid, signal.SIGCONT)
            try:
                _child.wait(timeout=30)
            except subprocess.TimeoutExpired:
                for pid in [_child.pid] + descendants(_child.pid):
                    try:
                        os.kill(pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
                _child.wait()
            code, stopped = -1, True
        _child = None
    return code, " ".join(cmd), stopped


def provenance():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + (" with uncommitted work" if dirty else "")


def commit_at(when):
    """The commit that was HEAD at a time ('YYYY-mm-dd HH:MM UTC'): the last one made before it."""
    head = subprocess.run(["git", "log", "-1", f"--before={when}", "--format=%h"],
                          capture_output=True, text=True, check=True).stdout.strip()
    return head or "unknown"


EXTRACTED = ("The regulator runs simulate the extracted drawn core (ldo_core, drawn by "
             "layout/ldo_core.tcl and extracted by signoff); the OTA, reference and phase generator "
             "are schematics.")


def fmt(x, digits=5):
    return "" if x is None else f"{x:.{digits}g}"


def write_csv(path, header, rows, generator):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        fh.write(f"# generated by {generator}; do not edit\n")
        writer = csv.writer(fh)
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path):
    with open(path) as fh:
        lines = [line for line in fh if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


# SWEEP

SWEEP_HEADER = ["corner", "vdd", "temp", "iload", "e_hi", "e_lo", "vout_avg", "ripple", "err_mv",
                "status"]


def sweep_rows(out):
    """One row per crossing of the sweep, failed where the run gave no figures."""
    folders = run_folders(out, "steady")
    rows = []
    for corner in CORNERS:
        for vdd in SWEEP_VDD:
            for temp in SWEEP_TEMP:
                for iload in SWEEP_ILOAD:
                    key = (corner, spice_number(vdd), spice_number(temp), spice_number(iload))
                    folder = find_run(folders, *key)
                    row = [corner, vdd, temp, iload]
                    try:
                        if folder is None:
                            raise RecordError("no run folder")
                        f = read_run(folder, ("e_hi", "e_lo", "vout_avg", "vout_err_mv"))
                        row += [fmt(f["e_hi"], 7), fmt(f["e_lo"], 7), fmt(f["vout_avg"], 7),
                                fmt(f["e_hi"] - f["e_lo"], 4), fmt(f["vout_err_mv"], 5), "ok"]
                    except RecordError as exc:
                        row += ["", "", "", "", "", f"failed: {exc}"]
                    rows.append(row)
    return rows


def cmd_sweep(args):
    out = RUNS / "sweep"
    log = RUNS / "sweep.log"
    RUNS.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    code, command, stopped = 0, "(runs not repeated: --no-run)", False
    at_start = provenance()
    if not args.no_run:
        code, command, stopped = signoff_sim(
            "steady", ",".join(CORNERS),
            {"vdd": SWEEP_VDD, "temp": SWEEP_TEMP, "iload": SWEEP_ILOAD}, out, jobs=args.jobs, log=log)
    rows = sweep_rows(out)
    gen = "scripts/records.py sweep (make sweep)"
    write_csv(RECORDS / "sweep.csv", SWEEP_HEADER, rows, gen)
    ok = [r for r in rows if r[-1] == "ok"]
    failed = len(rows) - len(ok)
    over = [r for r in ok if float(r[8]) > LIMIT_MV]
    lines = [
        "# Sweep: steady bench at every locked corner, VIN, 0 and 70 C, load",
        "",
        f"Generated by scripts/records.py sweep (`make sweep`). Command: `{command}`"
        + (" (stopped before it finished)" if stopped else "") + f", exit code {code}. "
        f"Commit {at_start} when the runs started. {EXTRACTED}",
        "",
        "Bench: benches/steady.sp (the whole regulator started near its operating point, 2.1 us; "
        "e_hi, e_lo and vout_avg over 1.3 to 2.1 us, four pump cycles). err_mv is the deck's "
        "vout_err_mv = max(|e_hi - 0.8 V|, |e_lo - 0.8 V|); ripple = e_hi - e_lo. "
        "Corners: typical, slow, fast, fs_cold, sf_hot (process and RC of signoff/ldo.limits.toml) "
        "at 0 and 70 C in place of the corner's own temperature; VIN 1.1, 1.2, 1.45, 1.8 V; "
        "0.5, 2, 5 mA. Data: doc/records/sweep.csv.",
        "",
        f"Runs: {len(rows)}; figures read: {len(ok)}; failed: {failed}; "
        f"err_mv above {LIMIT_MV:g} mV: {len(over)}.",
        "",
        "| corner | runs read | failed | worst err_mv | at (VIN, T, load) | vout_avg min..max (V) | largest ripple (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        mine = [r for r in rows if r[0] == corner]
        good = [r for r in mine if r[-1] == "ok"]
        if good:
            worst = max(good, key=lambda r: float(r[8]))
            avg = [float(r[6]) for r in good]
            rip = max(float(r[7]) for r in good) * 1e3
            lines.append(f"| {corner} | {len(good)} | {len(mine) - len(good)} | {worst[8]} | "
                         f"{worst[1]} V, {worst[2]} C, {worst[3]}A | {min(avg):.5f}..{max(avg):.5f} | "
                         f"{rip:.3g} |")
        else:
            lines.append(f"| {corner} | 0 | {len(mine)} | | | | |")
    if failed:
        lines += ["", "Failed runs:", ""]
        lines += [f"- {r[0]} {r[1]} V {r[2]} C {r[3]}A: {r[-1]}" for r in rows if r[-1] != "ok"]
    if over:
        lines += ["", f"Runs above {LIMIT_MV:g} mV:", ""]
        lines += [f"- {r[0]} {r[1]} V {r[2]} C {r[3]}A: {r[8]} mV" for r in over]
    lines += ["", "Plots (scripts/records.py plots, from this CSV): doc/img/vout_vs_load.png, "
              "doc/img/vout_vs_vin.png.", ""]
    (RECORDS / "sweep.md").write_text("\n".join(lines))
    print("\n".join(lines))
    plots(RECORDS / "sweep.csv", f"make sweep, {at_start}")
    return 0 if failed == 0 and not stopped else 1


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path, what):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": "scripts/records.py", "Description": what})


def plots(csv_path, run):
    """doc/img/vout_vs_load.png and doc/img/vout_vs_vin.png from the sweep CSV."""
    rows = [r for r in read_csv(csv_path) if r["status"] == "ok"]
    if not rows:
        raise RecordError("no sweep run to plot")
    plt = _pyplot()
    colours = {"1.1": "C0", "1.2": "C1", "1.45": "C2", "1.8": "C3"}
    styles = {"0": "-", "70": "--"}
    note = f"steady bench, extracted core; {run}"

    def band(xkey, xs, fixed_key, fixed):
        lo, hi = [], []
        for x in xs:
            v = [float(r["vout_avg"]) for r in rows if same(spice_number(r[xkey]), x)
                 and r[fixed_key] == fixed]
            lo.append(min(v) if v else math.nan)
            hi.append(max(v) if v else math.nan)
        return lo, hi

    def finish(xlabel, title, name, what):
        ax.set_xlabel(xlabel)
        ax.set_ylabel("VOUT, mean over 1.3-2.1 us (mV)")
        ax.set_title(title, fontsize=9)
        ax.text(0.01, 0.01, note, transform=ax.transAxes, fontsize=6, color="0.4")
        ax.legend(fontsize=6, ncol=2)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        _save(fig, IMG / name, what)
        plt.close(fig)

    # VOUT against load
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    loads = sorted({spice_number(r["iload"]) for r in rows})
    for vdd in SWEEP_VDD:
        for temp in SWEEP_TEMP:
            pts = sorted((spice_number(r["iload"]), float(r["vout_avg"])) for r in rows
                         if r["corner"] == "typical" and r["vdd"] == vdd and r["temp"] == temp)
            if pts:
                ax.plot([p[0] * 1e3 for p in pts], [p[1] * 1e3 for p in pts], styles[temp],
                        color=colours[vdd], marker="o", ms=3, label=f"VIN {vdd} V, {temp} C")
    lo, hi = [], []
    for x in loads:
        v = [float(r["vout_avg"]) for r in rows if same(spice_number(r["iload"]), x)]
        lo.append(min(v))
        hi.append(max(v))
    ax.fill_between([x * 1e3 for x in loads], [v * 1e3 for v in lo], [v * 1e3 for v in hi],
                    color="0.5", alpha=0.2, lw=0, label="every corner, VIN, 0 and 70 C")
    finish("load (mA)",
           "VOUT against load: typical corner (lines), every run of the sweep (band)",
           "vout_vs_load.png", "VOUT against load from doc/records/sweep.csv")

    # VOUT against VIN
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    vins = sorted({spice_number(r["vdd"]) for r in rows})
    lcol = {"0.5m": "C0", "2m": "C1", "5m": "C3"}
    for iload in SWEEP_ILOAD:
        for temp in SWEEP_TEMP:
            pts = sorted((spice_number(r["vdd"]), float(r["vout_avg"])) for r in rows
                         if r["corner"] == "typical" and r["iload"] == iload and r["temp"] == temp)
            if pts:
                ax.plot([p[0] for p in pts], [p[1] * 1e3 for p in pts], styles[temp],
                        color=lcol[iload], marker="o", ms=3,
                        label=f"{spice_number(iload) * 1e3:g} mA, {temp} C")
        lo, hi = band("vdd", vins, "iload", iload)
        ax.fill_between(vins, [v * 1e3 for v in lo], [v * 1e3 for v in hi], color=lcol[iload],
                        alpha=0.08, lw=0)
    finish("VIN (V)", "VOUT against VIN: typical (lines), every corner at 0 and 70 C (bands)",
           "vout_vs_vin.png", "VOUT against VIN from doc/records/sweep.csv")


def cmd_plots(args):
    plots(RECORDS / "sweep.csv", args.run)
    return 0


# BASELINE: LOWEST VIN

def search_points(lo, hi, width):
    """Up to `width` grid indices strictly between lo and hi, evenly spread."""
    n = hi - lo - 1
    if n <= 0:
        return []
    if n <= width:
        return list(range(lo + 1, hi))
    return sorted({lo + round((hi - lo) * k / (width + 1)) for k in range(1, width + 1)})


def lowest_vin(evaluate, grid, width):
    """Lowest grid value that holds, VOUT error non-increasing with VIN assumed.

    evaluate(list of values) -> {value: err_mv or None (failed run)}. Returns (index or None,
    results) where results holds every value run; the value below the lowest is always run,
    one step below the grid if the grid's first value holds. Failed runs count as not holding.
    """
    results = {}
    lo, hi = -1, len(grid)  # lo: highest index known not to hold; hi: lowest known to hold
    while True:
        idx = search_points(lo, hi, width)
        if not idx:
            break
        got = evaluate([grid[i] for i in idx])
        results.update(got)
        for i in idx:
            e = got.get(grid[i])
            if e is not None and e <= LIMIT_MV:
                hi = min(hi, i)
        for i in idx:
            e = got.get(grid[i])
            if (e is None or e > LIMIT_MV) and i < hi:
                lo = max(lo, i)
    if hi == len(grid):
        return None, results
    if hi == 0:
        below = round(grid[0] - (grid[1] - grid[0]), 6)
        results.update(evaluate([below]))
    return hi, results


def grid_values():
    n = round((SEARCH_HI - SEARCH_LO) / 0.01)
    return [round(SEARCH_LO + 0.01 * i, 2) for i in range(n + 1)]


def cmd_baseline(args):
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / "baseline.log"
    log.unlink(missing_ok=True)
    grid = grid_values()
    at_start = provenance()
    commands, rows, detail, failures = [], [], [], []
    stopped_all = False

    def evaluator(bench, corner, temp, tag):
        def evaluate(values):
            nonlocal stopped_all
            out = RUNS / f"baseline_{bench}_{corner}_{tag}"
            strs = [f"{v:.2f}" for v in values]
            code, command, stopped = signoff_sim(bench, corner, {"vdd": strs, "temp": [str(temp)],
                                                                 "iload": ["5m"]}, out,
                                                 jobs=args.jobs, log=log)
            stopped_all |= stopped
            commands.append(command)
            folders = run_folders(out, bench)
            got = {}
            for v in values:
                folder = find_run(folders, corner, v, temp, 0.005)
                try:
                    if folder is None:
                        raise RecordError("no run folder")
                    got[v] = read_run(folder)["vout_err_mv"]
                except RecordError as exc:
                    got[v] = None
                    failures.append(f"{bench} {corner} {temp} C VIN {v:.2f} V: {exc}")
            if stopped:
                raise KeyboardInterrupt
            return got
        return evaluate

    conditions = [(f"{c}_{CORNER_TEMP[c]}C_5mA", c, CORNER_TEMP[c]) for c in
                  ["slow", "typical", "fast", "fs_cold", "sf_hot"]]
    try:
        for name, corner, temp in conditions:
            for bench, width in (("baseline", None), ("steady", args.jobs)):
                step = [0]

                def evaluate(values, bench=bench, corner=corner, temp=temp, step=step):
                    step[0] += 1
                    return evaluator(bench, corner, temp, f"{step[0]}")(values)

                if width is None:
                    # the baseline bench takes seconds: every grid value, one step below the grid
                    values = [round(SEARCH_LO - 0.01, 2)] + grid
                    results = evaluate(values)
                    holds = [v for v in grid if results.get(v) is not None and results[v] <= LIMIT_MV]
                    idx = grid.index(min(holds)) if holds else None
                    above = [v for v in grid if idx is not None and v > grid[idx]
                             and (results.get(v) is None or results[v] > LIMIT_MV)]
                    method = "grid"
                    note = (f"not monotonic: fails again at {', '.join(f'{v:.2f}' for v in above)} V"
                            if above else "")
                else:
                    idx, results = lowest_vin(evaluate, grid, width)
                    method = f"search, {width} values a step"
                    note = ""
                vmin = grid[idx] if idx is not None else None
                below = round(vmin - 0.01, 2) if vmin is not None else None
                e_at = results.get(vmin) if vmin is not None else None
                e_below = results.get(below) if below is not None else None
                status = "ok" if vmin is not None else f"no VIN up to {SEARCH_HI:.2f} V holds"
                if vmin is not None and below not in results:
                    status = "failed: the value below was not run"
                rows.append([name, bench, f"{vmin:.2f}" if vmin is not None else "",
                             fmt(e_at), fmt(e_below) if below in results else "", method,
                             status + (f"; {note}" if note else "")])
                detail.append((name, bench, results))
    except KeyboardInterrupt:
        rows.append(["(stopped)", "", "", "", "", "", "failed: stopped before the search finished"])

    header = ["condition", "bench", "vin_min", "err_mv_at_vin_min", "err_mv_at_vin_min_less_10mV",
              "method", "status"]
    write_csv(RECORDS / "baseline.csv", header, rows, "scripts/records.py baseline (make baseline)")
    lines = [
        "# Baseline: lowest VIN with and without the offset pump",
        "",
        "Generated by scripts/records.py baseline (`make baseline`). "
        f"Commit {at_start} when the runs started. {EXTRACTED} The baseline bench (benches/baseline.sp, added to "
        "benches/records.toml) is the same OTA (schematic) and the drawn pass device as a "
        "transistor instance, with the pump taken out: no extracted layout in it.",
        "",
        "Condition: 5 mA at each locked corner's process, RC and own temperature (slow 0 C is the "
        "slow corner itself). Holding means the deck's vout_err_mv <= 24 mV (VOUT within "
        "0.8 V +/-24 mV). Baseline bench: every value 0.79 to 1.30 V in 10 mV steps (a grid). "
        "Steady bench (the whole regulator): a search in 10 mV steps between 0.80 and 1.30 V "
        f"that runs {args.jobs} values a step and keeps the lowest that holds and the highest "
        "below it that does not; it assumes that the error does not grow with VIN in that range.",
        "",
        "| condition | bench | lowest VIN (V) | err_mv there | err_mv 10 mV lower | method | status |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    lines += ["", "What the pump buys (baseline lowest VIN less the whole regulator's):", ""]
    for name, *_ in conditions:
        b = [r for r in rows if r[0] == name and r[1] == "baseline"]
        s = [r for r in rows if r[0] == name and r[1] == "steady"]
        if b and s and b[0][2] and s[0][2]:
            d = (float(b[0][2]) - float(s[0][2])) * 1e3
            lines.append(f"- {name}: {d:+.0f} mV (baseline {b[0][2]} V, regulator {s[0][2]} V)")
        else:
            lines.append(f"- {name}: no difference: one of the two has no lowest VIN")
    lines += ["", "Every value run (VIN V: err_mv; 'failed' where the run gave no figure):", ""]
    for name, bench, results in detail:
        pts = ", ".join(f"{v:.2f}: {fmt(e, 4) if e is not None else 'failed'}"
                        for v, e in sorted(results.items()))
        lines.append(f"- {name}, {bench}: {pts}")
    if failures:
        lines += ["", "Failed runs:", ""] + [f"- {f}" for f in failures]
    lines += ["", "Commands:", ""] + [f"- `{c}`" for c in commands] + [""]
    (RECORDS / "baseline.md").write_text("\n".join(lines))
    print("\n".join(lines))
    bad = stopped_all or any(r[-1].startswith("failed") for r in rows) or failures
    return 1 if bad else 0


# MISMATCH POPULATION

MC_HEADER = ["condition", "sample", "e_hi", "e_lo", "signed_mv", "err_mv", "status"]


def mc_rows(name, corner, vdd, temp, iload, out, samples, stopped=False):
    """One row per sample that has a run folder; the count of samples never started."""
    folders = [(f, k) for f, k in run_folders(out, "steady") if k.get("sample") is not None]
    rows = []
    started = 0
    for s in range(1, samples + 1):
        folder = find_run(folders, corner, spice_number(vdd), spice_number(temp),
                          spice_number(iload), sample=s)
        if folder is None:
            continue
        started += 1
        try:
            f = read_run(folder)
            rows.append([name, s, fmt(f["e_hi"], 7), fmt(f["e_lo"], 7),
                         fmt(signed_mv(f["e_hi"], f["e_lo"]), 5), fmt(f["vout_err_mv"], 5), "ok"])
        except RecordError as exc:
            why = "stopped unfinished, " if stopped else ""
            rows.append([name, s, "", "", "", "", f"failed: {why}{exc}"])
    extra = [k["sample"] for _, k in folders if k["sample"] > samples]
    if extra:
        raise RecordError(f"samples beyond {samples} in {out}")
    return rows, samples - started


def stats(values):
    n = len(values)
    if n == 0:
        return None, None
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else None
    return mean, sigma


def mc_hist(rows, path, run):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    every = [float(r[4]) for r in rows if r[-1] == "ok"] + [-LIMIT_MV - 2, LIMIT_MV + 2]
    edges = [float(x) for x in range(math.floor(min(every)), math.ceil(max(every)) + 1)]  # 1 mV
    for (name, *_), colour in zip(MC_CONDITIONS, ("C0", "C3")):
        v = [float(r[4]) for r in rows if r[0] == name and r[-1] == "ok"]
        if v:
            ax.hist(v, bins=edges, alpha=0.55, color=colour, label=f"{name.replace('_', ' ')} ({len(v)})")
    for x in (-LIMIT_MV, LIMIT_MV):
        ax.axvline(x, color="k", lw=0.8, ls="--")
    ax.set_xlabel("signed mean error (e_hi + e_lo)/2 - 0.8 V (mV); dashed: +/-24 mV")
    ax.set_ylabel("samples")
    ax.set_title("Mismatch population, steady bench (scripts/records.py mc)", fontsize=9)
    ax.text(0.01, 0.97, f"extracted core; {run}", transform=ax.transAxes, fontsize=6,
            color="0.4", va="top")
    ax.legend(fontsize=7)
    fig.tight_layout()
    _save(fig, path, "mismatch histogram from doc/records/mc.csv")
    plt.close(fig)


def cmd_mc(args):
    """Runs the selected conditions (all by default); reads the others from their last run."""
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / "mc.log"
    names = [c[0] for c in MC_CONDITIONS]
    selected = args.condition or names
    for name in selected:
        if name not in names:
            raise SystemExit(f"unknown condition {name}; one of {', '.join(names)}")
    commands, rows, counts, stopped_any = [], [], [], False
    for name, corner, vdd, temp, iload in MC_CONDITIONS:
        out = RUNS / f"mc_{corner}"
        note = RUNS / f"mc_{corner}.run.json"
        if name in selected and not args.no_run:
            shutil.rmtree(out, ignore_errors=True)
            note.unlink(missing_ok=True)
            if stopped_any:
                record = {"command": "(not started: stopped before)", "code": None,
                          "stopped": True}
            else:
                start = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
                commit = provenance()
                code, command, stopped = signoff_sim(
                    "steady", corner, {"vdd": [vdd], "temp": [temp], "iload": [iload]}, out,
                    samples=args.samples, jobs=args.jobs, log=log)
                record = {"command": command, "code": code, "stopped": stopped, "commit": commit,
                          "from": start, "to": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
                note.write_text(json.dumps(record))
                stopped_any |= stopped
        elif note.is_file():
            record = json.loads(note.read_text())
            if "from" in record and len(record["from"]) == len("HH:MM UTC"):
                # written without its date: the run folder's date
                day = time.strftime("%Y-%m-%d", time.gmtime(note.stat().st_mtime))
                record["from"] = f"{day} {record['from']}"
                record["to"] = f"{day} {record['to']}"
            if record.get("code") in (128 + signal.SIGTERM, -signal.SIGTERM):
                # signoff ended by a SIGTERM that this script did not send: its runs in flight
                # were stopped, not failed
                record["stopped"] = True
                record["outside"] = True
            if "commit" not in record and "from" in record:
                # written without its commit: HEAD when the run started
                record["commit"] = commit_at(record["from"]) + " with uncommitted work"
        else:
            record = {"command": "(no record of a run)", "code": None, "stopped": False}
        mine, not_started = mc_rows(name, corner, vdd, temp, iload, out, args.samples,
                                    record["stopped"])
        rows += mine
        commands.append((name, record))
        counts.append((name, mine, not_started))
    write_csv(RECORDS / "mc.csv", MC_HEADER, rows, "scripts/records.py mc (make mc)")
    commits = sorted({r["commit"] for _, r in commands if "commit" in r})
    run = f"make mc, {' and '.join(commits) or provenance()}"
    mc_hist(rows, IMG / "mc_hist.png", run)

    lines = [
        "# Mismatch population: steady bench, fixed seeds",
        "",
        f"Generated by scripts/records.py mc (`make mc`). Commit when the runs started: "
        + ("; ".join(f"{n}: {r['commit']}" for n, r in commands if "commit" in r) or "none run")
        + f" (the commit of each condition's command below). {EXTRACTED}",
        "",
        f"{args.samples} mismatch samples a condition (`--samples {args.samples}`; signoff fixes the "
        "seeds) on benches/steady.sp. signed error = (e_hi + e_lo)/2 - 0.8 V; err_mv = the deck's "
        "vout_err_mv = max(|e_hi - 0.8 V|, |e_lo - 0.8 V|). Yield: samples with err_mv <= 24 mV "
        "among those that ran; a failed run counts against it. Data: doc/records/mc.csv; "
        "histogram: doc/img/mc_hist.png.",
        "",
    ]
    incomplete = [c for c in counts if c[2] or any(r[-1] != "ok" for r in c[1])]
    if any(r["stopped"] for _, r in commands) or any(c[2] for c in counts):
        told = "; ".join(f"{name}: {sum(r[-1] == 'ok' for r in mine)} of {args.samples} samples "
                         "finished" for name, mine, _ in counts)
        lines += [f"**The population is incomplete**: the runs were stopped before every sample "
                  f"finished ({told}; how each run ended is under Commands). The figures cover only the samples "
                  "that finished; a sample stopped in flight is a row marked failed (stopped "
                  "unfinished) and is left out of the yield's count; any other failed run counts "
                  "against the yield.", ""]
    if args.note:
        lines += [f"How it ran: {args.note}", ""]
    lines += ["| condition | requested | started | failed (stopped unfinished) | not started | "
              "within +/-24 mV | yield | signed mean (mV) | signed sigma (mV) | err_mv mean | "
              "err_mv sigma | worst err_mv |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, mine, not_started in counts:
        ok = [r for r in mine if r[-1] == "ok"]
        failed = len(mine) - len(ok)
        unfinished = sum(r[-1].startswith("failed: stopped unfinished") for r in mine)
        within = [r for r in ok if float(r[5]) <= LIMIT_MV]
        sm, ss = stats([float(r[4]) for r in ok])
        em, es = stats([float(r[5]) for r in ok])
        worst = max((float(r[5]) for r in ok), default=None)
        judged = len(mine) - unfinished
        yld = f"{100 * len(within) / judged:.1f} % of {judged}" if judged else ""
        lines.append(f"| {name} | {args.samples} | {len(mine)} | {failed} ({unfinished}) | {not_started} | "
                     f"{len(within)} | {yld} | {fmt(sm, 3)} | {fmt(ss, 3)} | {fmt(em, 3)} | "
                     f"{fmt(es, 3)} | {fmt(worst, 4)} |")
    for name, mine, _ in counts:
        ok = sorted((r for r in mine if r[-1] == "ok"), key=lambda r: -float(r[5]))[:5]
        lines += ["", f"Five worst samples, {name}:", ""]
        lines += [f"- sample {r[1]}: err_mv {r[5]}, signed {r[4]} mV (e_hi {r[2]}, e_lo {r[3]})"
                  for r in ok]
        bad = [r for r in mine if r[-1] != "ok"]
        if bad:
            lines += ["", "Failed samples:", ""] + [f"- sample {r[1]}: {r[-1]}" for r in bad]
    lines += ["", "Commands:", ""]
    for name, r in commands:
        when = f", {r['from']} to {r['to']}, commit {r.get('commit')}" if "from" in r else ""
        lines.append(f"- {name}: `{r['command']}`, exit code {r['code']}{when}"
                     + (", ended by a SIGTERM from outside this script before it finished"
                        if r.get("outside") else
                        ", stopped before it finished" if r["stopped"] else ""))
    lines.append("")
    (RECORDS / "mc.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if (any(r["stopped"] for _, r in commands) or incomplete) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="cmd", required=True)
    for name in ("sweep", "baseline", "mc"):
        p = sub.add_parser(name)
        p.add_argument("-j", "--jobs", type=int, default=4)
        if name != "baseline":
            p.add_argument("--no-run", action="store_true",
                           help="write the records from the run folders already there")
        if name == "mc":
            p.add_argument("--samples", type=int, default=MC_SAMPLES)
            p.add_argument("--note", help="a sentence on how the runs were made, for mc.md")
            p.add_argument("--condition", action="append",
                           help="run this condition only (repeatable); the others are read "
                                "from their last run")
    p = sub.add_parser("plots")
    p.add_argument("--run", default="from doc/records/sweep.csv", help="the run named on the plots")
    args = parser.parse_args(argv)
    signal.signal(signal.SIGTERM, _stop)
    return {"sweep": cmd_sweep, "baseline": cmd_baseline, "mc": cmd_mc, "plots": cmd_plots}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
