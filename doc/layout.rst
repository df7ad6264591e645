Layout notes
============

pa_core is drawn by layout/pa_core.tcl from the kit's own device generators,
with straight straps and no router. The Makefile runs it in batch and writes
build/layout/pa_core.gds and Magic's extraction with the fingers of each unit
merged. The cell is 283.6 x 260.1 um.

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
row. The collectors come down to metal 4 buses below the array. GATE and VG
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

Metal resistance
----------------

Counted in squares from the script's geometry, with 0.047 ohm a square for
metal 3 and metal 4. Capacitance-only extraction shows none of it, so the
benches do not carry it yet.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Path
     - Squares
     - Resistance (ohm)
     - Quiescent current (mA)
   * - VSS row strap, array centre to one collector
     - 41
     - 1.94
     - 1.6 a row and side
   * - VSS_REP row strap, the same
     - 41
     - 1.94
     - 1.6 a row and side
   * - VSS collector, top row to its bus
     - 16.4
     - 0.77
     - 8
   * - VSS_REP collector, top row to its bus
     - 14.4
     - 0.68
     - 8
   * - VSS bus, right collector to the port
     - 10.1
     - 0.47
     - 8
   * - VSS_REP bus, right collector to the port
     - 8.9
     - 0.42
     - 8
   * - SOURCE_A collector, top row to its bus
     - 18.5
     - 0.87
     - 4
   * - REP_SOURCE collector, top row to its bus
     - 12.2
     - 0.57
     - 8
   * - SOURCE_A bus, a micron
     - 0.17
     - 0.0078
     - up to 8
   * - REP_SOURCE bus, a micron
     - 0.083
     - 0.0039
     - up to 16

On the source side the replica's path is drawn as the main's: the same strap,
collector and bus widths for the same current. The collectors differ by 2 um
of length and the buses by 12 um, because VSS_REP sits above VSS. From these
counts the replica's sources sit about 0.5 mV lower than the main's at the
ports, which at a gm/ID near 7 would read the replica about 0.3% high; that
is an estimate from the square counts, not a simulated figure. On the drain
side each replica path has twice the width of a half's for twice the current,
and the drain voltage moves the current only through the output conductance.
