Design failures
===============

Failures met while the first cut was designed, each with its cause and the fix
that the circuit now carries. Figures are from the schematic.

CSA rise too slow at 3.3 pF
---------------------------

With R_C at 1.3 kOhm the loop gain at high frequency was too low and the rise
time at OUT was about 2.3 ns with a 3.3 pF source, against a budget of about
1.2 ns. R_C was raised to 2.25 kOhm (g_1 R_C about 7.6). The loop bench still
gives at least 65 degrees at every corner and source capacitance, so the fixed
MIM capacitor on IN that the plan allowed was left out, because it would slow
the rise and add noise.

CSA load current low in ss_cold
-------------------------------

With PMOS load units of L = 0.35 um the drain-voltage error between the bias
diode and the load (VDD minus REG is only about 0.41 V in ss_cold at 1.62 V)
brought I_1 down to 155 uA. Units of L = 0.5 um restored 162 uA.

Bias pin voltage traded against noise
-------------------------------------

Wider and shorter NMOS units (W = 4 um, L = 1 um) in the reference diode and
the cascode sink lowered the IREF pin to 0.67 V, but raised the output noise
by 14 %, because the sink's g_m is parallel noise at IN. The long units
(W = 2 um, L = 2 um) were kept, and the IREF pin sits at about 0.76 V.

DAC tree slow in ss_cold
------------------------

With the PMOS bodies of the transmission-gate tree at VDD and the NMOS bodies
at VSS, each gate passing 0.85 V in ss_cold at 1.62 V was about 200 kOhm, and
VTH settled with a time constant of about 6 us after a code change. Each PMOS
pair now sits in its own n-well tied to the pair's output, which removes the
body effect, and the PMOS devices were widened from 2 to 8 um. The settling
time constant is about 0.8 us in ss_cold. The separate wells must be drawn and
seen by LVS when the DAC is laid out.

Noise analysis with a save list
-------------------------------

A ``save`` list placed before ``noise`` in the noise bench left ngspice with
nothing to store for the noise analysis, which then aborted. The bench runs
the noise analysis first and sets the save list for the transient after it.

Discriminator too slow for 4 mV held 1 ns
-----------------------------------------

The preamplifier loads return to their common gate through one res_high_po
each, and the common-source stage takes its current from a replica of its
input device, so the idle output rests near the trip point. In the sense
bench at ss_hot (one run, schematic) the discriminator fires after 8.4 ns on
4 mV of overdrive held for 100 ns, but gives no hit when the same overdrive
lasts 1 ns. The gain and bandwidth of the two stages are not yet enough for
the sensitivity budget. This is the first of the attempts on this case, and
the row stays on the pending list.

The same slowness shows in the threshold scan at tt, which chose code 12
(about 33 mV at DIN) on the schematic although a 48 fC pulse peaks near 48 mV
there. A pulse must overdrive the discriminator for several nanoseconds before
HIT rises, so the committed code absorbs that overdrive. The code is to be
chosen again once the discriminator meets the sensitivity budget.

Extracted discriminator slower than its wire estimate
-----------------------------------------------------

The schematic of the discriminator carried 27 fF of estimated wire load in
all. Extraction of the drawn cell gives 166 fF of wiring capacitance (figure
``disc.wiring_fF`` of ``signoff run signoff/disc.toml``). The largest shares
are on the tail (42 fF) and on the two pair outputs (24 fF each, against 3 fF
estimated), whose tracks run across both rows of the common-centroid pair.
With the extracted netlist the sense bench in ss_hot fires after 11.0 ns on
4 mV held for 100 ns, against 8.4 ns on the schematic, and at code 12 a 48 fC
pulse no longer fired at tt. The threshold scan was repeated with the
extracted cell (``make threshold``) and chose code 10, which every row now
uses.

Channel bench pulses before DIN had settled
-------------------------------------------

The coupling resistor returns to VMID through the 200 kOhm VMID filter, so
DIN settles after power-up with about 1.7 us at tt and 2.0 to 2.1 us in ss
(fit of the acc block run in bench model), not the 1 us of the plan. The
channel bench applied its first pulse 12 us after the supply ramp, when DIN
minus VTH was still 1.1 mV above its settled value at tt and 3.5 to 4.4 mV
in ss (schematic blocks, discriminator extracted). The threshold in those
runs was therefore a few fC higher than settled. The channel bench and the
transistor run of bench model now wait 23 us, about 11 time constants in ss.
The benches that start from the operating point, including the threshold
scan, were not affected.

Coupling loss above its budget
------------------------------

The plan budgeted 10 % of loss from OUT to DIN. With the extracted
discriminator on DIN the coupling is 0.80 to 0.83 (figure coupling of bench
model over the four corners), because the discriminator's input and the
wiring on DIN add about 0.2 to 0.35 pF against the 2 pF coupling capacitor.
The gain at DIN is still about 1.0 mV/fC at 72 fC (bench channel), which is
what the threshold and yield budgets use, so no change was made.

Recovery measurement on a merged hit
------------------------------------

The recovery measurement printed the width of the first hit before the count
of the second. With the planted fault that widens R_F, HIT was still high
when the second pulse arrived, the first width had no falling edge, and the
measurement stopped without printing the count, so the row was not measured
rather than missed. The count is now printed first, and a pulse that lands
while HIT is high counts as no hit.

Sensitivity, second and third attempts
--------------------------------------

Both attempts changed the discriminator's schematic in a copy of the project
and ran ``signoff sim signoff/swathread.toml sense --corner ss_hot`` there
with the schematic in place of the drawn cell (2026-12-22 about 19:35 UTC).
The unchanged schematic gives 0 hits on 4 mV held for 1 ns, and fires after
7.76 ns on 4 mV held for 100 ns. Node voltages of that run show why. After
idling 48 mV the other way the whole tail current flows in one side of the
pair, and the pair outputs sit 0.32 V apart. On 4 mV of overdrive they cross
only after 3.1 ns, the common-source stage falls after 6.1 ns, and HIT rises
after 7.8 ns.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 1 ns hits
     - 100 ns delay (ns)
     - Idle current (uA)
   * - 2
     - input pair four times smaller (16 um)
     - 0
     - 6.30
     - 78
   * - 2
     - tail current doubled (12 units)
     - 0
     - 5.29
     - 152
   * - 3
     - both, with the load resistors halved
     - 0
     - 4.89
     - 151
   * - 3
     - as above, with the common-source stage and its replica twice as wide
     - 0
     - 4.15
     - 175

None of these was kept. The overdrive of 4 mV for 1 ns moves about
gm x 4 mV x 1 ns = 3.6 fC onto each pair output (gm about 0.9 mS, about
0.1 pF), which is about 36 mV, while the outputs must first come back from
0.32 V apart. A linear preamplifier whose outputs saturate at idle can't meet
the row by sizing. It needs an architecture change, such as a preamplifier
whose differential swing is clamped to a few tens of millivolts followed by
more gain, or a regenerative stage, and that change needs its own design
review and a new layout. The row stays on the pending list with these three
attempts.

Limiting discriminator, first cuts
----------------------------------

The second discriminator keeps every gain-path node off the rails by limiting
each stage's swing with its own tail current. Its first cuts met the
channel's rows but failed in ways worth keeping. Figures are from the
schematic with estimated wire loads.

A mirror-loaded single-ended stage whose output current was set by a replica
of the first inverter rested 70 mV from the inverter's trip at tt but 330 mV
at ss_hot, and the cell drew 266 uA at ff_cold, because the replica's
strength follows the inverter's crowbar current, which changes about thirty
times over the corners. The stage now returns its output to a replica-set
trip level through a resistor, so its swing is a current times a resistance.

A replica of two stacked devices tripped 16 mV above the single inverter, and
a replica of one 0.42 um finger against a 1.26 um inverter gave about 30 mV of
systematic difference at ss_hot from the narrow-width effect. In both cases
the node before the inverter settled between the two levels on a slow release
and HIT stayed high. The replica is now two fingers of the inverter's own
width, and the inverter three of them.

With the second stage's pair on low-threshold devices, its tail went into
triode at ff_cold, because the first stage's common mode follows VDD while
the trip level follows VDD/2. Regular devices and a larger common-mode
resistor fixed it. The last tail and the pair device that carries the idle
current were still within 5 mV of triode at ss_cold with a 4 um common-mode
resistor. At 5.2 um they keep 68 mV at ss_cold and 51 mV at ff_cold above
V_dsat.

Three resistor-loaded stages with a single-ended output stage of gain 0.9 met
the offset limit (3.4 to 3.75 mV sigma) but needed 1.35 to 2.3 ns from DIN to
HIT and 2.3 to 4.9 ns to release, because the first inverter received only
about 23 mV for 4 mV at DIN and its large second-stage pair (16/0.5) loaded
the stage before it with about 45 fF. The committed cell has two stages: the
first stage and a mirror-loaded single-ended stage whose mirror doubles the
signal current into a 6.5 kOhm load to the trip level.

Offset of the drawn limiting discriminator
------------------------------------------

The first drawing of the limiting discriminator met DRC and LVS but gave an
offset sigma of 4.80 mV in ss_hot on the extracted cell (limit 5 mV), against
2.82 mV on its schematic. The schematic wrote the first inverter and its
replica as one device each with nf=3 and nf=2, which draws one mismatch
sample per device, while Magic extracts one device per finger, each with its
own sample, and a 0.42/0.15 finger mismatches far more than its area
predicts. The schematic now writes every finger as its own device, as drawn,
and the fingers are 0.7/0.25 (n) and 1.4/0.25 (p), which keep the crowbar
current of the replica and cut the extracted sigma to 2.80 mV. With the
mirror change below it is 3.02 mV (ss_hot) and 2.60 mV (ss_cold) in the
sign-off run of the channel.

On a slow ramp of its schematic the same cell tripped 4.5 mV (ss_hot) to
10.9 mV (ff_cold) before DIN reached VTH, and released only 11 to 16 mV above it, so the threshold scan found HIT
latched at code 0 (12 mV). The single-ended stage's mirror was of
low-threshold devices, so its diode sat about 0.46 V above the output, which
rests at the inverter's trip level, and channel-length modulation in both the
mirror and the pair set the trip point off. A mirror of regular devices puts
the diode within about 0.2 V of the output, and the systematic offset on a
slow ramp is now -0.1 to -2.0 mV over the corners, with the release 4.1 to
5.6 mV above VTH.

Sensitivity with the limiting discriminator
-------------------------------------------

Row sense was tried three times on the new architecture, with VTH from the
DAC through its 20 pF filter. None of them meets it in ss_hot, so the row
stays on the pending list. Attempts 1 and 2 are schematic runs with estimated
wire loads at tt unless named. Attempt 3 is from the sign-off run of the
channel with the extracted cell and code 17, with its schematic figures
beside them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cell
     - 1 ns hits (ss_hot)
     - 100 ns delay (ns)
     - Offset sigma (mV)
     - Idle current (uA)
   * - 1
     - three resistor-loaded stages (80, 30 and 20 uA) and a single-ended
       stage with current-source loads
     - 0 (0 at every corner)
     - 2.94
     - 3.75
     - 191
   * - 2
     - attempt 1 with 7 and 8 kOhm loads and smaller second and third pairs
     - 1 (fires at tt, ss_hot and ff_cold, not at ss_cold, in a step deck
       with VTH through 45 kOhm and 20 pF)
     - not run
     - 10.2, over the 5 mV limit
     - not run
   * - 3, committed
     - first stage (80 uA) and a mirror-loaded single-ended stage (40 uA),
       drawn and extracted
     - 0 (on the schematic it fires at ff_cold only)
     - 7.16 (3.05 on the schematic)
     - 3.02
     - 127 (ss_hot)

The first stage idles 111 mV from balance at ss_hot and must reach the
opposite sign before its load responds, which takes about 0.6 ns of the 1 ns
pulse. The single-ended stage then swings 0.26 V either side of the trip
level with a time constant of about 0.25 ns, and the inverters and the driver
take 0.7 to 1.2 ns more, so the propagated pulse dies before the first
inverter switches. Attempt 2 shows that lighter loads buy the speed, but its
gain ahead of the first inverter is too low for the inverter's trip
mismatch. Meeting both needs more gain per unit of node capacitance than
these stages give at 1.62 V in the slow corner, for example a drawn cell whose
internal nodes carry much less than the 20 fF estimated for each.

Crossing with low passives and slow transistors, cold
-----------------------------------------------------

``make crossings`` (run of 2026-12-23 00:35 UTC, page ``doc/crossings.rst``)
found the limiting discriminator's nominal trip point at -6.37 mV at
ss_rclow_cold (slow transistors, low resistors and capacitors, 1.62 V,
0 C), outside the +-5 mV bound of the crossing row, and a 72 fC pulse with a
79.9 mV peak at DIN gave no hit in the yield bench there. Every locked corner
and the five other crossings are met. On a slow ramp of the schematic at that
crossing the release lies only 0.3 mV above VTH, and the single-ended stage's
output idles 0.1 V above its tail, so the pair device that carries the idle
current is in triode. A mirror of regular devices, a second inverter of the
first one's length and a replica with twice the pull-up each moved the trip
point by less than 1 mV. The case is not mended and is listed as missed.

VTH settling after power-up
---------------------------

From a power-up with every node at 0 V (bench settle), VTH came within
0.5 mV of its final value only after 25.4 us at ss_cold and 11.6 us at tt,
longer than the 23 us that the channel bench waits. The regular PMOS gates
of the tree pass about 0.85 V near their threshold at 1.62 V and 0 C, so
the effective time constant was about 3.3 us (0.85 V takes 7.4 time
constants to come within 0.5 mV). With pfet_01v8_lvt gates (8/0.35) the
settling fell to 13.0 us, still over the 11.5 us budget, because the string
(about 10 kOhm at code 17, from its unit resistors) and the tree add to the
45 kOhm filter resistor. The filter resistor is now 34 kOhm (0.35/36), which with the
string and the tree keeps the filter near the coupling's 1 us at tt. At
code 17 the power-up settling was 6.0 to 10.7 us over the five corners
(schematic, ``signoff sim`` of bench settle at each corner). At the committed
code 23 it is 6.2 to 11.15 us (worst ss_cold) and a code step settles in 3.3
to 5.8 us, in the sign-off run of the channel named in the README.

Third discriminator, first cuts
-------------------------------

The third discriminator was designed on the schematic against bench stages
at the five locked corners and the five crossings. The cases below failed on
the way. Figures are from the schematic.

A regular first pair (16/0.5) at VTH of about 0.86 V took a V_GS of 0.74 V
at ss_cold with the whole tail steered to one side, which left the tail
0.11 to 0.13 V against the 0.17 V that it needs. The pair is now
nfet_01v8_lvt (20/0.5).

With a plain low-threshold mirror as the single-ended stage, the drain of
its output side rests near the first inverter's trip, and its tail follows
a common mode near VDD, so it had no drain voltage at any corner. The stage
now mirrors both sides through pfet_01v8_lvt diodes into the output and an
NMOS turn-around, so the output level is set by the replica and not by the
pair.

A one-finger replica behind 5 kOhm moved by 0.3 V under the output's 40 uA
swing, so the output rested 0.5 V from the real trip level and the NMOS
mirror's output device went into triode when HIT rose. The replica has two
fingers and the output reaches it through a resistor, about 5 kOhm in all.

The first pair lacked 30 to 54 mV of V_DS at full overdrive, because the
cascode's bias diode (0.5/2) gave too little V_GS and the cascode's own V_GS
rose at full current. The bias diode is 0.42/6, on the tail node.

Steering turned off one low-threshold diode and the NMOS diode at idle, and
the output took 0.7 ns to cross the trip. A keep-alive of 2 uA in each diode
cut that to about 0.4 ns.

With the NAND latch alone, the switches' gate charge still moved the
switched node by 118 mV at ss_hot, because only the hysteresis current
restores it. A 4/2 MOS capacitor on that node holds it, and the node then
moves 29 to 82 mV over the corners and crossings.

In the first cut the second pair lost its drain voltage at full overdrive
(84 mV of headroom at ss_hot and 36 mV at ff_rchigh_hot), since its gate sat
just under VDD while its drain fell by I_2 R_2. The first tail went from 50
to 40 uA and its common drop to about 0.15 V, and the second tail from 30 to
20 uA, which leaves at least 122 mV over every corner and crossing. The same
change brought the discriminator's current at tt from 218 to 181 uA. The
output resistor to the replica went from 2.3 to 5 um long to cut the first
inverter's crowbar current.

An AC analysis at the exact balance gave a false first pole of 3 ns, because
there the latch sits at its own trip and feeds the hysteresis current back.
Bench stages takes its gains with the output 25 mV above the trip level.

Sensitivity with the third discriminator
----------------------------------------

Row sense is missed with the third discriminator too, and row sense_held,
which asks the same 4 mV held for 100 ns to fire within 2 ns, is missed as
well. Both stay on the pending list. All runs are bench sense in ss_hot with
VTH from the DAC.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cell
     - 1 ns hits
     - 100 ns delay (ns)
   * - 1
     - first cut: tails of 50, 30 and 20 uA, 12 and 18 kOhm loads
       (schematic)
     - 0
     - 2.72
   * - 2
     - tails of 40, 24 and 20 uA, and variants of the output resistor, the
       inverter and replica fingers and the driver (schematic)
     - 0
     - 2.65 to 2.84
   * - 3, committed
     - tails of 40, 20 and 20 uA, drawn and extracted
     - 0 (0 on the schematic)
     - 4.43 (2.83 on the schematic)

On the schematic at ss_hot the held case splits into about 0.58 ns for the
first stage, which must come back from the 48 mV idle (its time constant
times ln(52/4)), 0.26 ns for the second stage, 0.50 ns for the single-ended
stage, 0.60 ns for the first inverter, 0.24 ns for the predriver and 0.39 ns
for the driver. Wider inverter and replica fingers saved 0.18 ns for 15 uA
more at tt. The extracted cell adds about 1.5 ns through the capacitance of
its wiring (Discriminator layout, section Stage outputs), and a re-wire of
the fast nodes that took 0.5 to 1 fF off each changed nothing measurable.
Meeting 2 ns needs both a faster back end than the 200 uA budget allows and
a floorplan that keeps the mirror and second-stage nodes near 5 fF.
