cumbodytrim datasheet
=====================

cumbodytrim is a two-stage class AB PA driver hard macro in SKY130 for 2.3 to
2.7 GHz (LTE band 40, 5G n41, 802.11n and Bluetooth). A current-reuse
preamplifier drives a cascoded common-source output stage, which delivers at
least 7 dBm at its 1 dB compression point into 50 ohm through off-chip
L-matches. The output NMOS sit in a p-well inside a deep n-well. A 5-bit DAC
forward-biases that p-well between 0 and 0.4 V, and a successive-approximation
search on a 1:1 replica of the output stage sets the quiescent current to
16 mA at power-up or on a tester command.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Description
   * - RFIN
     - in
     - RF input, AC-coupled inside the macro, matched to 50 ohm off-chip
   * - RFOUT
     - out
     - Cascode drain, fed from VDD through the off-chip choke
   * - VDD, VSS
     - supply
     - One supply for the analog blocks and the trim logic
   * - IREF
     - in
     - 100 uA reference, sourced into an on-chip NMOS diode
   * - CLK
     - in
     - 50 MHz trim clock
   * - RST_N
     - in
     - Active-low reset, asserted asynchronously; its release starts the trim
   * - TRIM
     - in
     - A rising edge restarts the trim
   * - OVR_EN, OVR_CODE[4:0]
     - in
     - Tester override of the body-bias code
   * - GAIN_LO
     - in
     - High selects the low gain step for power back-off; held while the
       replica is on
   * - CODE[4:0], DONE
     - out
     - Trim result and completion flag

doc/tester.rst gives the trim and override sequences and their timing.

Modes
-----

The replica of the output stage runs only while the trim logic's REP_EN is
high: in reset, through every search and while OVR_EN is high. After DONE its
cascode gate is pulled to VSS, which removes its 16 mA from the supply. Half
A, half B and the replica have their own source buses, which meet the VG
reference and the ladder bottom at the VSS pin, so switching the replica off
leaves the main stage's bias where it was.

GAIN_LO high turns half B of the output stage off. Its cascode gates are
disconnected from VCAS and pulled to VSS, so half A alone carries 8 mA and the
gain falls by about 6 dB, while half B's CS gates still load the preamp as
before, which keeps the input match. The trim is a current-density trim on the
whole replica, so it holds in both steps. GAIN_LO passes a latch that holds it
while REP_EN is high, so a change never reaches the output stage during a
search.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Frequency (GHz)
     - 2.3
     - 2.5
     - 2.7
   * - IREF (uA)
     -
     - 100
     -
   * - CLK (MHz)
     -
     - 50
     - 50

The RF input must stay at or below -6 dBm available from the 50 ohm source,
about 7 dB past the input 1 dB point at ff (-13.1 dBm in the CI run at
596a47c). The output stage's straps
and cuts are sized to the kit's current density limits at that input at ff,
and at 0 dBm, the top of the compression sweep, the cuts under each CS unit
would carry 113% of their limit (doc/layout.rst). The sweeps reach 0 dBm only
for a few nanoseconds of simulation.

The macro is verified with these off-chip parts, each modelled with Q = 10 at
2.5 GHz. Inductors are L with a parallel loss resistor and capacitors are C
with a series one.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Value
   * - Input series inductor, 50 ohm port to RFIN
     - 1.8 nH
   * - Input shunt capacitor at RFIN
     - 0.4 pF
   * - Drain choke, VDD to RFOUT
     - 7.2 nH
   * - Output series capacitor, RFOUT to the 50 ohm port
     - 3.0 pF
   * - Output shunt inductor at the 50 ohm port
     - 5.5 nH

Results
-------

Every figure below comes from one whole CI run in a clean clone at commit
596a47c, which ended with exit status 0: ``signoff run
signoff/cumbodytrim.toml`` ended SIGNOFF PASS, and so did each block's own
configuration. In the whole driver every analog block is its extracted layout
(Magic's extraction with each transistor's or unit's fingers merged, signoff's
own for the ladder), and the kit's logic cells are their own extracted layouts.
The schematic mu row alone runs every block's schematic. The rows of a block
alone come from that block's configuration, on signoff's own extraction with a
device a finger and a bench of that block and kit devices only. Corners are tt
(1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and
C).

.. list-table::
   :header-rows: 1
   :widths: 34 13 9 9 9 14 12

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Unit
     - Source
   * - S21, 2.3 to 2.7 GHz, worst
     - >= 13
     - 22.27
     - 21.19
     - 23.81
     - dB
     - extracted
   * - OP1dB at 2.5 GHz
     - >= 7
     - 11.20
     - 7.93
     - 10.34
     - dBm
     - extracted
   * - S11, 2.3 to 2.7 GHz, worst
     - <= -8
     - -13.02
     - -10.71
     - -12.76
     - dB
     - extracted
   * - mu, 0.1 to 10 GHz, at the board ports
     - >= 1
     - 1.0001
     - 1.0001
     - 1.0001
     - 
     - extracted
   * - mu, 0.1 to 10 GHz, at the board ports, every block's schematic
     - >= 1
     - 1.0001
     - 1.0001
     - 1.0001
     - 
     - schematic
   * - mu, 0.1 to 10 GHz, bare core between 50 ohm ports
     - >= 1
     - 1.0137
     - 1.0117
     - 1.0125
     - 
     - extracted
   * - Iq error after trim
     - <= 6
     - 0.44
     - 0.45
     - 0.91
     - %
     - extracted
   * - Iq error after trim, worst of 30 mismatch samples
     - <= 6
     - 1.92
     - 2.11
     - 2.28
     - %
     - extracted
   * - Iq error at mid-code before trim, 30 samples
     - 
     - -17.5 to -0.7
     - -32.2 to -18.2
     - +0.4 to +23.8
     - %
     - extracted
   * - Clock cycles from reset release to DONE
     - <= 24
     - 21.92
     - 22.07
     - 21.87
     - 
     - extracted
   * - Clock cycles from a TRIM edge at the worst phase to DONE
     - <= 24
     - 23.41
     - 23.56
     - 23.36
     - 
     - extracted
   * - Replica ratio error, 3 sigma of 30 samples, whole driver
     - within 3
     - -1.61 to +1.67
     - 
     - 
     - %
     - extracted
   * - Replica ratio error, 3 sigma of 30 samples, pa_core alone
     - within 3
     - -1.71 to +2.05
     - 
     - 
     - %
     - extracted
   * - Comparator offset, 3 sigma of 30 samples, whole driver
     - within 2
     - -0.62 to +0.51
     - 
     - 
     - %
     - extracted
   * - Comparator offset, 3 sigma of 30 samples, comparator alone
     - within 2
     - -0.40 to +0.50
     - 
     - 
     - %
     - extracted
   * - Comparator decision delay at 3 mV of overdrive, comparator alone
     - <= 25
     - 14.5
     - 16.8
     - 12.2
     - ns
     - extracted
   * - Buffer phase margin, worst of codes 1, 16 and 31, whole driver
     - >= 45
     - 72.6
     - 71.9
     - 72.4
     - deg
     - extracted
   * - Buffer phase margin, buffer alone on kit devices of the p-well
     - >= 45
     - 70.8
     - 74.5
     - 70.9
     - deg
     - extracted
   * - Buffer half-scale settling to 1/8 LSB, buffer alone
     - <= 35
     - 16.4
     - 24.6
     - 11.6
     - ns
     - extracted
   * - Preamp gain into a load of kit devices equal to the drawn CS gate, 2.7 GHz
     - >= 6
     - 7.74
     - 7.15
     - 8.18
     - dB
     - extracted
   * - ICMP copy error, 3 sigma of 30 samples, mirror alone
     - within 1
     - -0.32 to +0.36
     - 
     - 
     - %
     - extracted
   * - Ladder full scale, ladder alone
     - <= 0.4
     - 0.337
     - 0.390
     - 0.283
     - V
     - extracted
   * - DC power without drive
     - <= 85
     - 78.16
     - 
     - 
     - mW
     - extracted
   * - Trim, then a 2.5 GHz tone, gain
     - >= 13
     - 23.26
     - 22.38
     - 24.52
     - dB
     - extracted
   * - ACPR, 20 MHz OFDM at 6 dB below OP1dB
     - <= -30
     - 
     - -38.52
     - 
     - dBc
     - model
   * - Model OP1dB less transistor OP1dB, magnitude
     - <= 1
     - 0.072
     - 
     - 
     - dB
     - model
   * - Model OP1dB from its own tables
     - >= 7
     - 11.27
     - 8.00
     - 
     - dBm
     - model
   * - PAE at OP1dB (stretch)
     - >= 10
     - 12.70
     - 
     - 
     - %
     - extracted
   * - P-well forward current, code 31, ff at 85 C
     - 
     - 
     - 
     - 2.85
     - uA
     - extracted

The mismatch Iq row is held by every sample. The untrimmed row and the p-well
current are printed and hold no limit. The untrimmed current is read from 350
to 395 ns, just before reset release, where the drain feed's current is still
rising from power-up (13.3 mA at 350 ns and 15.6 mA at 399 ns in a scratch
nominal run at tt), so that row reads several percent low. The bare core's
largest \|S22\| over 0.1 to 10 GHz is 0.979, 0.975 and 0.983 at tt, ss and ff.
The comparator's delay, the buffer's margin and settling, the preamp's gain,
the mirror's copy and the ladder's full scale are the blocks' own rows.

The trim ended at code 16 at tt, 18 at ss and 9 at ff, and each restart ended
on the same code. The compression bench put the peak cascode VDS at 2.87 V and
its VGD at 1.77 V at ff, and the p-well ripple at OP1dB at 19 to 22 mV over the
corners.

Compression and PAE
-------------------

.. image:: plots/compression.png

Output power, gain and PAE against available input power at 2.5 GHz after the
power-up trim, from the compression runs of the CI run at 596a47c with every
block extracted. The input 1 dB points are -11.05, -13.41 and -13.13 dBm at tt,
ss and ff.

S-parameters and stability
--------------------------

.. image:: plots/sparam.png

S21, S11 and mu at the board ports from 0.1 to 10 GHz at each corner, after the
trim, from the sparam runs of the same CI run (board parts with Q = 10 at
2.5 GHz, every block extracted). The band is shaded. The bench also runs the
board with Q of at least 10 up to 10 GHz and reports the lower mu, which is the
figure in the table.

Trim
----

.. image:: plots/iq_mismatch.png

The quiescent current error of the 30 mismatch samples at each corner, at
mid-code before the trim and after it, from the trim runs of the same CI run.
The trim bench prints the magnitude of the error after the trim, and the shaded
band is the 6% limit.

Linearity
---------

.. image:: plots/acpr.png

The 802.11a-style OFDM test signal (52 occupied subcarriers of a 20 MHz grid,
16-QAM, 100 symbols, 160 MS/s) before and after the real-number model with the
ss tables, at an average output of 1.97 dBm, 6 dB below the model's OP1dB. The
shaded bands are the 18 MHz channels at 0 and 20 MHz offset. The clean input
gives -105.4 dBc and the model output -38.52 dBc on the worst side (the lower).
The signal's peak-to-average ratio is 10.2 dB, and its highest peak uses 32% of
the table's amplitude range.

The model, rtl/pa_model.sv, computes y = g(\|x\|) exp(j Phi(\|x\|)) x from
tables of gain and phase against the input's peak amplitude, interpolated
linearly. The model bench takes the tables from a stepped 2.5 GHz tone on the
trimmed transistors at the same corner and in the same run, 14 steps from -26
to 0 dBm available, which reaches 11.0 dB past the input 1 dB point at tt and
13.4 dB at ss. A sample beyond the table stops the run.

Layout
------

.. image:: plots/layout.png

The six analog blocks, drawn by their own scripts in layout/ and shown side by
side from their GDS: pa_core 283.6 x 260.1 um, preamp 60.5 x 89.7 um,
bias_mirror 125.0 x 132.5 um, trim_comparator 111.5 x 167.0 um, bb_ladder
117.6 x 27.5 um and bb_buffer 306.8 x 35.2 um. doc/layout.rst gives the
matching, the current density and the metal resistances. The top cell is not
drawn yet, so the routes between blocks are estimates.

Trim logic
----------

The trim search and the override multiplexer (rtl/trim_logic.sv) go through
the kit's OpenROAD flow for sky130hd (flow/run.sh). In the same signoff run
the block was routed with no violation. Worst setup slack was
4.99 ns at the slow corner and 6.39 ns at the fast corner, and worst hold
slack 0.25 ns and 0.11 ns, with a 5% derate and recovery and removal counted
with setup and hold. The logic bench ran 154 searches against a model of the
analog loop with no failure, and the reset test in Icarus left no output
unknown.

Known limits
------------

signoff/pending lists every open item with its figure. In short:

- At two crossings outside the CI corners the replica's systematic error
  missed its 0.4% share of the replica budget, +0.51% and -0.75%, and the
  preamp's gain into the extracted CS gate missed its 6 dB budget, 4.93 and
  5.92 dB (doc/crossings.rst, every block extracted).
- The top cell is hand SPICE with estimated routes, and metal resistance inside
  the blocks is carried only where doc/layout.rst says.
