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

The whole driver's figures below come from ``signoff run
signoff/cumbodytrim.toml`` at commit 86e5390, which ended SIGNOFF PASS (42 of
42 rows and 4 of 4 planted faults). The rows of bias_mirror alone come from its
own configuration's run at the same commit, those of pa_core and the preamp
alone from their configurations' runs at b376ede, whose benches give the VG
reference's stand-in a first guess, and those of the comparator, ladder and
buffer alone, which have not changed since, from the clean-clone CI run at
596a47c. Every one of these runs ended SIGNOFF PASS. In the whole driver every analog block is its extracted layout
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
     - 22.21
     - 21.11
     - 23.76
     - dB
     - extracted
   * - OP1dB at 2.5 GHz
     - >= 7
     - 11.31
     - 7.97
     - 10.44
     - dBm
     - extracted
   * - S11, 2.3 to 2.7 GHz, worst
     - <= -8
     - -12.98
     - -10.69
     - -12.75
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
     - 1.0155
     - 1.0134
     - 1.0138
     - 
     - extracted
   * - Iq error after trim
     - <= 6
     - 0.48
     - 0.09
     - 0.48
     - %
     - extracted
   * - Iq error after trim, worst of 30 mismatch samples
     - <= 6
     - 1.96
     - 2.40
     - 2.32
     - %
     - extracted
   * - Iq error after trim, worst of 30 mismatch samples, ff at 1.62 V, 0 and 27 C
     - <= 6
     - 
     - 
     - 2.02, 2.29
     - %
     - extracted
   * - Trim runs whose search ended at code 0 or 31
     - 0
     - 0 of 31
     - 0 of 31
     - 0 of 91
     - 
     - extracted
   * - Iq error at mid-code before trim, 30 samples
     - 
     - -10.3 to +7.1
     - -24.3 to -9.2
     - +5.5 to +28.0
     - %
     - extracted
   * - Clock cycles from reset release to DONE
     - <= 24
     - 21.92
     - 22.07
     - 21.88
     - 
     - extracted
   * - Clock cycles from a TRIM edge at the worst phase to DONE, replica off 1 us before
     - <= 24
     - 23.41
     - 23.56
     - 23.36
     - 
     - extracted
   * - Iq error after that restart
     - <= 6
     - 0.46
     - 0.05
     - 0.48
     - %
     - extracted
   * - Main current change as the replica turns off, at the trimmed code
     - within 0.5
     - -0.13
     - -0.27
     - -0.04
     - %
     - extracted
   * - Replica ratio error, 3 sigma of 30 samples, whole driver
     - within 3
     - -1.58 to +1.80
     - 
     - 
     - %
     - extracted
   * - Replica ratio error, 3 sigma of 30 samples, pa_core alone
     - within 3
     - -1.58 to +1.32
     - 
     - 
     - %
     - extracted
   * - Comparator offset, 3 sigma of 30 samples, whole driver
     - within 2
     - -0.72 to +0.54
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
     - 71.8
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
     - 7.72
     - 7.11
     - 8.17
     - dB
     - extracted
   * - ICMP copy error, 3 sigma of 30 samples, mirror alone
     - within 1
     - -0.38 to +0.44
     - 
     - 
     - %
     - extracted
   * - Replica cascode feed less VCAS with the replica on, mirror alone
     - within 10
     - 0.24
     - -1.80
     - 2.35
     - mV
     - extracted
   * - Replica cascode feed within 5 mV after the replica turns on, mirror alone
     - <= 60
     - 36.7
     - 43.3
     - 30.6
     - ns
     - extracted
   * - Largest move of VCAS as the replica turns on, mirror alone
     - <= 1
     - 0.085
     - 0.065
     - 0.111
     - mV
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
     - 49.68
     - 
     - 
     - mW
     - extracted
   * - Low step: S21 fall from the high step, in band, least to greatest
     - 4.5 to 7.5
     - 5.67 to 5.71
     - 5.67 to 5.70
     - 5.66 to 5.72
     - dB
     - extracted
   * - Low step: S11, 2.3 to 2.7 GHz, worst
     - <= -8
     - -13.54
     - -11.12
     - -12.80
     - dB
     - extracted
   * - Low step: mu at the board ports, 0.1 to 10 GHz
     - >= 1
     - 1.0001
     - 1.0001
     - 1.0001
     - 
     - extracted
   * - Low step: mu of the bare core, 0.1 to 10 GHz
     - >= 1
     - 1.0237
     - 1.0168
     - 1.0189
     - 
     - extracted
   * - Low step: half A's Iq error after trim, against 8 mA
     - <= 6
     - 0.49
     - 0.08
     - 0.49
     - %
     - extracted
   * - Low step: half A's Iq error, worst of 30 mismatch samples
     - <= 6
     - 2.67
     - 3.21
     - 3.07
     - %
     - extracted
   * - Low step: DC power without drive
     - <= 85
     - 35.18
     - 30.23
     - 47.64
     - mW
     - extracted
   * - Low step: DC power saved against the high step
     - >= 12
     - 14.49
     - 13.00
     - 15.93
     - mW
     - extracted
   * - Trim, then a 2.5 GHz tone, gain
     - >= 13
     - 23.18
     - 22.26
     - 24.47
     - dB
     - extracted
   * - ACPR, 20 MHz OFDM at 6 dB below OP1dB
     - <= -30
     - 
     - -38.39
     - 
     - dBc
     - model
   * - Model OP1dB less transistor OP1dB, magnitude
     - <= 1
     - 0.069
     - 
     - 
     - dB
     - model
   * - Model OP1dB from its own tables
     - >= 7
     - 11.38
     - 8.04
     - 
     - dBm
     - model
   * - PAE at OP1dB (stretch)
     - >= 10
     - 17.71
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
current are printed and hold no limit. Every current is read at the RFOUT pin.
The untrimmed current is read from 350 to 395 ns, just before reset release,
where the bias is still settling from power-up, so that row reads low, most
at ss. The other currents are read 100 ns after the change before them
(DONE, GAIN_LO or OVR_EN), because the replica's and half B's CS units kick
the CS gates as they leave or enter saturation, and the main current takes 60
to 150 ns to settle within 0.3%. The bare core's largest \|S22\| over 0.1 to
10 GHz is 0.977, 0.973 and 0.982 at tt, ss and ff.
The comparator's delay, the buffer's margin and settling, the preamp's gain,
the mirror's copy and the ladder's full scale are the blocks' own rows.

The trim ended at code 14 at tt, 15 at ss and 9 at ff, and each restart ended
on the same code. With fast transistors at 1.62 V the 30 samples ended on codes
15 to 24 at 0 C and 16 to 24 at 27 C. The compression bench put the peak cascode
VDS at 2.88 V and its VGD at 1.78 V at ff, and the p-well ripple at OP1dB at 17
to 23 mV over the corners. With the replica off after DONE the driver draws
49.7 mW at tt, where it drew 78.2 mW with the replica always on (CI run at
596a47c).

Compression and PAE
-------------------

.. image:: plots/compression.png

Output power, gain and PAE against available input power at 2.5 GHz after the
power-up trim, from the compression runs of the signoff run at 86e5390 with
every block extracted. The input 1 dB points are -10.85, -13.26 and -12.97 dBm
at tt, ss and ff.

S-parameters and stability
--------------------------

.. image:: plots/sparam.png

S21, S11 and mu at the board ports from 0.1 to 10 GHz at each corner, after the
trim, from the sparam runs of the same signoff run (board parts with Q = 10 at
2.5 GHz, every block extracted). The band is shaded. The bench also runs the
board with Q of at least 10 up to 10 GHz and reports the lower mu, which is the
figure in the table.

Trim
----

.. image:: plots/iq_mismatch.png

The quiescent current error of the 30 mismatch samples at each corner, at
mid-code before the trim and after it, from the trim runs of the same signoff
run.
The trim bench prints the magnitude of the error after the trim, and the shaded
band is the 6% limit.

The search sets 16 mA at the supply and temperature at which it runs. At a held
code the quiescent current follows the supply, and to a lesser degree the
temperature, so the trim is repeated with a TRIM edge after either has moved.

Linearity
---------

.. image:: plots/acpr.png

The 802.11a-style OFDM test signal (52 occupied subcarriers of a 20 MHz grid,
16-QAM, 100 symbols, 160 MS/s) before and after the real-number model with the
ss tables, at an average output of 2.05 dBm, 6 dB below the model's OP1dB. The
shaded bands are the 18 MHz channels at 0 and 20 MHz offset. The clean input
gives -105.4 dBc and the model output -38.39 dBc on the worst side (the lower).
The signal's peak-to-average ratio is 10.2 dB, and its highest peak uses 33% of
the table's amplitude range.

The model, rtl/pa_model.sv, computes y = g(\|x\|) exp(j Phi(\|x\|)) x from
tables of gain and phase against the input's peak amplitude, interpolated
linearly. The model bench takes the tables from a stepped 2.5 GHz tone on the
trimmed transistors at the same corner and in the same run, 14 steps from -26
to 0 dBm available, which reaches 10.7 dB past the input 1 dB point at tt and
13.2 dB at ss. A sample beyond the table stops the run.

Two tones against the model
---------------------------

``make twotone`` runs two tones 10 MHz apart (2.49 and 2.50 GHz) through the
trimmed transistors at ss, each at half the model's average OFDM input
(-22.8 dBm available), and the same two tones through the model fitted in the
same run. In the record at 8cf2de2 (build/records/twotone, recorded, not
signed off) the transistors gave IM3 of -36.02 dBc on the lower side and
-37.08 dBc on the upper, where the model gives -37.83 dBc on both. The bias
follows the envelope, which a memoryless model can't show, so the model is
1.8 dB optimistic on the lower side and 0.8 dB on the upper. Applied to the
ACPR as a hand estimate, the lower side would sit near -36.6 dBc rather than
the model's -38.39 dBc, still 6.6 dB inside the -30 dBc limit. The ACPR row stays on the
memoryless model that the specification describes, and no model with envelope
memory has been built.

Low gain step
-------------

The low step's S-parameters, currents and DC power are rows of every CI run
(the table above). Its compression, PAE, ACPR and gain settling are recorded
by ``make lowstep`` (build/records/lowstep) and are not signed off. From the
record at 8cf2de2, every block extracted:

.. list-table::
   :header-rows: 1
   :widths: 46 13 13 13 15

   * - Figure, low step
     - tt
     - ss
     - ff
     - Unit
   * - OP1dB at 2.5 GHz
     - 8.81
     - 3.60
     - 10.01
     - dBm
   * - Input 1 dB point
     - -7.61
     - -11.91
     - -7.68
     - dBm
   * - PAE at OP1dB
     - 12.5
     - 5.7
     - 13.0
     - %
   * - Small-signal gain of the tone sweep
     - 17.42
     - 16.50
     - 18.70
     - dB
   * - ACPR, model from the low step's own tables
     - -37.16
     - -37.73
     - -38.49
     - dBc

The low step meets no OP1dB limit and is meant for back-off. At ss it
compresses at 3.6 dBm, since half A alone runs out of current at the lower
supply. In the gain_step bench a -30 dBm tone runs through the trimmed driver
and GAIN_LO rises at 950 ns and falls at 1100 ns. At tt the gain fell from
23.16 to 17.49 dB and came back to 23.20 dB. It settled within 0.5 dB of its
final value 30.5 ns after the rise and 28.5 ns after the fall, and within
0.1 dB after 66.5 ns and 92.5 ns. At ff the step was 24.43 to 18.77 dB, with
28.5 and 26.5 ns to 0.5 dB and 56.5 and 78.5 ns to 0.1 dB. The ss run
reached signoff's 30-minute limit for one run and gave no figure, and the
record now allows 90 minutes. The fall is the slower edge, because half
B's cascode gates and their bypass pull VCAS down by about 0.25 V as they
reconnect (bias_mirror's switch bench at tt).

Clock spurs
-----------

The trim clock keeps running after DONE in every bench. In the gain_step
record, with the -30 dBm tone and CLK at 50 MHz, the output held -69.5 dBm at
2.45 GHz and -69.1 dBm at 2.55 GHz at tt, and -75.6 and -75.0 dBm at ff, the
clock's harmonics on either side of the carrier (its 50th harmonic lies under
the carrier). CLK may
be stopped once DONE is high. The gain step's latch needs no clock, and CLK
must run again before a TRIM edge or the release of OVR_EN (doc/tester.rst).

Layout
------

.. image:: plots/layout.png

The six analog blocks, drawn by their own scripts in layout/ and shown side by
side from their GDS: pa_core 287.1 x 261.2 um, preamp 60.5 x 89.7 um,
bias_mirror 155.6 x 137.1 um, trim_comparator 111.5 x 167.0 um, bb_ladder
117.6 x 27.5 um and bb_buffer 306.8 x 35.2 um. doc/layout.rst gives the
matching, the current density and the metal resistances. The top cell is not
drawn yet, so the routes between blocks are estimates.

Trim logic
----------

The trim search with REP_EN and the override multiplexer (rtl/trim_logic.sv)
go through the kit's OpenROAD flow for sky130hd (flow/run.sh). In the same
signoff run the block was routed with no violation. Worst setup slack was
5.03 ns at the slow corner and 6.40 ns at the fast corner, and worst hold
slack 0.27 ns and 0.11 ns, with a 5% derate and recovery and removal counted
with setup and hold. The logic bench ran 194 searches against a model of the
analog loop and of the GAIN_LO latch with no failure, checked that REP_EN
covered every decision, and the reset test in Icarus left no output unknown.

Known limits
------------

signoff/pending lists every open item with its figure. In short:

- At crossings outside the CI corners the replica's systematic error missed
  its 0.4% share of the replica budget at one (-0.45% with fast transistors
  and high R), and the preamp's gain into the extracted CS gate missed its
  6 dB budget at two, 4.85 and 5.84 dB (doc/crossings.rst, every block
  extracted).
- The top cell is hand SPICE with estimated routes, and metal resistance inside
  the blocks is carried only where doc/layout.rst says.
- The crossings ran each block's shortest bench only; the trim, compression
  and S-parameter benches were not run there (doc/crossings.rst).
- The model has no envelope memory, and a two-tone shows it 1.8 dB optimistic
  on the lower IM3 side at ss (above).
- Self-heating is not modelled, so a TRIM restart on a replica that has just
  been turned on may land a little away from a trim on a warm one
  (doc/tester.rst gives an estimate).
