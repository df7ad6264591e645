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
     - 283.6 x 260.1
     - CS array common-centroid for halves A, B and the replica; cascode
       columns mirrored about the centre
   * - preamp
     - 60.5 x 89.7
     - none needed; guard rings on both transistors
   * - bias_mirror
     - 156.8 x 137.1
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
source on metal 3 to five metal 4 straps that run along its row: VSS,
VSS_REP, SOURCE_A, SOURCE_B and REP_SOURCE. Every strap runs out to a metal 3
collector on both sides of the array, so a strap carries at most half its
row. The collectors come down to metal 4 buses below the array. They mirror
about the array's centre, except that VSS and VSS_REP swap places on the
right, so that the main's sources and the replica's run equally far to their
collectors (see Metal resistance). GATE and VG
run down every column on metal 3.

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
27 um). The main and replica sources are separate ports (VSS and VSS_REP).
The top cell ties the three gate ports to VCAS and VSS_REP to VSS, as before
the split.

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
     - 4 cuts
     - 0.51
     -
     - 1.16
   * - CS drain track (two fingers' share)
     - metal 2
     - 1.5
     - 1.02
     - 1.22
     - 4.2, 9.2
   * - CS drain lift
     - via2
     - 9 cuts
     - 2.56
     -
     - 4.32
   * - CS drain and source to their straps
     - via3
     - 6 cuts
     - 2.56
     -
     - 2.88
   * - VSS row strap, one side
     - metal 4
     - 1.2
     - 5.12
     - 6.09
     - 8.2, 17.9
   * - SOURCE_A or SOURCE_B row strap, one side
     - metal 4
     - 1.2
     - 2.56
     - 3.05
     - 8.2, 17.9
   * - VSS collector, one side
     - metal 3
     - 5.4
     - 25.6
     - 30.5
     - 36.7, 80.5
   * - SOURCE_A or SOURCE_B collector, one side
     - metal 3
     - 2.7
     - 12.8
     - 15.2
     - 18.4, 40.2
   * - SOURCE_A or SOURCE_B bus
     - metal 4
     - 6
     - 25.6
     - 30.5
     - 40.8, 89.4
   * - VSS bus
     - metal 4
     - 10.5
     - 51.3
     - 60.9
     - 71.4, 156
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
   * - REP_SOURCE row strap, one side
     - metal 4
     - 0.9
     - 1.6
     - 1.6
     - 6.1, 13.4
   * - REP_SOURCE bus
     - metal 4
     - 12
     - 16
     - 16
     - 81.6, 179

The cut counts were read from the built GDS with KLayout. The via3 cuts of a
main unit set the limit: at the compression sweep's top (0 dBm available,
65.2 mA average at ff) they would carry 113% of it, which is why the
datasheet's maximum is lower than the sweep's top. The sweeps reach 0 dBm
only for a few nanoseconds of simulation.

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
east side joins the rows. The VG and VBN diodes stand under their bypass
capacitors. The VBN copy is 30 fingers of 10 um for 150 uA.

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
trimmed current, because the trim absorbs whatever both share. The source
paths of pa_core were solved as a resistor network of its row straps,
collectors and buses, with 0.8 mA into every unit and the port at each bus's
left end:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Path, mean over the units
     - Main (mV)
     - Replica (mV)
     - Difference (mV)
   * - Sources to their port, collectors mirrored
     - 8.35
     - 7.49
     - 0.86
   * - Sources to their port, VSS and VSS_REP swapped on the right (as built)
     - 7.94
     - 7.85
     - 0.09
   * - CS drains to the cascode sources (SOURCE_A, SOURCE_B, REP_SOURCE)
     - 8.60 and 9.35
     - 11.2
     - about 2.2

With the collectors mirrored, the replica's row straps reached their
collectors 12 um sooner than the main's, which made the replica read 1.15%
high at tt in a trim run, so the main ended that much low. The swap on the
right side holds the source paths within 0.09 mV at 16 mA. The top cell
carries that remainder as a resistor of 0.0057 ohm from pa_core's VSS port to
VSS (rm_vss). A lumped copy of the whole 0.47 ohm path was tried first and
took the bare core's mu at ss from 1.013 to 0.989, because in the top cell it
also sat under the cascode gate and p-well bypasses, which the layout does not
do, so only the difference is carried.

The drain paths are inside pa_core, where a top-cell resistor can't reach
them. The replica's drains sit about 2.2 mV lower against their cascode
sources than the main's, and with the unit's gds/ID of 0.78 /V at 0.8 mA and
0.45 V (tt, one kit device in ngspice) that reads the replica about 0.17% low.
It is under the 0.3% that a path may move the trim, and is not carried.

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
