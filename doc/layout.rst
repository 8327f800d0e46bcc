Discriminator layout
====================

The discriminator (``disc``, with the preamplifier ``dpre`` and the output
stage ``dout`` inside it) is the one drawn cell of the channel.
``layout/disc.tcl`` places the kit's devices with Magic's device generators
and wires them with straight metal, and ``make layout`` writes
``build/gds/disc.gds``. The GDS is rebuilt from the script in CI and is not
kept in the repository. Device sizes, the number of mirror units and the
finger patterns are set at the top of the script, and the rows and columns
are placed from them.

.. image:: disc_layout.png
   :width: 360

The plot is made by ``make layout-png`` from the built GDS. It shows n-well,
diffusion, poly, the poly resistor marker and metal 1 to 3.

Floorplan
---------

The cell is 31.1 um wide and 53.4 um high (1661.3 um2) and holds 43
schematic devices. The bias diode and every mirror unit fill the bottom two
rows. Above them the first pair sits in two rows at the left edge, its load
resistors and common-mode resistor stand beside it, and the pair of the
single-ended stage with the steering switches follows, mirrored about one
axis. The load of xa to ref stands alone at the right edge. The logic row
(trip-level replica, inverters, predriver and driver) runs under the PMOS
row, which holds the mirror load of the single-ended stage and the logic's
pull-ups in one n-well under the VDD rail.

Substrate tap rails at VSS run under the bias rows, between the bias rows
and the pairs, and between the pairs and the logic row, and are joined along
the left edge. An n-tap rail runs along the top of the n-well. The cell has
one VSS.

Resistors are drawn with the kit's 0.35 um generator at the schematic's
width. The two loads of the first pair are one generator cell of two bars
1.48 um apart, so they share one implant window and one orientation.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Bias diode, tails and hysteresis source
     - One 8 um finger of every two-finger unit in each of two rows, the
       upper row being the lower one turned by 180 degrees about the centre,
       so both tails share the diode's centroid. The units are interleaved
       along the rows, the diode and the hysteresis source are in the middle,
       and a dummy closes each row end.
   * - First pair (xm1 as A, xm2 as B)
     - One 6 um finger a unit, BAAB in the lower row and ABBA in the upper
       row, drains toward the middle of each row. A dummy with every
       terminal on VSS closes each end of both rows. INP and INN run in a
       channel between the rows.
   * - Pair of the single-ended stage xm3, xm4
     - Side by side, mirrored about one axis with their gate risers, drain
       tracks and tail track.
   * - Steering switches
     - xms3, the dummy on OUTP, mirrors xms1 on OUTN about the same axis.
   * - Mirror load xm6, xm7
     - Side by side in the PMOS row above the pair, on one gate strap.
   * - First stage resistors
     - Both loads side by side in one generator cell, the common-mode
       resistor next to them in the same orientation.

Stage outputs
-------------

Both outputs of the first stage run on the same layers with the same
lengths, from the pair rows to the loads and on to the single-ended stage.
In the single-ended stage the drain tracks and risers of xa and xb are
mirrored. xa also carries the track to its load resistor and the first
inverter's gate, which xb, the mirror's diode node, does not have. The
extracted wiring capacitance of each output is:

.. list-table::
   :header-rows: 1

   * - Stage
     - Output
     - Wiring (fF)
     - Output
     - Wiring (fF)
   * - First (dpre)
     - OUTP
     - 14.4
     - OUTN
     - 14.3
   * - Single-ended (dout)
     - xa
     - 11.5
     - xb
     - 8.3

Ports
-----

Every port is labelled in the top cell with the schematic's name.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
   * - INP, INN, HIT
     - metal 2
   * - IBD, VDD, VSS
     - metal 1

Checks
------

``signoff run signoff/disc.toml`` checks the cell with the KLayout DRC deck
and Magic's full rule set, matches it against ``ip/disc.spice`` with netgen,
extracts its capacitance, and judges the specification's offset row on the
extracted netlist over 40 mismatch samples in ss_hot and ss_cold. DRC, LVS
and the capacitances above come from ``signoff run signoff/disc.toml --only
drc,lvs,pex`` of 23 December 2026, 00:37 UTC, on the script and netlists
committed with this page. The offset row of the same cell is in the README's
results table of the drawn discriminator, and in the sign-off run of the
channel (3.02 mV in ss_hot and 2.60 mV in ss_cold).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 43 devices and 6 ports match
   * - Wiring capacitance
     - 221.1 fF

The extracted netlist draws one mismatch sample for every finger, so the
schematic writes the replica and the first inverter finger by finger too.
Written as single multi-finger devices they simulated 2 mV better than the
drawn cell (Design failures, section "Offset of the drawn limiting
discriminator").

The sign-off configuration of the channel simulates the extracted netlist in
every bench that contains the discriminator.

The planted layout fault straps the drain of one A finger of the upper pair
row to the OUTP track in place of OUTN, which LVS reports as one more
nfet_01v8 group than the schematic has.
