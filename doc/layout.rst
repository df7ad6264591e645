Layout notes
============

Every analog block of the macro is drawn by its own short Magic Tcl script in
layout/, which places the kit's device generators and draws straight straps,
with no router. layout/draw.tcl holds the few helpers that the scripts share
(rectangles, via stacks, tap strips, port labels and the merged extraction).
``make layout`` runs every script in batch and writes each block's GDS in
build/layout. The top cell is still hand SPICE, so the routes between blocks
keep their estimates there.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Block
     - Size (um)
     - Matching
   * - pa_core
     - 287.1 x 261.2
     - CS array common-centroid for halves A, B and the replica; cascode
       columns mirrored about the centre
   * - preamp
     - 60.5 x 89.7
     - none needed; guard rings on both transistors
   * - bias_mirror
     - 155.6 x 137.1
     - reference and ICMP copy ABBA with end dummies in one long-L row
   * - trim_comparator
     - 111.5 x 167.0
     - R_rep and R_ref from one 11 x 11 array of equal units with a dummy
       ring; Kelvin sense lines; input pair ABBA
   * - bb_ladder
     - 117.6 x 27.5
     - string as one row of 34 equal units, the end units dummies
   * - bb_buffer
     - 306.8 x 35.2
     - input pair ABBA with dummies in its own n-well

.. image:: plots/layout.png

The picture shows the six blocks side by side at one scale, drawn by
scripts/plot_layout.py from the built GDS.

Every block has its own configuration of kind analog (signoff/CELL.toml),
which runs DRC in the kit's KLayout deck and in Magic's full rules, LVS against
the block's schematic, capacitance extraction and the block's own rows on its
extraction alone. The whole driver runs every block's extraction. signoff's
own extraction writes a device a finger, which made a trim run six times
slower with pa_core, so for every block but the ladder the
whole driver takes Magic's extraction with the fingers of each unit (pa_core)
or of each transistor (the others) merged into one device, written by the
block's own script, and with the dummies whose terminals are all on one net
left out (LVS drops them too). For the comparator that also removes its 40
dummy resistor units, which made a trim run about 10% faster. The ladder,
whose devices have one finger each, runs signoff's own extraction. The
preamp, mirror, comparator and buffer scripts read their GDS back before
extracting, because
Magic does not recognise the kit's resistor cells as devices in the cell that
drew them.

Schematics against their earlier netlists
-----------------------------------------

pa_core and bias_mirror are redrawn by hand in xschem with wires and vectored
units. Before the new ports and devices went in, each redraw was compared once
with the netlist of the schematic that it replaced, by
``netgen -batch lvs "old.spice CELL" "new.spice CELL"`` with the kit's netgen
setup. Both gave "Circuits match uniquely" (pa_core 119 devices, 19 nets and
equal pins; bias_mirror 29 devices, 22 nets and equal pins). netgen treats the
kit devices as black boxes, so each device line was also compared by model,
nets and parameters, with no difference but the names of bias_mirror's
unlabelled inner nets. LVS of both blocks then runs against the new
schematics. The preamp, ladder, buffer and comparator keep their earlier
schematics.

Output stage
------------

The 20 main and 20 replica CS units (nfet_01v8, 50 um in ten 5 um fingers)
sit in one p-well inside one deep n-well, in five rows of eight with a dummy
unit at each row end and a dummy row above and below. Every unit has its own
diffusion at a 5.8 um pitch, so main and replica share no source and every
unit sees the same edges. The rows alternate:

.. code-block:: text

   D A R R B B R R A D
   D R B A R R A B R D
   D B R R A A R R B D
   D R A B R R B A R D
   D A R R B B R R A D

A and B are the two halves of the main stage (ten units each, drains SOURCE_A
and SOURCE_B), R the replica. Neither kind holds both ends of every row, the
halves alternate by row within each column, and A, B and R each have the
array's centroid. Two p+ tap rows and the tap ring carry a metal 2 mesh (1.0
and 1.4 um), and the ring's upper side meets the p-well bypass C3 on metal 4
along its whole length, through six bars and the three stubs of the MIM
array.

Each unit gathers its fingers on two metal 2 tracks and lifts drain and
source on metal 3 to six metal 4 straps that run along its row: the sources
of half A (VSS), of half B (VSS_B) and of the replica (VSS_REP) below, and
the drains (SOURCE_A, REP_SOURCE, SOURCE_B) above. The source lift runs down
and the drain lift up, so at its own strap each lift widens over both lanes.
A half's strap is 0.675 um wide and a replica strap 1.35 um, since a replica
row carries twice a half's current. Every unit meets its strap through one
row of eight via 3 cuts, so a replica unit has the same cuts as a main unit.

Every strap runs out to a metal 3 collector on both sides of the array, and
the collectors come down to metal 4 buses below the array. A replica
collector and bus are twice as wide as a half's, and its strap ends and
collector-to-bus vias have twice a half's cuts. The collectors' order on
each side was chosen so that the source paths of A, B and the replica match
(see Metal resistance). GATE and VG run down every column on metal 3.

The 68 thick-oxide cascode units (15 for A, 15 for B, 38 for the replica) are
a second array in the substrate p-well, in 14 columns of five. A column holds
one kind, so it needs one lane a net: the drain leaves upward on the left (on
metal 4 for OUT, on metal 3 for REP), the source leaves downward on metal 3
on the right, and the gate lane runs between them. OUT and the sources are on
different layers and 2.4 um apart. The column order is
R A R B R A R R B R A R B R, with the two outer replica columns one unit short
at the centre row, so the replica columns mirror about the centre and A and B
mirror each other.

Each cascode gate net (CAS_GATE, CAS_GATE_B, REP_CAS_GATE) has its own port
through its own 1p41 resistor and its own MIM bypass (4, 4 and 2 units of
27 um). Half A's, half B's and the replica's sources are separate ports (VSS,
VSS_B and VSS_REP), which the top cell joins at one star point, so that half
A's bias does not move when half B turns off in the low step. VSS also
carries the dummies, the substrate taps, the cascode bodies and the MIM
bottom plates, none of which carries DC.

Current density
---------------

The absolute maximum input is -6 dBm available at the RF input, about 8 dB
past the input 1 dB point at ff (-13.9 dBm in the signoff run at 98d0906). The straps are sized to the kit's tech
LEF limits at Tj = 90 C for the drain currents at that input at ff (1.98 V,
-40 C): 51.3 mA average and 60.9 mA RMS into OUT, so 2.56 mA and 3.05 mA a
main unit and 1.71 mA and 2.03 mA a cascode unit. These come from the
compression bench at ff on a copy of c1dae7a with an ammeter in series with
OUT (pa_core extracted, other blocks schematic); the redraw does not change
the stage's currents. The replica carries 16 mA of DC and no RF.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 20

   * - Strap
     - Layer
     - Width (um) or cuts
     - Average (mA)
     - RMS (mA)
     - Limit, average and RMS (mA)
   * - CS drain finger
     - metal 1
     - 0.26
     - 0.51
     - 0.61
     - 0.73, 1.59
   * - CS finger via
     - via
     - 5 cuts
     - 0.51
     -
     - 1.45
   * - CS drain track (two fingers' share)
     - metal 2
     - 2.0
     - 1.02
     - 1.22
     - 5.6, 12.2
   * - CS drain lift
     - via2
     - 12 cuts
     - 2.56
     -
     - 5.76
   * - CS drain and source to their straps
     - via3
     - 8 cuts
     - 2.56
     -
     - 3.84
   * - Half's row strap (VSS, VSS_B, SOURCE_A, SOURCE_B), one side
     - metal 4
     - 0.675
     - 3.22
     - 3.83
     - 4.59, 10.1
   * - Half's strap to its collector
     - via3
     - 8 cuts
     - 3.22
     -
     - 3.84
   * - Half's collector, one side
     - metal 3
     - 3.4
     - 15.6
     - 18.6
     - 23.1, 50.7
   * - Half's collector to its bus
     - via3
     - 104 or 112 cuts
     - 15.6
     -
     - 49.9
   * - VSS or VSS_B bus
     - metal 4
     - 5.4
     - 25.6
     - 30.5
     - 36.7, 80.5
   * - SOURCE_A or SOURCE_B bus
     - metal 4
     - 6
     - 25.6
     - 30.5
     - 40.8, 89.4
   * - OUT bus
     - metal 4
     - 12
     - 51.3
     - 60.9
     - 81.6, 179
   * - Cascode OUT lane (five units)
     - metal 4
     - 2.6
     - 8.5
     - 10.2
     - 17.7, 38.7
   * - Cascode source lane (five units)
     - metal 3
     - 3.1
     - 8.5
     - 10.2
     - 21.1, 46.2
   * - Cascode drain pad
     - via2, via3
     - 42 cuts each
     - 1.71
     -
     - 20.2
   * - Cascode drain finger
     - metal 1
     - 0.26
     - 0.34
     - 0.41
     - 0.73, 1.59
   * - Replica row strap (VSS_REP, REP_SOURCE), one side
     - metal 4
     - 1.35
     - 2.02
     - 2.02
     - 9.18, 20.1
   * - Replica collector, one side
     - metal 3
     - 6.8
     - 9.8
     - 9.8
     - 46.2, 101
   * - VSS_REP or REP_SOURCE bus
     - metal 4
     - 10.8 or 12
     - 16
     - 16
     - 73.4, 161

A row strap carries more than half its row on the side nearer its port,
because the straps also run in parallel with the bus between the two
collectors. The strap and collector currents are the largest of the resistor
network in scripts/source_paths.py with 2.56 mA in every main unit, and the
RMS figures scale them by the unit's RMS to average ratio. The cut counts
were read from the built GDS with KLayout. The via3 cuts where a half's strap
meets its collector set the limit, at 84% of it. At the compression sweep's
top (0 dBm available, 65.2 mA average at ff) they would carry 107% of it,
which is why the datasheet's maximum is lower than the sweep's top. The
sweeps reach 0 dBm only for a few nanoseconds of simulation.

Preamplifier
------------

The NMOS (52 fingers of 5 um) and the PMOS (80 fingers of 5 um) are each one
generator cell, turned so that their fingers run east-west, the NMOS below the
PMOS. Sources gather on a west column of metal 2 to metal 5 that runs to a
VSS or VDD strap on metal 4 and 5, with the supply ports on metal 5 right over
the column ends. Drains gather on one east column shared by both rows, and OUT
leaves east on metal 4 between them. Each stripe's metal 1 is widened for its
via only under its own column, since the stripes' sidewall coupling is most of
OUT's 153 fF. The coupling capacitors are 2 x 2 MIM units of 20 um each (one
40 um plate is over the kit's 30 um limit), their top plates joined by one
metal 5 plate that is RFIN. The NMOS gate bias resistor sits beside the NMOS
and VBN leaves south on metal 2, away from the RF straps. A p+ ring at VSS
surrounds the NMOS and an n+ ring at VDD the PMOS.

Bias mirror
-----------

The long-L NMOS (L = 8 um) share one row in the order D M1 M3 M3 M1 D, then
M5, M7 and a dummy, all with their sources on the left, so the ICMP copy M3
has the reference M1's centroid. M1 and M3 are each two halves of 20 um. The
dummies sit under one metal 1 sheet at VSS. The cascodes, the PMOS mirrors and
the PMOS cascodes each have a row of their own, and a metal 3 channel on the
east side joins the rows. The VBN diode and the VG reference M19 stand under
their bypass capacitors. M19's thick-oxide cascode M25 stands just east of
M19's tap strip, level with it, in the substrate that the strip and the p+
strip below tap. Its drain rises straight to the VG run on metal 4, its
sources meet M19's drain (VGX) on a short metal 2 strap, and its gate line
runs east on metal 2 to the VCAS riser. M19's two gate contacts, one above and
one below its fingers, both go to the VG run. The VBN copy is 30 fingers of
10 um for 150 uA.

The cascode gate switches sit in a strip east of the channel. Half B's pass
switch M21 and the replica divider's top switch M23 share one thick-oxide
n-well with an n+ ring at VDD, and the pull-downs M22 and M24 have a p+ ring of
their own below it. VCAS comes across on a metal 2 track that runs over M21
alone, so that no switching stripe couples into it. In the configuration's
extracted run VCAS moves by at most 0.12 mV when the replica turns on. R6,
three units of R4's device in one generator cell, lies right under R4 and the
same way round. R5's three units stand at the foot of the strip with their
lower ends level with R6's east ends, so one metal 1 run joins R6, R5 and the
VCAS_REP riser. The four control inputs leave on metal 2 at the east edge.

Trim comparator
---------------

The sense resistors are one generator cell of 11 x 11 equal res_high_po_5p73
units, the outer ring of units dummies tied to VSS under one metal 1 frame.
R_ref is the centre row, a serpentine of nine units, so its centroid is the
array's, and R_rep's 36 strings are vertical pairs of units in the two row
pairs above it and the two below, the lower pairs mirrored. Every active unit
end is contacted alike, by via 1 over the whole end to a metal 2 pad. The REP
ends drop by via 2 onto a metal 3 plate over the whole array, and the VDD ends
rise through holes in it to a metal 4 plate. The REP sense is a metal 2 line
that carries no current, from the metal 3 plate's east edge at mid-height, and
R_ref's VDD end is its own unit end on the metal 4 plate, so the metal left in
series with R_rep is only the plates' spreading (see Metal resistance). ICMP
leaves R_ref's last unit on two lines, one to the input gate and one to the
port. The input pair is four units of 10 um (dummy, REP, ICMP, ICMP, REP,
dummy) with their drains facing the row ends, and the two first-stage loads
sit side by side between two dummies. Every transistor has its own guard ring.

Body-bias ladder
----------------

The string is one generator row of 34 identical res_high_po_2p85 units, 3.33
um apart, inside one guard ring. The end units are dummies with both ends on
the ring, and the VSS port sits on the first active unit's lower end. Every
active end is contacted alike and joined to its neighbour by the same metal 1
strap, odd taps at the top and even ones at the bottom, and every gap between
units carries a metal 2 line over the full height, so that each unit sees the
same metal. The switch tree sits below in five rows, each switch centred
between the two that it follows, and each bit's inverter at the west end of
its row.

Body-bias buffer
----------------

The input pair sits in an n-well of its own tied to TAIL, in the order dummy,
INN, INP, INP, INN, dummy, with the INN gates taken from the top of the
fingers and the INP gates from the bottom. The NMOS mirror sits between two
dummies. M1, M2 and M8 share gate IBUF and one n-well row with the same
fingers, M1 between M2 and M8, and metal 1 straps along both ends of the
fingers join every gate contact. M8, 200 fingers of 8 um, is one row, because
the generator's stacked rows failed Magic's latch-up rule LU.3 in their inner
rows, and that sets the block's length. The Miller capacitor is one 24 um MIM
unit, and OUT runs from M8's drains down to M7's on a 2 um metal 3 riser.

Metal resistance
----------------

Capacitance-only extraction shows no metal resistance, so the paths that set
the trimmed current were counted in squares from the scripts' geometry, with
0.125 ohm a square for metal 1 and 2, 0.047 for metal 3 and 4 and 0.029 for
metal 5. Magic's resistance extraction crashed on pa_core (signal 11, also
through signoff with parasitics = "rc"), so no figure here is extracted.

Only a difference between the main's and the replica's paths moves the
trimmed current, because the trim absorbs whatever both share. The source and
drain paths of pa_core are solved as a resistor network of its row straps,
collectors, buses and via 3 cuts (3.41 ohm a cut) by scripts/source_paths.py,
which reads the geometry from layout/pa_core.tcl. Every unit carries 0.8 mA,
each source bus has its port at its left end, and each drain bus feeds its
cascode source lanes in proportion to their units. In the low step half B
carries nothing:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Path, mean over the units
     - A (mV)
     - B (mV)
     - Replica (mV)
     - A less replica (mV)
   * - Sources to their port, high step
     - 7.849
     - 7.831
     - 7.840
     - 0.009
   * - Sources to their port, low step
     - 7.849
     - 0
     - 7.840
     - 0.009
   * - CS drains to the cascode source lanes, high step
     - 8.25
     - 10.19
     - 9.72
     - -1.47
   * - CS drains to the cascode source lanes, low step
     - 8.25
     - 0
     - 9.72
     - -1.47

The three source paths share no metal, so half A's drop is the same in both
steps, and A, B and the replica lie within 0.02 mV of each other, under
0.02% of the current with a gm/ID of 7. The collectors' order on each side
was chosen for this by solving the network for every order of the six nets. With the collectors
mirrored about the array, as first drawn for two source nets, the replica's
straps reached their collectors 12 um sooner than the main's and the replica
read 1.15% high at tt in a trim run. The top cell joins VSS, VSS_B and
VSS_REP at one point, so any metal that it puts in series with them is
outside this network. A lumped copy of a whole 0.47 ohm path in the top cell
took the bare core's mu at ss from 1.013 to 0.989, because there it also sat
under the cascode gate and p-well bypasses, so at most the difference between
paths is carried there.

The drain paths are inside pa_core, where a top-cell resistor can't reach
them. In the low step the replica's drains sit 1.47 mV lower against their
cascode sources than half A's, and with the unit's gds/ID of 0.78 /V at
0.8 mA and 0.45 V (tt, one kit device in ngspice) that reads the replica
about 0.11% low. In the high step they sit 0.50 mV lower than the mean of
A's and B's, about 0.04% low. Both are under the 0.3% that a path may move the trim,
and are not carried.

The comparator's sense paths are Kelvin lines inside the block, so they can't
be carried in the top cell either. Counted from its script (via 1 at 4.5 ohm a
cut, via 2 and via 3 at 3.41 ohm a cut):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Path
     - Resistance (ohm)
   * - R_rep, VDD ends (85 via 1, 28 via 2 and 28 via 3 a string, 36 strings)
     - 0.30 a string
   * - R_rep, REP ends (85 via 1 and 56 via 2 a string)
     - 0.11 a string
   * - R_rep, stacks and joins of all 36 strings in parallel
     - 0.012
   * - Spreading of the REP and VDD plates to the Kelvin taps
     - -0.003
   * - Net metal in series with R_rep (31 ohm)
     - about 0.009, 0.03%
   * - R_ref's own metal (of 5013 ohm)
     - about 1.8, 0.036%
   * - REP feed, port to plate, and VDD feed, strap to plate
     - 0.05 and 0.035, outside the sense loop

The R_rep and R_ref shares nearly cancel, and the trip point moves by about
+0.006%. The feeds sit in series with the replica drain, as the route rw_rep
does, and move only its voltage.

In the other blocks no metal path moves a trimmed figure by more than 0.1%:
the mirror's reference and ICMP copy share one VSS track with 1.2 ohm between
neighbouring sources, which the ABBA order cancels to 59 uV (ICMP about 0.03%
low); the preamp's sources reach their ports through 0.063 ohm (VSS) and
0.091 ohm (VDD), 0.5% of its current; the ladder's string returns to VSS
through about 0.25 ohm (5 uV); the buffer's VDD track (118 squares of metal 2,
fed at both ends) puts M8's middle sources 1 mV low, about 1% of its class A
current, which does not move PW.
