#!/usr/bin/env python3
"""Datasheet curves of cueshift-ldo, and the supply-rejection lock-in.

Generates doc/img/load_transient.png, doc/img/line_transient.png, doc/img/psrr.png,
doc/img/startup.png, doc/img/ripple.png and doc/img/loop_gain.png from the waveforms that the
benches of benches/curves.toml write into their run folders (`make curves`).

`lockin` runs after each run of the psrr benches (their `post`): it reads psrr.txt (time, VIN at
the regulator's pin, VOUT) and prints psrr_db_NAME = 20 log10(|VOUT at the tone| / |VIN at the
tone|) for each tone, negative when the regulator rejects the supply.
"""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402  (the pm bench's probe analysis, reused for the loop-gain plot)

# PUMP: eight slices on a 40 MHz clock, one whole cycle of the counter
PUMP_PERIOD_S = 200e-9

RUNS = "build/signoff/curves.sim.{bench}/spec/{bench}"
IMG = "doc/img"
CORNERS = ("typical", "slow", "fast", "fs_cold", "sf_hot")


class CurveError(Exception):
    pass


# LOCK-IN

def cycle_means(time, signal, start, stop, period=PUMP_PERIOD_S):
    """Mean of the signal over each whole pump cycle in [start, stop] (trapezoidal integral).

    A mean over one whole period removes the pump's ripple and all its harmonics; it scales a tone
    and delays it alike in every channel, so their ratio is unchanged."""
    cycles = (stop - start) / period
    count = int(round(cycles))
    if count < 2 or abs(cycles - count) > 1e-6:
        raise CurveError(f"window {start:.4g}..{stop:.4g} s is not a whole number of pump cycles")
    if start < time[0] or stop > time[-1]:
        raise CurveError(f"window {start:.4g}..{stop:.4g} s lies outside the data "
                         f"({time[0]:.4g}..{time[-1]:.4g} s)")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    edges = start + period * np.arange(count + 1)
    at_edges = np.interp(edges, time, integral)
    return edges[:-1] + period / 2, np.diff(at_edges) / period


def tone_phasors(centres, values, freqs, start, stop):
    """Complex amplitude of each tone, fitted together with an offset and a straight line.

    The window must hold whole periods of every tone. The line takes up what is left of the
    start's drift, which would otherwise leak into the lowest tone."""
    span = stop - start
    for freq in freqs:
        periods = freq * span
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise CurveError(f"{freq:.4g} Hz does not fit the window a whole number of times")
    columns = [np.ones_like(centres), (centres - (start + stop) / 2) / span]
    for freq in freqs:
        phase = 2 * np.pi * freq * (centres - start)
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise CurveError(f"{matrix.shape[0]} cycle means, too few for {len(freqs)} tones")
    coeffs, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise CurveError("tones and line cannot be told apart in this window")
    return np.array([complex(coeffs[2 + 2 * k], -coeffs[3 + 2 * k]) for k in range(len(freqs))])


def rejection_db(time, vin, vout, freqs, start, stop):
    """20 log10(|VOUT| / |VIN|) at each tone."""
    t_in, m_in = cycle_means(time, vin, start, stop)
    t_out, m_out = cycle_means(time, vout, start, stop)
    p_in = tone_phasors(t_in, m_in, freqs, start, stop)
    p_out = tone_phasors(t_out, m_out, freqs, start, stop)
    result = []
    for freq, a_in, a_out in zip(freqs, p_in, p_out):
        if abs(a_in) < 1e-4:
            raise CurveError(f"no tone on VIN at {freq:.4g} Hz ({abs(a_in):.3g} V)")
        if abs(a_out) == 0:
            raise CurveError(f"VOUT has exactly nothing at {freq:.4g} Hz")
        result.append(20 * math.log10(abs(a_out) / abs(a_in)))
    return result


def read_waveform(path, columns):
    """wrdata output, checked: a missing, short or garbled file fails."""
    try:
        return loopgain.read_table(path, columns)
    except loopgain.ProbeError as error:
        raise CurveError(str(error))


def parse_tone(text):
    name, _, freq = text.partition("=")
    if not name or not freq:
        raise argparse.ArgumentTypeError(f"tone {text!r}: expected NAME=HZ")
    return name, float(freq)


def cmd_lockin(args):
    time, (vin, vout) = read_waveform(os.path.join(args.dir, args.file), 2)
    names = [name for name, _ in args.tone]
    freqs = [freq for _, freq in args.tone]
    for name, value in zip(names, rejection_db(time, vin, vout, freqs, args.start, args.stop)):
        print(f"psrr_db_{name} = {value:.3f}")
    return 0


# FIGURES FROM RUN LOGS

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log_path):
    """name = number lines of a run log (echo and post output); a missing log fails."""
    if not os.path.isfile(log_path):
        raise CurveError(f"{log_path}: no run log")
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CurveError(f"{log_path}: unparsed figure line: {line.strip()}")
    return found


def folder_figures(folder):
    """A run's figures: the deck's (run.log) and its post script's (post.log, where there is one)."""
    found = figures(os.path.join(folder, "run.log"))
    if os.path.isfile(os.path.join(folder, "post.log")):
        found.update(figures(os.path.join(folder, "post.log")))
    return found


def run_folder(bench, corner, **params):
    """The run folder of one bench at one corner and parameters, as signoff names it."""
    parts = [corner] + [f"{key}_{params[key]}" for key in sorted(params)]
    name = "_".join(parts)
    # the default run folder or another --out of benches/curves.toml: the latest run
    found = [path for path in glob.glob(f"build/signoff/curves*/spec/{bench}/{name}") if os.path.isdir(path)]
    if not found:
        raise CurveError(f"{os.path.join(RUNS.format(bench=bench), name)}: no such run")
    return max(found, key=lambda path: os.path.getmtime(os.path.join(path, "run.log"))
               if os.path.isfile(os.path.join(path, "run.log")) else 0)


def psrr_points():
    """(corner, vdd, {freq: dB}) for every psrr and psrr_10k run there is."""
    points = []
    for bench, tones in (("psrr", {"100k": 1e5, "1m": 1e6}), ("psrr_10k", {"10k": 1e4})):
        # the default run folder and any other --out of benches/curves.toml's runs
        for folder in sorted(glob.glob(f"build/signoff/curves*/spec/{bench}/*")):
            name = os.path.basename(folder)
            corner = next((c for c in CORNERS if name.startswith(c + "_")), None)
            vdd = re.search(r"vdd_([0-9.]+)", name)
            if corner is None or vdd is None:
                continue
            found = folder_figures(folder)
            values = {}
            for tone, freq in tones.items():
                key = f"psrr_db_{tone}"
                if key not in found:
                    raise CurveError(f"{folder}: run printed no {key}")
                values[freq] = found[key]
            points.append((corner, float(vdd.group(1)), values))
    if not points:
        raise CurveError("no psrr run found")
    return points


# PLOTS

def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig = plt.figure(figsize=(6.4, 4.0), dpi=100)
    fig.suptitle(title, fontsize=10)
    return plt, fig


def save(plt, fig, name, source):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(IMG, name)
    fig.savefig(path, dpi=100, metadata={"Software": "scripts/curves.py plots (cueshift-ldo)", "Source": source})
    plt.close(fig)
    size = os.path.getsize(path)
    if size > 100_000:
        raise CurveError(f"{path}: {size} bytes, over 100 kB")
    print(f"wrote {path} ({size} bytes)")


def plot_load_transient(folder):
    time, (vout, iload) = read_waveform(os.path.join(folder, "regulation.txt"), 2)
    keep = (time >= 3.5e-6) & (time <= 10e-6)
    plt, fig = figure("Load transient, 0.5 to 5 mA and back in 100 ns (typical, VIN 1.8 V)")
    top = fig.add_subplot(2, 1, 1)
    top.plot(time[keep] * 1e6, vout[keep] * 1e3, lw=0.6)
    top.set_ylabel("VOUT (mV)")
    top.grid(alpha=0.3)
    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    bottom.plot(time[keep] * 1e6, iload[keep] * 1e3, lw=0.8, color="C1")
    bottom.set_ylabel("I into 200 pF + sink (mA)", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    save(plt, fig, "load_transient.png", "regulation bench, extracted core; benches/curves.toml")


def plot_ripple(folder):
    time, (vout, _) = read_waveform(os.path.join(folder, "regulation.txt"), 2)
    keep = (time >= 6.2e-6) & (time <= 7.0e-6)
    plt, fig = figure("Ripple at 5 mA, VIN 1.8 V, four pump cycles (typical)")
    axes = fig.add_subplot(1, 1, 1)
    axes.plot((time[keep] - 6.2e-6) * 1e9, vout[keep] * 1e3, lw=0.7)
    axes.set_xlabel("time from 6.2 us (ns)")
    axes.set_ylabel("VOUT (mV)")
    axes.grid(alpha=0.3)
    save(plt, fig, "ripple.png", "regulation bench, extracted core; benches/curves.toml")


def plot_startup(folder):
    time, (vout,) = read_waveform(os.path.join(folder, "startup.txt"), 1)
    plt, fig = figure("Start-up from the enable edge at 0.1 us, 5 mA (typical process, 0 C, VIN 1.2 V)")
    axes = fig.add_subplot(1, 1, 1)
    axes.plot(time * 1e6, vout, lw=0.7)
    axes.axhspan(0.8 - 0.024, 0.8 + 0.024, color="C2", alpha=0.15, label="0.8 V +/-3 %")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    save(plt, fig, "startup.png", "startup bench, extracted core; benches/curves.toml")


def plot_line_transient(folder, vdd):
    time, (vin, vout) = read_waveform(os.path.join(folder, "line.txt"), 2)
    # from 1 us: before it the deck is still leaving its start near the operating point
    keep = time >= 1e-6
    time, vin, vout = time[keep], vin[keep], vout[keep]
    other = round(3.0 - vdd, 2)
    plt, fig = figure(f"Line transient, VIN {vdd} to {other} V and back, 1 us edges, 5 mA (typical)")
    top = fig.add_subplot(2, 1, 1)
    top.plot(time * 1e6, vin, lw=0.8, color="C1")
    top.set_ylabel("VIN (V)")
    top.grid(alpha=0.3)
    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    bottom.plot(time * 1e6, vout * 1e3, lw=0.5)
    bottom.set_ylabel("VOUT (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    save(plt, fig, "line_transient.png", "line bench, extracted core; benches/curves.toml")


def plot_psrr(points):
    plt, fig = figure("Supply rejection, 5 mA, 20 mV tones on VIN")
    axes = fig.add_subplot(1, 1, 1)
    markers = {1.2: "o", 1.8: "s"}
    for index, corner in enumerate(CORNERS):
        for vdd in (1.2, 1.8):
            rows = [values for c, v, values in points if c == corner and abs(v - vdd) < 1e-6]
            freqs = sorted(f for values in rows for f in values)
            if not freqs:
                continue
            merged = {f: values[f] for values in rows for f in values}
            axes.semilogx(freqs, [merged[f] for f in freqs], marker=markers.get(vdd, "^"),
                          ls="-", lw=0.6, ms=4, color=f"C{index}", label=f"{corner}, {vdd} V")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT / VIN (dB)")
    axes.set_xlim(5e3, 2e6)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    save(plt, fig, "psrr.png", "psrr and psrr_10k benches (10 kHz: typical, 1.2 V only), extracted core")


def plot_loop_gain(folder):
    time, (vout, vfb, _, _) = read_waveform(os.path.join(folder, "probe.txt"), 4)
    freqs = np.array([loopgain.TONE_BASE_HZ * h for h in loopgain.TONE_HARMONICS])
    plt, fig = figure("Loop gain, pump held (typical, VIN 1.2 V): 0.5 and 5 mA")
    mag = fig.add_subplot(2, 1, 1)
    phase = fig.add_subplot(2, 1, 2, sharex=mag)
    for label, (start, stop) in (("0.5 mA", (3.0e-6, 5.5e-6)), ("5 mA", (9.0e-6, 11.5e-6))):
        try:
            gain = loopgain.loop_gain(time, vout, vfb, freqs, start, stop)
        except loopgain.ProbeError as error:
            raise CurveError(str(error))
        mag.semilogx(freqs, 20 * np.log10(np.abs(gain)), marker="o", ms=3, lw=0.8, label=label)
        phase.semilogx(freqs, np.degrees(np.unwrap(np.angle(gain))), marker="o", ms=3, lw=0.8)
    mag.axhline(0, color="0.5", lw=0.5)
    mag.set_ylabel("|T| (dB)")
    mag.legend(fontsize=8)
    mag.grid(alpha=0.3, which="both")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    save(plt, fig, "loop_gain.png", "pm bench (scripts/loopgain.py), extracted core; benches/curves.toml")


def cmd_plots(args):
    os.makedirs(IMG, exist_ok=True)
    wanted = set(args.only or ["load_transient", "ripple", "startup", "line_transient", "psrr",
                               "loop_gain"])
    failed = []
    jobs = {
        "load_transient": lambda: plot_load_transient(run_folder("regulation", "typical", vdd="1.8")),
        "ripple": lambda: plot_ripple(run_folder("regulation", "typical", vdd="1.8")),
        "startup": lambda: plot_startup(run_folder("startup", "typical", iload="5m", temp="0", vdd="1.2")),
        "line_transient": lambda: plot_line_transient(
            run_folder("line", "typical", iload="5m", vdd="1.2"), 1.2),
        "psrr": lambda: plot_psrr(psrr_points()),
        "loop_gain": lambda: plot_loop_gain(run_folder("pm", "typical", vdd="1.2")),
    }
    for name in sorted(wanted):
        try:
            jobs[name]()
        except CurveError as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


def cmd_table(args):
    """Every figure of the line, psrr and psrr_10k runs there are, a Markdown row a run."""
    wanted = {"line": ("line_reg_mv_per_v", "line_overshoot_mv", "line_undershoot_mv", "line_return_mv"),
              "psrr": ("psrr_db_100k", "psrr_db_1m"),
              "psrr_10k": ("psrr_db_10k",)}
    failed = False
    for bench, names in wanted.items():
        folders = sorted(glob.glob(f"build/signoff/curves*/spec/{bench}/*"))
        if not folders:
            continue
        print(f"| {bench} run | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 1) + "|")
        for folder in folders:
            found = folder_figures(folder)
            cells = []
            for name in names:
                if name in found:
                    cells.append(f"{found[name]:.3f}" if "db" in name else f"{found[name]:.2f}")
                else:
                    cells.append("no figure")
                    failed = True
            print(f"| {os.path.basename(folder)} | " + " | ".join(cells) + " |")
        print()
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    lockin = sub.add_parser("lockin", help="supply rejection at each tone from psrr.txt")
    lockin.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    lockin.add_argument("--file", default="psrr.txt")
    lockin.add_argument("--start", type=float, required=True)
    lockin.add_argument("--stop", type=float, required=True)
    lockin.add_argument("--tone", type=parse_tone, action="append", required=True)
    plots = sub.add_parser("plots", help="the PNGs in doc/img/ from the runs of benches/curves.toml")
    plots.add_argument("--only", nargs="*")
    sub.add_parser("table", help="figures of every line and psrr run, one Markdown row a run")
    args = parser.parse_args(argv)
    commands = {"lockin": cmd_lockin, "plots": cmd_plots, "table": cmd_table}
    try:
        return commands[args.command](args)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
