Design review
=============

The plan of the channel was reviewed before design work, by reading the
specification and the plan and working concrete cases through them by hand.
Nothing was simulated in the review. A second reading of the plan added R8.
Each finding below names its failing case, its severity, the fix that the
design carries and the row or run of this project that covers it. Rows are
those of ``signoff/swathread.toml`` and its locked limits.

The crossing corners (``make crossings``, run of 2026-12-22 16:41 UTC with
the first extracted discriminator) added no case, because every block's
shortest bench met its rows at all six crossings. With the limiting
discriminator (run of 2026-12-23 00:35 UTC) the crossing ss_rclow_cold misses
the offset and 72 fC rows, which stay listed as missed (Design failures,
section "Crossing with low passives and slow transistors, cold").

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

Revision 2 of the discriminator
-------------------------------

The landed channel was probed at single corners before the discriminator's
second revision (F1 and F4 below), and the revised plan was read by hand
against the same cases (P4 to P6). The revised discriminator was then
reviewed once more, before its design work, from the specification, the
revised plan and the landed netlists alone, working cases by hand and with
small transistor decks (Q1 to Q5). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Both landed stages rest saturated at idle: the preamplifier outputs
       sit 0.22 to 0.32 V apart and the common-source device is in deep
       triode with its output at VDD, 0.9 V from the inverter's trip. Code
       10 sets 31 fC at DIN, but the effective threshold is 48 to 52 fC (52
       to 56 fC with a 6.5 pF source), the discriminator supplies 1.05 to
       1.33 ns of the walk, HIT falls 4.6 to 6.8 ns late, and 4 mV held
       1 ns gives no hit in ss_hot.
     - serious
     - The discriminator is a chain of stages whose swing is limited by their
       own tail currents: a resistor-loaded first stage, then a mirror-loaded
       single-ended stage whose output returns through 6.5 kOhm to a replica
       of the first inverter's trip level, so it rests 0.17 to 0.19 V below
       that trip at idle and no gain-path node rests at a rail. The code was
       chosen again at typical (17). The threshold scan gives an excess of
       10.5 fC over the DAC level at tt (17 fC before), still over the 4 fC
       budget, so that check stays listed as missed with row sense.
     - Row sense. The scan page's row threshold_excess (effective threshold
       within 4 fC of the DAC level at tt). The channel bench's
       ``disc_delay_72_ns``, ``disc_delay_480_ns``, ``release_72_ns`` and
       ``release_480_ns``.
   * - F4
     - VTH dips 1.7 to 2.2 mV during 72 fC and up to 7.0 mV during 480 fC
       through the input pair's gate capacitance into the 5 pF VTH filter.
       In the sense bench VTH followed the input by 1.0 to 1.2 mV, so its
       4 mV case applied only 2.8 to 3.0 mV.
     - moderate
     - A smaller input pair and a 20 pF VTH filter (below). The sense bench
       takes VTH from the DAC at the committed code, with its pins as in
       the channel, and measures the idle overdrive against that VTH.
     - Row kickback. Row sense.
   * - P4
     - A chain that rests linear at the 48 mV idle must reach 92 % of its
       step response inside the 1 ns pulse to fire on 4 mV, which no
       0.5 ns stage does (86 % with one pole).
     - serious
     - Every stage is tail-limited with a small swing, so at idle it rests
       a few millivolts of input from leaving its limit. See Q1 for the
       gain and swing of each stage.
     - Row sense. The channel bench's discriminator delay at 72 and 480 fC.
   * - P5
     - The landed 64/0.6 pair moves about 14 fC into the 5 pF VTH filter
       on a 480 fC pulse, about 3 mV, which lasts into the recovery pulse.
     - moderate
     - The input pair is 24/0.9 (sized for about 1 mV of offset) in place of
       64/0.6, and the VTH filter is 20 pF. With the extracted cell the
       largest VTH excursion during 480 fC is 0.35 to 0.49 mV over the
       corners (sign-off run of the channel, code 17).
     - Row kickback (at most 1 mV at every corner).
   * - P6
     - With a linear idle the gain ahead of the first inverter is at most
       6, so its 12 mV trip sigma refers to 1.9 mV at DIN, and with the
       pair the total is about 2.3 mV.
     - moderate
     - Offset budgeted by stage: the pair about 1 mV, the second pair (6/0.5)
       and the inverter against its replica divided by the first stage's
       gain. The inverter and its replica are fingers of 0.7/0.25 and
       1.4/0.25, each its own device. With the extracted cell the sigma is
       3.02 mV (ss_hot) and 2.60 mV (ss_cold), within the 5 mV limit but over
       the 1.5 mV budget, because the gain ahead of the first inverter is
       only about five.
     - Row offset_sigma on the extracted discriminator (40 samples, ss_hot
       and ss_cold), and the scan over samples.
   * - Q1
     - A gain of at least 10 with a 40 mV output clamp cannot be built from
       MOS devices. The steepest characteristic in the kit is the
       subthreshold exponential (n U_T about 40 mV at 85 C), so a clamp
       that carries the steered current sits near 185 mV at ss_hot. The
       stage then leaves it in 0.86 ns on 4 mV, not 0.35 ns. For a stage
       limited by its own tail the clamp over the gain is I_tail/g_m, at
       least about 2 n U_T.
     - serious
     - No clamp device is used. Each stage is limited by its own tail: the
       first stage (80 uA, about 3.6 kOhm loads, gain about 2.3) and the
       single-ended stage (40 uA, 6.5 kOhm, swing about 0.26 V). Row sense
       is still missed in ss_hot after three attempts on this architecture
       (Design failures, section "Sensitivity with the limiting
       discriminator"), and stays on the pending list.
     - Row sense in ss_hot, with VTH from the DAC.
   * - Q2
     - Gain 10 with a 0.5 ns pole needs about 1.1 mS per device at the
       50 to 60 fF that each first-stage output carries after extraction,
       about 160 uA of tail for that stage alone against a 100 uA budget
       for the whole discriminator.
     - serious
     - The discriminator draws about 127 uA in ss_hot (first stage 80 uA,
       single-ended stage 40 uA, replica and inverter), over the 100 uA
       budget, which was set before the node capacitance was known. The
       channel's quiescent power is 0.62 mW at tt, within the
       specification's 1.0 mW.
     - Row power. The channel bench's discriminator delays.
   * - Q3
     - The landed driver (36/0.15 pull-up, 4.8/0.15 pull-down) falls to
       VDD/2 in 1.49 ns at ss_hot into 2 pF and a buffer, which alone uses
       the 1.5 ns release-lag budget. Its rise is 1.01 ns at ss_cold.
     - serious
     - The pull-down is 12/0.15 with a 5/10 predriver, and the pull-up 48/0.15
       (four to one). With the extracted cell HIT rises in 0.42 to 0.71 ns
       and falls in 0.48 to 0.84 ns. The release lag is still 2.2 to 4.2 ns,
       over the 1.5 ns budget, because the stages ahead of the driver
       release slowly (Design failures, section "Sensitivity with the
       limiting discriminator").
     - The channel bench's ``release_480_ns``, ``hit_rise_ns`` and
       ``hit_fall_ns`` at every corner.
   * - Q4
     - A pair sized for 1 mV of offset (36/0.6) still kicks VTH by 1.0 to
       1.07 mV through 5 pF with ideal clamps, and the landed-size PMOS
       loads add 0.89 mV of offset at the input, which the budget left
       out.
     - moderate
     - The VTH filter is 20 pF (45 kOhm and four 5 pF MIM units, about
       1 us, the time constant of the AC coupling). The first stage has
       resistor loads, whose mismatch is counted in the offset budget.
     - Row kickback. Row offset_sigma.
   * - Q5
     - At 1.62 V in ss_cold the landed six-unit tail keeps 0.11 to 0.16 V,
       and its current falls from 55 to 52 uA during a pulse while I_h does
       not. PMOS loads whose gates return to the outputs put the outputs at
       0.34 V in ss_cold, which leaves the next stage no input range.
     - moderate
     - Every mirror unit is 16/1 (V_dsat about 75 mV). The first stage's
       output common mode is set by one shared resistor from VDD (5.2 um
       long), so both tails keep at least 50 mV above V_dsat at 1.62 V in
       ss_cold and at 1.98 V in ff_cold. The pair device of the single-ended
       stage that carries the idle current still rests in triode at 1.62 V
       in ss_cold (V_DS 0.09 V against V_dsat 0.14 V on the schematic),
       because the first inverter's trip level, where that output rests,
       falls to 0.44 V there. It fires and releases at every locked corner,
       but this is open, and the crossing ss_rclow_cold fails with it.
     - Rows function, yield_72fc and recovery in ss_cold, and the crossing
       runs at slow and cold (``make crossings``).

Revision 3 of the discriminator
-------------------------------

The second discriminator, drawn and extracted at code 17, was probed node by
node at single corners (G1 to G5), and the plan's third revision, written
from those findings, was read by hand against the same cases (U1 to U5). The
lock gained the corner ss_rclow_cold (slow transistors with low resistors and
capacitors, 1.62 V, 0 C). No requirement was eased. Figures of the fixes are
from the bench stages (schematic, five locked corners and five crossings),
the channel bench with the extracted cell, and the settle bench, at code 23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_rclow_cold, 72 fC gave no hit (79.9 mV at DIN against a DAC
       level of 42 mV). The first stage's common mode, set by a resistor
       from VDD, rose to 1.09 to 1.21 V while the next stage's PMOS diode
       held its other drain at 0.41 V, so the pair device kept 0.12 V of
       V_DS against 0.10 V of V_DSAT at the trip.
     - serious
     - A cascoded low-threshold first pair whose cascode gate stands one
       long diode above the tail, so its drains follow the input common
       mode. Small common drops under VDD for both resistor-loaded stages,
       sized from the second pair's drain voltage at full overdrive. The
       plan asked for common modes referred to device levels, and that was
       not built: both common modes are still set by a resistor from VDD,
       and the headroom row shows the margin that is left. A
       single-ended stage with low-threshold PMOS mirrors, so no regular
       PMOS V_GS stands in series with a pair. The least V_DS minus V_DSAT
       over the gain path is 122 mV (ss_hot) to 207 mV over the five
       corners and five crossings, and the channel handles every pulse at
       ss_rclow_cold.
     - Row disc_headroom (at least 100 mV at every corner). Every row
       without corners of its own, now also at ss_rclow_cold. The crossing
       runs (``make crossings``), which run bench stages too.
   * - G2
     - 4 mV held 1 ns in ss_hot gave no hit, and held 100 ns fired after
       7.16 ns. Two stages of gain 2.2 to 3.4 put about 8 of gain ahead of
       the first inverter.
     - serious
     - Three stages with gains of 5.0, 3.6 and 2.1 at ss_hot (38 in all,
       time constants summing to 0.76 ns) on the schematic. The 1 ns case
       still gives no hit, and the 100 ns case fires after 2.83 ns on the
       schematic and 4.43 ns with the extracted cell, whose wiring adds
       about 1.5 ns (Discriminator layout, section Stage outputs). Both
       stay on the pending list.
     - Rows sense and sense_held. Bench stages prints each stage's gain
       and time constant.
   * - G3
     - Offset sigma rose from 1.2 to 3.0 mV, with 1.75 mV from the second
       stage alone.
     - moderate
     - The later stages sit behind a first-stage gain of about 5. The first
       pair is nfet_01v8_lvt for the tail's headroom, and its mismatch slope
       (5.46 mV um in the kit against 3.36 mV um for nfet_01v8) gives about
       2.4 mV at 20/0.5. The extracted sigma is 3.50 mV (ss_hot) and
       3.26 mV (ss_cold), within the 5 mV limit and over the 2 mV budget.
     - Row offset_sigma on the extracted cell (40 samples, ss_hot and
       ss_cold). The threshold scan over samples (``make scan``).
   * - G4
     - The hysteresis switch broke before it made: its node fell to 0.07 to
       0.2 V and the first stage's output jumped 8 to 67 mV at each edge of
       HIT.
     - moderate
     - The switches are driven by a cross-coupled NAND pair, so EN and ENB
       are both high while they change, and a 4/2 MOS capacitor holds the
       switched node against the switches' gate charge. The node moves 29
       to 82 mV over the corners and crossings (schematic). The first
       inverter is two fingers of 0.6/0.15 and 1.2/0.15 beside a replica of
       the same fingers.
     - Bench stages prints ``hswing_mv``. The channel bench's release lag.
   * - G5
     - After power-up VTH came within 0.5 mV only after 25.6 us at ss_cold,
       longer than the channel bench's 23 us wait.
     - moderate
     - The tree's PMOS gates are pfet_01v8_lvt (8/0.35) and the filter
       resistor is 34 kOhm. At code 23, VTH settles in 6.2 to 11.15 us
       after power-up and in 3.3 to 5.8 us after a code step over the five
       corners (sign-off run of the channel; Design failures, section "VTH
       settling after power-up").
     - Rows vth_settle and vth_settle_step (at most 11.5 us at every
       corner).
   * - U1
     - A first stage of gain 8 under a cascode needs the top of its loads at
       1.85 V during 480 fC, and a 2/0.15 second pair adds 1.6 mV of
       offset.
     - serious
     - First stage gain 4.2 to 5.8 over the corners (5.0 at ss_hot) with
       2/0.15 cascodes. Second pair 4.5/0.25 (1.1 um2 of gate).
     - Bench stages. Row offset_sigma.
   * - U2
     - A regular PMOS diode in the single-ended stage takes about 1.21 V at
       ss_cold and leaves its pair a 10 mV window of input common mode.
     - serious
     - The single-ended stage's diodes and mirrors are pfet_01v8_lvt, and
       the output is referred to the replica through 5 um of res_high_po
       and the replica's own resistance.
     - Row disc_headroom. Rows at ss_cold and ss_rclow_cold.
   * - U3
     - The budgeted poles with a 10 kOhm output node give a release lag of
       1.8 to 1.9 ns and a 72 fC delay of about 1.6 ns.
     - moderate
     - Time constants summing to 0.55 to 0.76 ns over the locked corners on
       the schematic. With the extracted cell the discriminator's delay is
       1.75 to 2.80 ns at 72 fC and 1.70 to 2.79 ns at 480 fC, and its
       release lag 1.99 to 3.20 ns (sign-off run of the channel), over the
       1.2 to 1.5 ns budgets, because of the cell's wiring and of the
       0.9 ns that the first inverter, the predriver and the driver take at
       ss_hot. Not met.
     - The channel bench's ``disc_delay_72_ns``, ``disc_delay_480_ns``,
       ``release_72_ns`` and ``release_480_ns``. Bench stages prints
       ``delay20_ns``, ``delay450_ns`` and ``release_ns``.
   * - U4
     - Settling to 0.5 mV from a 0.85 V power-up step takes 7.4 time
       constants, so a 1 us budget cannot be met with 45 kOhm and 20 pF.
     - moderate
     - Settling budgeted as a time, and met as in G5.
     - Rows vth_settle and vth_settle_step.
   * - U5
     - A supply-tracking replica coupled through a few picofarads into VTH's
       20 pF filter to VSS moves VTH by at most 0.09 of VDD.
     - serious
     - Belongs to the channel's supply revision, which is not built yet. The
       VTH filter still returns to VSS, and the supply rejection is not
       measured.
     - Not covered yet. The row supply_rejection comes with the supply
       revision.
