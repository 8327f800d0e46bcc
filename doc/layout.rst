Discriminator layout
====================

The discriminator (``disc``, with the preamplifier ``dpre`` and the output
stage ``dout`` inside it) is the one drawn cell of the channel.
``layout/disc.tcl`` places the kit's devices with Magic's device generators
and wires them with straight metal, and ``make layout`` writes
``build/gds/disc.gds``. The GDS is rebuilt from the script in CI and is not
kept in the repository. Device sizes, finger patterns, the number of mirror
units and the resistor bars are set at the top of the script, and the rows
and columns are placed from them.

.. image:: disc_layout.png
   :width: 360

The plot is made by ``make layout-png`` from the built GDS. It shows n-well,
diffusion, poly, the poly resistor marker and metal 1 to 3.

Floorplan
---------

The cell is 35.4 um wide and 71.4 um high (2527.9 um2) and holds 63
schematic devices.
It is built in four bands, from the bottom:

#. The mirror array: the bias diode, every 10 uA unit and the fractional
   sources in two rows of 8 um fingers.
#. The pair band, two rows with a gate channel between them. The first pair
   fills the left end. The cascodes sit in the lower row beside it, with the
   steering switches and the hold capacitor above them in the upper row. The
   second pair (lower row) and the third pair (upper row) stand one above
   the other at the right end.
#. The resistor band. The cascode bias diode lies along its bottom edge under
   the bias resistor. The first-stage loads stand above the cascodes and the
   second-stage loads above the second and third pairs, each pair of loads
   with its common-mode resistor beside it. The resistor to ref stands under
   the first inverter.
#. The logic band: a PMOS row on the VDD rail, a gate channel, and an NMOS
   row under the top VSS rail. The driver and predriver are at the left end,
   then the replica and first inverter, the complement inverter, the
   low-threshold mirror row with the turn-around pair above it, and the NAND
   latch at the right end.

Metal 1 is used inside the devices, for gate stubs and for the rails. Metal
2 carries horizontal tracks and metal 3 vertical trunks, so a trunk crosses
any track without contact.

Substrate tap rails at VSS run under the mirror array, between the mirror
array and the pair band, between the pair band and the resistor band, and
along the top edge, and are joined along the left edge. The cell has one
VSS. The VDD rail carries an n-tap inside the VDD well, which holds every
PMOS of the logic band except the predriver and the driver. These two sit
in their own well, tied to VDDO by a tap column at the left edge and kept
1.4 um from the VDD well. The sources of their NMOS are on VSSO and their
bodies on the substrate.

Resistors are drawn with the kit's 0.35 um generator at the schematic's
width, as bars of equal length joined in series by metal 1 at alternate
ends. LVS merges the bars into one resistor. Each pair of loads has an even
number of bars, so both ends of each load are at the bottom next to the
pair band.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Bias diode xmd, the tails of dpre and dout, dpre.xmh, dout.xmk1 and xmk2
     - One 8 um finger of every two-finger unit in each of two rows, the
       upper row being the lower one turned by 180 degrees about the centre,
       so every tail shares the diode's centroid. The units are interleaved
       along the rows by weight. In the lower row xmk1, the diode and xmh are
       in the middle. The turned position of xmk1 in the upper row holds
       xmk2, so the keep-alive pair is point symmetric about the diode. The
       turned position of xmh holds a dummy of its size, and a dummy closes
       each row end.
   * - dpre.xm1 (A), xm2 (B)
     - One 5 um low-threshold finger a unit, BAAB in the lower row and ABBA
       in the upper row, drains toward the middle of each row. A
       low-threshold dummy with every terminal on VSS closes each end of both
       rows. INP and INN run in the channel between the rows.
   * - dpre.xm3, xm4
     - Side by side in the lower row, mirrored about the vcas trunk, sources
       inward on the dn and dp tracks.
   * - dpre.xms1, xms3
     - Mirrored about the same axis as the cascodes, drains on the OUTN and
       OUTP trunks. xms3 is the dummy on OUTP.
   * - dout.xm1 (A), xm2 (B) and dout.xm3 (A), xm4 (B)
     - Each device in two fingers, ABBA between dummies on VSS, drains toward
       the middle. The third pair stands directly above the second, so the
       d2n and d2p trunks run straight up between them.
   * - dout.xmr1a/b, xmr2a/b and xmi1a/b, xmi2a/b
     - Four columns of one NMOS under one PMOS finger: replica, inverter,
       inverter, replica.
   * - dout.xp1 to xp4b
     - One low-threshold row in the VDD well: xp3a, xp1, xp3b, then xp4b,
       xp2, xp4a, so each diode is between its two outputs and the two
       groups are mirrored about the centre of the third pair.
   * - dout.xn1, xn2
     - Side by side above the mirror row, on one gate strap.
   * - dpre.xr1, xr2 and dout.xr1, xr2
     - Each pair of loads mirrored about the centre of the stage it loads,
       with the common-mode node between them and the common-mode resistor
       beside them in the same orientation.

Stage outputs
-------------

The fast nodes run as short metal 3 trunks from their drains to the loads
and the next gates. Both outputs of each stage have the same layers, and
their trunks and tracks are mirrored about the stage's axis. The extracted
capacitance of each node is:

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Node
     - Wiring (fF)
   * - OUTP (dpre)
     - 6.6
     - OUTN (dpre)
     - 7.2
   * - d2n (dout)
     - 7.6
     - d2p (dout)
     - 6.7
   * - pa (dout)
     - 14.9
     - pb (dout)
     - 13.1
   * - out (dout)
     - 10.9
     - ref (dout)
     - 8.0
   * - fire (dout)
     - 9.1
     - drv (dout)
     - 13.5

pa and pb carry most, because they rise from the keep-alive sources in the
mirror array and the third pair through the resistor band to the mirror row.
The wiring slows the cell noticeably. Bench sense at ss_hot fires on 4 mV
held for 100 ns after 4.43 ns with the extracted cell, 2.90 ns with its
capacitors deleted and 2.83 ns on the schematic. Deleting the capacitors of
one group at a time saves 0.46 ns on d2n and d2p, 0.45 ns on pa, pb and nd,
0.36 ns on fire, fireb, en and enb, and 0.06 to 0.27 ns on each of the other
groups of the table. A re-wire that took 0.5 to 1 fF off each of these
nodes gave no measurable change and was not kept.

Sizes
-----

Every size is a parameter at the top of ``layout/disc.tcl``. A device drawn
in fingers takes the width of one finger, so the schematic width is the
finger width times the number of fingers.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Devices
     - Drawn as
   * - ``unit``
     - disc.xmd, dpre.xmt1 to xmt4, dout.xmt1, xmt2, xmt4 and xmt5
     - two fingers of ``w`` by ``l``, one in each mirror row
   * - ``units``
     - units in the tail of dpre (T), of the second pair (S) and of the third
       pair (U)
     - T, S and U unit columns
   * - ``hyst``, ``keep``
     - dpre.xmh, dout.xmk1 and xmk2
     - one finger each
   * - ``pair1``, ``pair1_rows``
     - dpre.xm1, xm2
     - one low-threshold finger for each A or B in the two rows
   * - ``cascode``, ``cas_diode``, ``switch``, ``hold``
     - dpre.xm3 and xm4, xmc, xms1 to xms3, xmk
     - one finger each
   * - ``pair2``, ``pair3``, ``pair23_row``
     - dout.xm1 and xm2, dout.xm3 and xm4
     - one finger for each A or B in the row
   * - ``mirror``, ``turn``
     - dout.xp1 to xp4b, dout.xn1 and xn2
     - one finger each
   * - ``replica``
     - dout.xmr1a/b and xmi1a/b (``wn``), xmr2a/b and xmi2a/b (``wp``)
     - one finger each
   * - ``inv``, ``nand``
     - dout.xmi3 and xmi4, xna1 to xnb4
     - one finger each, ``wn`` for the NMOS and ``wp`` for the PMOS
   * - ``pre``
     - dout.xmp1 (``wn``), xmp2 (``np`` fingers of ``wp``)
     - one NMOS and ``np`` PMOS fingers
   * - ``drive``
     - dout.xmo1 (``nn`` fingers of ``wn``), xmo2 (``np`` fingers of ``wp``)
     - one multi-finger device each
   * - ``r_load1``, ``r_cm1``, ``r_bias``
     - dpre.xr1 and xr2, xrc, xrb
     - ``bars`` bars of ``l / bars``
   * - ``r_load2``, ``r_cm2``, ``r_out``
     - dout.xr1 and xr2, xrc, xr3
     - ``bars`` bars of ``l / bars``

The wiring assumes an even number of bars for the loads, one bar for the
common-mode resistors and the resistor to ref, and an odd number for
``r_bias``. The drain tracks lie over the diffusion, so the first pair's
fingers must stay at least 3.2 um wide, the cascodes 1.8 um, the second and
third pairs' fingers 1.3 um and ``hyst`` and ``keep`` 2 um.

Ports
-----

Every port is labelled in the top cell with the schematic's name.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
   * - INP, INN, VSSO
     - metal 2
   * - HIT
     - metal 3
   * - IBD, VDD, VSS, VDDO
     - metal 1

Checks
------

``signoff run signoff/disc.toml`` checks the cell with the KLayout DRC deck
and Magic's full rule set, matches it against ``ip/disc.spice`` with netgen,
extracts its capacitance, and judges the specification's offset row on the
extracted netlist over 40 mismatch samples in ss_hot and ss_cold. The
figures below come from the run of 23 December 2026, 05:26 UTC, on the
script and netlists committed with this page, which passed.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 63 devices and 8 ports match
   * - Area
     - 2527.9 um2
   * - Wiring capacitance
     - 267.6 fF
   * - Offset sigma, 40 samples
     - 3.50 mV in ss_hot, 3.26 mV in ss_cold (at most 5 mV)
   * - Planted fault
     - caught by LVS

The extracted netlist draws one mismatch sample for every finger, so the
schematic writes the replica and the first inverter finger by finger too.

The planted layout fault puts the drain of the last A unit of the upper
first-pair row on the dp track in place of dn, which LVS reports as one
more nfet_01v8_lvt group than the schematic has.
