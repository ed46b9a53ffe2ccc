# Crossings outside the locked corners

The five locked corners pair slow transistors with high passives and cold with low VIN, and
fast transistors with low passives, hot and VIN 1.8 V. The specification's ranges also allow
the crossings below, so each block's shortest bench was run once at each of them. The runs are
not part of CI. The configuration is `benches/crossings.toml` (the cells and benches of
`signoff/ldo.toml`, its own corners, no rows), and `make -j3 crossings` runs every bench at
every crossing with `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`. The
figures go to `build/crossings/BENCH.log`.

| crossing | process | VIN | temperature | res, cap | case |
|---|---|---|---|---|---|
| ss_cold | ss | 1.1 V | 0 C | typical | slow and cold, passives typical |
| ff_hot | ff | 1.1 V | 70 C | typical | fast and hot at low supply |
| ss_rc_low | ss | 1.1 V | 0 C | low | slow transistors, low passives |
| ff_rc_high | ff | 1.1 V | 70 C | high | fast transistors, high passives |
| fs_hot | fs | 1.1 V | 70 C | typical | fs at the hot end (fs_cold is locked) |
| sf_cold | sf | 1.1 V | 0 C | typical | sf at the cold end (sf_hot is locked) |

Every figure below is from the schematic, from `make -j3 crossings` on commit 7b99c84
(pass device 1040 um, A = 0.075), one run per bench and crossing, no mismatch. The limits are
those of the rows named in brackets. The window bench has no row of its own, so its two margins
are judged against the window rule of the design notes (doc/design.md, "Choice of A") at
A = 0.075: V_OS,top = −52.5 mV and V_OS,bottom = V_OS,top + 0.031·VIN at VIN 1.1 V.

| block | bench | crossing | figure | value | limit | status |
|---|---|---|---|---|---|---|
| ota | ota_gain | ss_cold | gain_loaded_db (ota_loaded_gain) | 49.1 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_gain | ff_hot | gain_loaded_db (ota_loaded_gain) | 48.5 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_gain | ss_rc_low | gain_loaded_db (ota_loaded_gain) | 50.0 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_gain | ff_rc_high | gain_loaded_db (ota_loaded_gain) | 47.8 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_gain | fs_hot | gain_loaded_db (ota_loaded_gain) | 48.2 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_gain | sf_cold | gain_loaded_db (ota_loaded_gain) | 48.3 dB | ≥ 46 dB | met (rerun, see below) |
| ota | ota_startup | ss_cold | t_start_us (ota_startup) | 0.32 us | ≤ 2 us | met |
| ota | ota_startup | ff_hot | t_start_us (ota_startup) | 0.19 us | ≤ 2 us | met |
| ota | ota_startup | ss_rc_low | t_start_us (ota_startup) | 0.32 us | ≤ 2 us | met |
| ota | ota_startup | ff_rc_high | t_start_us (ota_startup) | 0.19 us | ≤ 2 us | met |
| ota | ota_startup | fs_hot | t_start_us (ota_startup) | 0.24 us | ≤ 2 us | met |
| ota | ota_startup | sf_cold | t_start_us (ota_startup) | 0.28 us | ≤ 2 us | met |
| offset_ref | ref_startup | ss_cold | t_start_us (reference_startup) | 0.93 us | ≤ 2 us | met |
| offset_ref | ref_startup | ff_hot | t_start_us (reference_startup) | 0.82 us | ≤ 2 us | met |
| offset_ref | ref_startup | ss_rc_low | t_start_us (reference_startup) | 0.76 us | ≤ 2 us | met |
| offset_ref | ref_startup | ff_rc_high | t_start_us (reference_startup) | 1.00 us | ≤ 2 us | met |
| offset_ref | ref_startup | fs_hot | t_start_us (reference_startup) | 0.78 us | ≤ 2 us | met |
| offset_ref | ref_startup | sf_cold | t_start_us (reference_startup) | 0.89 us | ≤ 2 us | met |
| offset_pump | pump | ss_cold | pwell_fwd_max_v (pump_pwell_forward) | 0.067 V | ≤ 0.35 V | met |
| offset_pump | pump | ff_hot | pwell_fwd_max_v (pump_pwell_forward) | 0.097 V | ≤ 0.35 V | met |
| offset_pump | pump | ss_rc_low | pwell_fwd_max_v (pump_pwell_forward) | 0.061 V | ≤ 0.35 V | met |
| offset_pump | pump | ff_rc_high | pwell_fwd_max_v (pump_pwell_forward) | 0.104 V | ≤ 0.35 V | met |
| offset_pump | pump | fs_hot | pwell_fwd_max_v (pump_pwell_forward) | 0.073 V | ≤ 0.35 V | met |
| offset_pump | pump | sf_cold | pwell_fwd_max_v (pump_pwell_forward) | 0.081 V | ≤ 0.35 V | met |
| offset_pump | pump | ss_cold | oxide_max_v (pump_oxide) | 0.985 V | ≤ 1.8 V | met |
| offset_pump | pump | ff_hot | oxide_max_v (pump_oxide) | 0.986 V | ≤ 1.8 V | met |
| offset_pump | pump | ss_rc_low | oxide_max_v (pump_oxide) | 0.962 V | ≤ 1.8 V | met |
| offset_pump | pump | ff_rc_high | oxide_max_v (pump_oxide) | 1.013 V | ≤ 1.8 V | met |
| offset_pump | pump | fs_hot | oxide_max_v (pump_oxide) | 0.982 V | ≤ 1.8 V | met |
| offset_pump | pump | sf_cold | oxide_max_v (pump_oxide) | 0.991 V | ≤ 1.8 V | met |
| phase_gen | phase_gen | ss_cold | gap_min_ns (phase_gap) | 3.77 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | ff_hot | gap_min_ns (phase_gap) | 2.51 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | ss_rc_low | gap_min_ns (phase_gap) | 3.58 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | ff_rc_high | gap_min_ns (phase_gap) | 2.63 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | fs_hot | gap_min_ns (phase_gap) | 2.25 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | sf_cold | gap_min_ns (phase_gap) | 3.97 ns | ≥ 2 ns | met |
| phase_gen | phase_gen | ss_cold | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen | ff_hot | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen | ss_rc_low | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen | ff_rc_high | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen | fs_hot | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen | sf_cold | hold_moves (phase_hold) | 0 | 0 edges | met |
| phase_gen | phase_gen_illegal | ss_cold | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| phase_gen | phase_gen_illegal | ff_hot | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| phase_gen | phase_gen_illegal | ss_rc_low | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| phase_gen | phase_gen_illegal | ff_rc_high | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| phase_gen | phase_gen_illegal | fs_hot | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| phase_gen | phase_gen_illegal | sf_cold | recover_clocks (phase_recovery) | 5 | ≤ 8 clocks | met |
| pass_pfet, offset_ref | window | ss_cold | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | +361 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ff_hot | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | +27 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ss_rc_low | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | +361 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ff_rc_high | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | +27 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | fs_hot | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | -24 mV | ≥ 0 (rule: 25 mV) | **missed** |
| pass_pfet, offset_ref | window | sf_cold | light-load margin, Vsg(0.5 mA) − 0.1 V + V_OS,top | +408 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ss_cold | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +191 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ff_hot | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +473 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ss_rc_low | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +191 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ff_rc_high | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +473 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | fs_hot | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +511 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | sf_cold | heavy-load margin, 0.9 V − Vsg(5 mA) − V_OS,bottom | +150 mV | ≥ 0 (rule: 25 mV) | met |
| pass_pfet, offset_ref | window | ss_cold | vr_v − 0.135 V (budget) | +7 mV | within ±60 mV | met |
| pass_pfet, offset_ref | window | ff_hot | vr_v − 0.135 V (budget) | -14 mV | within ±60 mV | met |
| pass_pfet, offset_ref | window | ss_rc_low | vr_v − 0.135 V (budget) | +10 mV | within ±60 mV | met |
| pass_pfet, offset_ref | window | ff_rc_high | vr_v − 0.135 V (budget) | -17 mV | within ±60 mV | met |
| pass_pfet, offset_ref | window | fs_hot | vr_v − 0.135 V (budget) | -7 mV | within ±60 mV | met |
| pass_pfet, offset_ref | window | sf_cold | vr_v − 0.135 V (budget) | -6 mV | within ±60 mV | met |
| ldo | steady, 0.5 mA | ss_cold | vout_err_mv (accuracy) | 3.57 mV | ≤ 24 mV | met |
| ldo | steady, 0.5 mA | ff_hot | vout_err_mv (accuracy) | 6.88 mV | ≤ 24 mV | met |
| ldo | steady, 0.5 mA | ss_rc_low | vout_err_mv (accuracy) | 3.47 mV | ≤ 24 mV | met |
| ldo | steady, 0.5 mA | ff_rc_high | vout_err_mv (accuracy) | 7.45 mV | ≤ 24 mV | met |
| ldo | steady, 0.5 mA | fs_hot | vout_err_mv (accuracy) | 9.46 mV | ≤ 24 mV | met |
| ldo | steady, 0.5 mA | sf_cold | vout_err_mv (accuracy) | 3.10 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | ss_cold | vout_err_mv (accuracy) | 2.89 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | ff_hot | vout_err_mv (accuracy) | 4.39 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | ss_rc_low | vout_err_mv (accuracy) | 3.14 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | ff_rc_high | vout_err_mv (accuracy) | 4.41 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | fs_hot | vout_err_mv (accuracy) | 4.25 mV | ≤ 24 mV | met |
| ldo | steady, 5 mA | sf_cold | vout_err_mv (accuracy) | 1.89 mV | ≤ 24 mV | met |

## What the crossings show

Regulation holds at every crossing. The whole regulator's steady bench gives at most 9.5 mV of
error (fs_hot, 0.5 mA) against the 24 mV row.

The ota_gain rows of the table are from a rerun, `make cross-ota_gain` on commit f0108d0
(schematic OTA at 1.5 times its first bias current, which the extracted pump's switched load
asked for; doc/failures.md), and again on a working copy of commit 209aed5 with the OTA's
disable pull-ups at L 1 and the start-up device on vbp. One thing is missed, and one was
missed before that rerun:

- Mended by the rerun: the OTA's loaded gain fell below its 46 dB budget when the transistors
  were fast and hot at VIN 1.1 V: 45.3 dB at ff_hot, 44.4 dB at ff_rc_high and 43.8 dB at
  fs_hot (commit 7b99c84); at 1.5 times the bias it is 46.8 dB at fs_hot and 47.0 to 50.0 dB
  at the other crossings. The locked fast corner runs the bench at VIN 1.8 V, where the output
  stage has more headroom, so the case is kept as the row ota_loaded_gain_hot_low_vin of
  signoff/ldo.toml: the locked fast and fs_cold corners moved to 70 C and VIN 1.1 V (their
  passives stay low and high). It gives 48.7 dB at ff and 45.9 dB at fs with res and cap high,
  0.1 dB short, so the row is pending (`signoff sim signoff/ldo.toml ota_gain --corner
  fast,fs_cold --at vdd=1.1 --at temp=70`, a working copy of commit f0108d0 with the bench's
  nodeset, schematic OTA). At that point the bench's DC solve first found the self-biased
  OTA's second, starved state (vbn 0.49 V, 15 uA, 33.1 dB); the enable edge and the supply
  ramp of ota_startup both start it to 88.9 uA there, and the steady bench regulates within
  17.9 mV, so the gain bench now sets a nodeset on vbn at its running value, which leaves the
  figures at the locked corners unchanged to the last digit. The OTA before the 1.5 times bias
  gave 42.7 dB there (same run on commit 5823586, no nodeset).
  The nodeset is gone since: the OTA's disable pull-ups at L 1 and a start-up device on vbp
  leave the loop one equilibrium (doc/failures.md), and the row reads 47.5 dB at fs and
  49.3 dB at ff there; the crossings' loaded gain is 47.8 to 50.0 dB, 48.2 dB at fs_hot
  (`make cross-ota_gain`, working copy of commit 209aed5, schematic OTA).
- At fs_hot the pass device needs only 0.129 V of Vsg at 0.5 mA, so with V_OS,top = −52.5 mV
  the OTA must lift VE to about 1.02 V, above its 1.0 V linear top. The window rule misses by
  24 mV. Regulation survives because the OTA output reaches 1.08 V into the pump's load with
  lower gain, and the pump delivers only −43 mV there (pump bench, fs_hot, VE 1.0 V). The
  steady error is 9.5 mV at 0.5 mA, the largest of all crossings. A = 0.075 was chosen at the
  locked corners only, and fs_hot is a turn-down case that they do not cover. The case is kept
  as the row accuracy_hot_low_vin of signoff/ldo.toml: the steady bench at the locked fs_cold
  corner moved to 70 C and VIN 1.1 V, 0.5 mA (its passives stay high). It reads 8.2 mV there
  (`signoff sim signoff/ldo.toml steady --corner fs_cold --at vdd=1.1 --at temp=70 --at
  iload=0.5m`, commit d10e47f, extracted core). The window rule's own margin stays −24 mV
  (schematic), and it is not a row.

Other figures worth noting: at ff_hot, ff_rc_high and fs_hot the pass device is slightly in
triode at 5 mA (window sat_margin_v of −6 to −30 mV), which costs nothing at these fast
corners. The smallest phase gap is 2.26 ns at fs_hot, against the 2 ns row. VR stays within
0.118 to 0.145 V.
