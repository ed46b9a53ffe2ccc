Design review
=============

The plan was reviewed twice by reading and hand calculation, before any simulation. Each
finding below held for the plan. The project's own record of the runs that show each fix is
``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transfer-switch p-wells tied to VE or VG forward-bias while the slice samples VR, so VE
       clamps near VR + 0.6 V above VIN of about 1.4 V.
     - high
     - p-well and bootstrap reference on the bucket side of each switch
     - pump bench (pwell_fwd_max_v, oxide_max_v); accuracy at VIN 1.8 V
   * - R2
     - The Miller capacitor had no block that held both VE and VOUT; the loop would oscillate.
     - high
     - C_c inside ``ota`` between OUT and a CC pin tied to VOUT
     - pm rows
   * - R3
     - The switched load of entering slices cuts the OTA's gain, and a model fed the unloaded gain
       is 2.4 times optimistic on load regulation.
     - medium
     - gain budgeted into the switched load; g_sc measured on the pump
     - ota_gain (loaded and unloaded), pump (gsc_us)
   * - R4
     - Phase margin at 0.5 mA: the second pole sits near 2.7 MHz and the refresh zero at 1.6 MHz
       inside the planned crossover.
     - high
     - crossover at most 1.5 MHz, alpha at least 0.45
     - pm_light at every corner
   * - R5
     - HOLD putting all eight slices in transfer raises alpha and hides the refresh lag, so the pm
       bench reads high.
     - medium
     - HOLD gates the clock and every slice keeps its phase
     - pm (transfer_slices_held, alpha), phase_gen (hold_moves)
   * - R6
     - An overload that pins VE at 0 V gives Vsg of 1.83 to 1.87 V at VIN 1.8 V, slow, 0 C.
     - high
     - OTA output clamped to 0.1 V and VR − 1.8·A kept within the oxide margin
     - gate_drive_limit with the 15 mA pulse; short_gate_drive
   * - R7
     - A plain Johnson counter has an illegal eight-state cycle that no bench starting from EN low
       would see.
     - medium
     - self-correcting counter, D1 = Q0·(Q1 + ¬Q3)
     - phase_gen_illegal (recover_clocks); planted fault johnson_plain
   * - R8
     - A slow-ramp start-up timed from the ramp's start cannot pass, and a short ramp hides the case.
     - medium
     - 5 us ramp timed from VIN crossing 1.1 V
     - ota_startup, ref_startup
   * - R9
     - Deck lengths could not hold the sequences, and the CI time rested on no count.
     - medium
     - deck lengths from their sequences; CPU time measured before budgeting
     - ``docs/ci-time.md``
   * - S1
     - The 15 mA overload pulse never drives VE to its clamp, so gate_drive_limit cannot catch an
       oxide violation.
     - high
     - a bench in which a kit nfet holds VOUT near 0 V for 1.5 us at VIN 1.8 V
     - short_gate_drive at every corner
   * - S2
     - The pump's switched load current g_sc·(VE − VR) becomes a large input error at high VIN
       and light load, where no mismatch row looks.
     - high
     - larger OTA gm (recycling folded cascode); B's bottom plate over a shield on C's top; the
       divider's ratio carries the pump's remaining loss, so VE stays inside the OTA's linear
       range at fast, VIN 1.8 V, 0.5 mA
     - pump (gsc_us, vos_hi_v); accuracy at VIN 1.8 V; accuracy_mismatch_high_vin (30 samples at
       fast, 1.8 V, 0.5 mA)
   * - S3
     - With VE resting low while disabled, VOUT overshoots to about 1.4 V at enable.
     - high
     - the OTA pulls VE to VIN while EN is low
     - enable_overshoot at VIN 1.8 V, 0.5 mA, every corner
