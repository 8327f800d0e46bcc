Design review
=============

The plan of the channel was reviewed before design work, by reading the
specification and the plan and working concrete cases through them by hand.
Nothing was simulated in the review. A second reading of the plan added R8.
Each finding below names its failing case, its severity, the fix that the
design carries and the row or run of this project that covers it. Rows are
those of ``signoff/swathread.toml`` and its locked limits.

The crossing corners (``make crossings``, run of 2026-12-22 16:41 UTC with
the extracted discriminator) added no case, because every block's shortest
bench met its rows at all six crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain was budgeted as Q/C_F. With a 1 ns rise and a 5 ns decay the
       peak is about 0.67 Q/C_F, and the load on OUT takes more, so the
       discriminator input saw about 0.6 mV/fC. In ss_hot a 72 fC pulse then
       overdrove the comparator by only 0.6 to 3 mV at a three-sigma
       threshold, and the worst sample missed.
     - serious
     - Gain budgeted as the simulated peak at DIN, about 1.0 mV/fC, with C_F
       about 0.5 pF and R_F about 8 kOhm. Offset budget 1.5 mV, DAC step 1.5
       to 2 mV, preamplifier pole at most 1 ns.
     - Rows yield_72fc and yield_24fc (40 samples, ss_hot and ss_cold). The
       channel bench prints ``gain_mv_fc`` at every corner.
   * - R2
     - The regulation loop has two poles of similar size at 0 pF source
       capacitance (on IN and on REG). With g_1 R_C of 8 to 10 they sat a
       factor of 1 to 2 apart, which gave 37 to 44 degrees in ff_cold.
     - serious
     - Loop designed as two poles. R_C gives g_1 R_C of about 7.6, and the
       simulated margin holds at 0 pF (least 65 degrees, ss_cold) without
       the fixed MIM capacitor on IN that the plan allowed.
     - Row pm at source capacitance 0 to 6.5 pF at every corner, and the
       planted fault ``tests/faults/csa_compensation.patch``.
   * - R3
     - With N2's body at VSS its threshold rose about 0.15 V, leaving the
       PMOS source on REG about 0.16 V in ss_cold at 1.62 V. The source ran
       in triode during a 480 fC pulse, the loop gain fell and 72 fC could
       be missed.
     - serious
     - N2 is an nfet_01v8_lvt with its body tied to IN (isolated p-well).
       REG headroom budgeted as the source's V_dsat plus 0.3 V in ss_cold.
     - Rows function and recovery in ss_cold. The channel bench prints
       ``headroom_min_mv``, the least VDD minus REG during 480 fC.
   * - R4
     - A 10 mV hysteresis against a threshold of about 29 mV held HIT high
       after 480 fC until about 28 ns in ss_hot, 2 ns before the recovery
       pulse.
     - serious
     - Hysteresis about 5 mV at DIN (I_h/I_tail about 1/20). Width at
       480 fC at most 20 ns in ss_hot.
     - Row recovery at every corner. The tot bench prints
       ``width_480_ns``.
   * - R5
     - Code 0 set a zero threshold and codes 1 to 3 lay inside the
       hysteresis, so HIT latched high after power-up or the first pulse.
     - minor
     - Code 0 lies about 12 mV below VMID.
     - Row code_ends of this project: codes 0 and 31 with 24 and 480 fC at
       every corner, HIT must come back low.
   * - R6
     - The jitter estimate divided the noise at DIN by the slope of HIT,
       which reads about 50 times too low.
     - minor
     - Noise and slope are taken at the same node, DIN, where the 72 fC
       pulse crosses the threshold.
     - Row jitter, and the pytest case
       ``test_jitter_of_an_analytic_pulse``.
   * - R7
     - After a supply ramp, C_AC lifts DIN by up to 1.26 V, decaying with
       tau_AC. After 5 us DIN is still 27 mV high and 72 fC misses.
     - minor
     - The channel and power benches settle 12 us after a 1 us supply ramp
       before the first pulse.
     - Row function at every corner (bench channel).
   * - R8
     - A plain mirror-loaded preamplifier rests near a rail at idle, about
       0.5 V from the trip point of the common-source stage. In ss_hot an
       overdrive of 4 mV for 1 ns moves it by about 0.13 V, so a 72 fC
       pulse at a three-sigma threshold is missed in the mismatch runs only.
     - serious
     - The preamplifier's PMOS loads return to their common gate node
       through one res_high_po each, so at balance both outputs equal the
       gate voltage and the load pole stays near 0.5 ns. The idle output
       then rests close to the trip point of the common-source stage, whose
       load current is set by a replica PMOS driven from the other
       preamplifier output, so the stage trips where the two outputs cross.
       The discriminator still misses 4 mV held for 1 ns, but the threshold
       code, chosen at typical with the extracted discriminator (code 10),
       absorbs its slowness. The charge scan of ``make scan`` (run of
       2026-12-22 16:25 UTC, extracted discriminator, other blocks from
       their schematics) gives an effective threshold of 48 to 52 fC at
       the four corners, and 44 to 58 fC over 40 samples in ss_hot,
       ss_cold and ff_cold, so 72 fC keeps at least 14 fC and 24 fC stays
       at least 20 fC below.
     - Row sense of this project (bench sense, ss_hot): 4 mV of overdrive
       for 1 ns must give exactly one hit. It is still missed and stays on
       the pending list. The yield rows cover the mismatch samples, and the
       threshold scan (``make scan``) records the effective threshold.
