Discriminator layout
====================

The discriminator (``disc``, with the preamplifier and output stage inside
it) is the one drawn cell of the channel. ``layout/disc.tcl`` places the kit's
devices with Magic's device generators at fixed coordinates and wires them
with straight metal, and ``make layout`` writes ``build/gds/disc.gds``. The
GDS is rebuilt from the script in CI and is not kept in the repository.

.. image:: disc_layout.png
   :width: 360

The plot is made by ``make layout-png`` from the built GDS. It shows n-well,
diffusion, poly, the poly resistor marker and metal 1 to 3.

Floorplan
---------

The cell is 30.1 um wide and 42.2 um high (1270.6 um2 in the CI run named
in the README). From the bottom it contains the bias row, the input pair in
two rows, the small NMOS row of the hysteresis switch and the inverters, and
the PMOS row in one n-well under the VDD rail. Substrate tap rails at VSS run
under the bias row, between the bias row and the pair, above the pair and
under the small NMOS row, and are joined at both edges of the cell. An n-tap
rail runs along the top of the n-well. The cell has one VSS.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Input pair (xm1 as A, xm2 as B)
     - Units of two 8 um fingers with the drain in the middle, ABBA in the
       lower row and BAAB in the upper row, so both devices share one
       centroid. A two-finger dummy with every terminal on VSS closes each
       end of both rows. INP and INN run in a channel between the rows.
   * - Tail, hysteresis mirror and bias diode
     - One row of 8 um units, dummy T H1 T H2 T D T H3 T H4 T dummy, so
       the tail and the hysteresis source are both centred on the diode.
   * - PMOS loads xm3, xm4
     - Side by side on one gate strap.
   * - Load resistors xr1, xr2
     - Side by side in the same orientation, outputs at the top end.
   * - Pair outputs OUTP, OUTN
     - Tracks at the same height in both pair rows with equal lengths and
       equal vertical links. Extracted, OUTP carries 24.0 fF and OUTN
       24.7 fF.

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
extracted netlist over 40 mismatch samples in ss_hot and ss_cold. Its
results (DRC, LVS, extracted wiring capacitance, area, the planted layout
fault and the offset row) are in the README's results section, from the CI
run named there. The pair output capacitances above come from the extracted
netlist of the same run. The sign-off configuration of the channel simulates
that netlist in every bench that contains the discriminator.

The planted layout fault straps the drain of one A unit of the upper pair
row to the OUTP track in place of OUTN. LVS finds one more nfet_01v8 group
than the schematic has and leaves the tail and both outputs unmatched.
