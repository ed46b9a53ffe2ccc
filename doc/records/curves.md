# Datasheet curves: line regulation, line transient, supply rejection, and the plots

Every figure here is from a simulation of the whole regulator with the extracted drawn core
(ldo_core drawn by layout/ldo_core.tcl, extracted by signoff's Magic with capacitance only; the
OTA, the reference and the phase generator are schematics), through benches/harness.inc. The runs
were made on 25 December 2026 in a working tree of commit 9e2dc46 with uncommitted work (the
files of this record; from 03:29 UTC on, of commit de19c79, whose changes since 9e2dc46 are the
model bench and notes: ip/, layout/ and benches/harness.inc are the same). Configuration:
benches/curves.toml (`include = "signoff/ldo.toml"` and the benches line, psrr and psrr_10k).
None of these figures is a signed-off row.

## Commands

Each run was one `signoff sim` with one ngspice thread, two at a time, each timed with
`/usr/bin/time -v`:

    signoff sim benches/curves.toml psrr_10k --corner typical --samples 0 --at vdd=1.2 --at iload=5m
    signoff sim benches/curves.toml psrr --corner typical --samples 0 --at vdd=1.2 --at iload=5m
    signoff sim benches/curves.toml regulation --corner typical --samples 0 --at vdd=1.8
    signoff sim benches/curves.toml startup --corner typical --samples 0 --at vdd=1.2 --at iload=5m
    signoff sim benches/curves.toml pm --corner typical --samples 0 --at vdd=1.2
    # every other line and psrr point, one run each in its own folder:
    signoff sim benches/curves.toml BENCH --corner CORNER --samples 0 --at vdd=VDD --at iload=ILOAD \
        --out build/signoff/curves.BENCH.CORNER.vVDD.iILOAD
    python3 scripts/curves.py plots     # the PNGs below
    python3 scripts/curves.py table     # the tables below

`make curves` holds the typical runs and the plots (the 10 kHz run with `CURVES_10K=1`); it was
not run as a whole: its commands were run one by one as above. The lock-in's tests are
tests/test_curves.py (`python3 -m pytest -q tests/test_curves.py`: 13 passed).

## Line regulation and line transient (benches/line.sp)

VIN at the regulator's pin goes from {vdd} to the other end of 1.2 to 1.8 V and back, with 1 us
edges, through the harness's 0.1 ohm; EN steps with VIN (through the harness's 1 kohm) and the
clock goes through two inverters on the stepped VIN, so that both keep VIN's level as they do at
the fixed VIN of every other bench. line_reg_mv_per_v is the change of VOUT's mean over whole
pump cycles (1.3 to 1.7, 3.7 to 4.5 and 6.5 to 7.3 us; the two at the starting VIN averaged)
over the change of VIN's mean in the same windows. Overshoot and undershoot are VOUT's peak above
and below its mean before each edge, from the edge to the next window, ripple included.
line_return_mv is VOUT's mean after the return less its mean before the first edge.

| line run (corner, load, starting VIN) | line_reg_mv_per_v | line_overshoot_mv | line_undershoot_mv | line_return_mv |
|---|---|---|---|---|
| fast_iload_0.5m_vdd_1.2 | 7.04 | 93.40 | 51.47 | 0.00 |
| fast_iload_5m_vdd_1.2 | 6.30 | 57.87 | 54.17 | 0.00 |
| fast_iload_5m_vdd_1.8 | 6.28 | 57.93 | 53.91 | -0.02 |
| fs_cold_iload_0.5m_vdd_1.2 | 8.89 | 160.60 | 94.38 | 0.03 |
| fs_cold_iload_5m_vdd_1.2 | 7.12 | 120.20 | 99.87 | 0.03 |
| fs_cold_iload_5m_vdd_1.8 | 7.07 | 120.22 | 99.98 | 0.09 |
| sf_hot_iload_0.5m_vdd_1.2 | 5.34 | 60.77 | 52.43 | 0.06 |
| sf_hot_iload_5m_vdd_1.2 | 5.50 | 55.45 | 55.73 | 0.01 |
| sf_hot_iload_5m_vdd_1.8 | 5.38 | 55.46 | 55.78 | -0.04 |
| slow_iload_0.5m_vdd_1.2 | 7.30 | 125.36 | 104.20 | 0.04 |
| slow_iload_5m_vdd_1.2 | 6.82 | 111.97 | 111.00 | 0.02 |
| slow_iload_5m_vdd_1.8 | 6.69 | 112.72 | 110.73 | -0.12 |
| typical_iload_0.5m_vdd_1.2 | 6.24 | 88.25 | 70.71 | 0.02 |
| typical_iload_5m_vdd_1.2 | 5.93 | 79.41 | 75.61 | 0.01 |
| typical_iload_5m_vdd_1.8 | 5.97 | 79.01 | 75.62 | 0.05 |

VOUT moves with VIN during each 1 us edge (0.6 V/us) and is back within 5 mV of the next window's
mean 0.12 to 0.38 us after the edge's end at 5 mA (every corner, both starting VIN) and 0.17 to
0.46 us at 0.5 mA (read from each run's line.txt by hand; fast and sf_hot quickest, slow and
fs_cold slowest): the overshoot and undershoot are the loop's error while VG follows the ramp
(doc/img/line_transient.png). The worst overshoot is 160.6 mV (fs_cold, 0.5 mA), the worst
undershoot 111.0 mV (slow, 5 mA), the largest line regulation 8.89 mV/V (fs_cold, 0.5 mA). The 0.5 mA
runs were made from VIN 1.2 V only. The runs from either end of VIN agree
within 0.13 mV/V in line regulation and 1 mV in overshoot and undershoot at the corners run from
both, and the settled means do too: at typical, 5 mA, VOUT at VIN 1.8 V is 0.80672 V after the
step up and 0.80671 V from the start at 1.8 V (the regulation bench: 0.80673 V). Figures at
VIN 1.8 V carry the bench's numerical scatter of about 1 mV from one pump cycle to the next
(doc/ci-time.md).

A first version of the deck held EN at {vdd} while VIN stepped: from VIN 1.2 V to 1.8 V, VOUT then
settled at 0.8153 V, 8.6 mV above the 0.8067 V that the regulation bench and this deck started at
VIN 1.8 V give (typical, 5 mA), and read 20.3 mV/V (21.0 mV/V with the clock straight from the
harness and shorter windows). The amplifier is biased from EN, so EN follows
VIN in the deck now.

## Supply rejection (benches/psrr.sp, benches/psrr_10k.sp)

Two 20 mV sines at 100 kHz and 1 MHz on VIN at once, in series after the harness's source
resistance, from 1 us, so VIN peaks 40 mV above {vdd} (1.84 V in the 1.8 V runs); EN stays at
{vdd} (DC) and the clock at the harness's. scripts/curves.py
`lockin` (signoff runs it after each run) takes VIN at the pin and VOUT, averages each over whole
pump cycles (200 ns, which removes the ripple and its harmonics and scales a tone alike in both),
and fits an offset, a straight line and the tones over 1.6 to 11.6 us (one period of 100 kHz,
ten of 1 MHz, fifty pump cycles); the line takes up what is left of the start. The figure is
20 log10(|VOUT| / |VIN|) at the tone: negative, the more so the better the rejection. 10 kHz is
its own bench with one tone and one 100 us period (1.6 to 101.6 us), run at typical, VIN 1.2 V,
5 mA only.

| psrr run (corner, load, VIN) | psrr_db_100k | psrr_db_1m |
|---|---|---|
| fast_iload_5m_vdd_1.2 | -28.038 | -7.727 |
| fast_iload_5m_vdd_1.8 | -28.560 | -8.274 |
| fs_cold_iload_5m_vdd_1.2 | -23.395 | -4.879 |
| fs_cold_iload_5m_vdd_1.8 | -24.659 | -5.231 |
| sf_hot_iload_5m_vdd_1.2 | -28.137 | -8.443 |
| sf_hot_iload_5m_vdd_1.8 | -28.933 | -9.148 |
| slow_iload_5m_vdd_1.2 | -23.209 | -5.057 |
| slow_iload_5m_vdd_1.8 | -24.331 | -5.532 |
| typical_iload_5m_vdd_1.8 | -26.558 | -6.813 |
| typical_iload_5m_vdd_1.2 | -25.417 | -6.396 |

| psrr_10k run (typical only) | psrr_db_10k |
|---|---|
| typical_iload_5m_vdd_1.2 | -41.954 |

Read by hand from psrr.txt: at typical, VIN 1.2 V, the residual of VOUT's cycle means after the fit is 0.39 mV rms: mostly
1 MHz's second harmonic (0.50 mV, 5.6% of the 8.96 mV at 1 MHz) and the 0.9 and 1.1 MHz
intermodulation products (0.15 mV each), which fit whole periods of the window and leave the
tones: fitted as well, they move the 100 kHz figure by 0.05 dB. At 1 MHz the two halves of the
window read -6.67 and -6.12 dB against -6.40 dB over the whole. At 10 kHz the residual is
13.6 uV rms over 500 cycle means against 160 uV at the tone. The DC end of the same curve is the
line regulation above (5.9 mV/V at typical, -44.5 dB).

## Plots (doc/img/, from `python3 scripts/curves.py plots`)

| plot | run |
|---|---|
| load_transient.png | regulation, typical, VIN 1.8 V: 0.5 to 5 mA and back in 100 ns; the lower trace is the current through Vsense, into the 200 pF and the sink, with the ripple's charge |
| ripple.png | the same run, VOUT from 6.2 to 7.0 us (four pump cycles at 5 mA); the bench printed ripple_mv = 3.8748 |
| startup.png | startup, typical process at 0 C (the startup row's temperature), VIN 1.2 V, 5 mA; the bench printed t_settle_us = 2.2556 |
| line_transient.png | line, typical, VIN 1.2 V, 5 mA, from 1 us |
| psrr.png | every psrr and psrr_10k run above (10 kHz: typical, 1.2 V only) |
| loop_gain.png | pm, typical, VIN 1.2 V: the nine tones of the pump-held probe, through scripts/loopgain.py's functions; the bench printed pm_light_deg = 63.225, ugf_light_mhz = 1.9572, pm_heavy_deg = 87.845, ugf_heavy_mhz = 2.1817 |

The regulation run at typical, VIN 1.8 V, also printed vout_err_mv = 9.5512,
load_reg_mv_per_ma = 0.4514, settle_us = 0.50574, undershoot_mv = 157.19, overshoot_mv = 9.7989.

## Cost

User CPU time of each `signoff sim` (one ngspice thread, beside other runs on the machine):

| bench | runs | simulated us a run | user CPU-s a run |
|---|---|---|---|
| line | 15 | 7.3 | 248 to 405 |
| psrr (100 kHz and 1 MHz) | 10 | 11.6 | 325 to 465 |
| psrr_10k | 1 | 101.6 | 3185 (53 minutes of wall time) |
| regulation (typical, 1.8 V) | 1 | 11.5 | 444 |
| startup (typical, 1.2 V) | 1 | 6.6 | 244 |
| pm (typical, 1.2 V) | 1 | 11.5 | 241 |

About 28 to 45 CPU-s per simulated us; the 29 runs above took 13,021 CPU-s, and three runs of
the line deck's earlier versions (EN at {vdd}) 843 more, and a fourth was stopped part-way.
`make curves` at typical is about 2,000 CPU-s without the 10 kHz run.
