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
   * - CODE[4:0], DONE
     - out
     - Trim result and completion flag

doc/tester.rst gives the trim and override sequences and their timing.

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
about 8 dB past the input 1 dB point at ff (-13.9 dBm). The output stage's straps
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

Every figure below comes from one run of ``signoff run
signoff/cumbodytrim.toml`` at commit 98d0906, inside a whole CI run in a
clean clone, which ended SIGNOFF PASS. In that configuration pa_core, the
output stage and its replica, is its extracted layout (Magic's extraction with
the fingers of each unit merged), and every other block is its schematic with
estimated wire loads. signoff therefore notes every bench that holds another
block as a schematic figure, and the source column says so, although pa_core
inside it is extracted. The replica row of pa_core alone comes from
``signoff run signoff/pa_core.toml`` in the same CI run, on signoff's own
extraction with a device a finger. Corners are tt (1.8 V, 27 C), ss (1.62 V,
85 C, high R and C) and ff (1.98 V, -40 C, low R and C).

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
     - 22.30
     - 21.11
     - 24.46
     - dB
     - schematic
   * - OP1dB at 2.5 GHz
     - >= 7
     - 11.03
     - 7.76
     - 10.15
     - dBm
     - schematic
   * - S11, 2.3 to 2.7 GHz, worst
     - <= -8
     - -15.21
     - -11.29
     - -18.97
     - dB
     - schematic
   * - mu, 0.1 to 10 GHz, at the board ports
     - >= 1
     - 1.0001
     - 1.0001
     - 1.0001
     -
     - schematic
   * - mu, 0.1 to 10 GHz, at the board ports, pa_core's schematic
     - >= 1
     - 1.0001
     - 1.0001
     - 1.0001
     -
     - schematic
   * - mu, 0.1 to 10 GHz, bare core between 50 ohm ports
     - >= 1
     - 1.0151
     - 1.0130
     - 1.0136
     -
     - schematic
   * - Iq error after trim
     - <= 6
     - 0.91
     - 1.16
     - 0.35
     - %
     - schematic
   * - Iq error after trim, worst of 30 mismatch samples
     - <= 6
     - 2.23
     - 2.98
     - 3.19
     - %
     - schematic
   * - Iq error at mid-code before trim, 30 samples
     -
     - -16.9 to +7.0
     - -27.7 to -7.1
     - -2.8 to +29.7
     - %
     - schematic
   * - Clock cycles from reset release to DONE
     - <= 24
     - 21.92
     - 22.07
     - 21.87
     -
     - schematic
   * - Clock cycles from a TRIM edge at the worst phase to DONE
     - <= 24
     - 23.41
     - 23.55
     - 23.36
     -
     - schematic
   * - Replica ratio error, 3 sigma of 30 samples, whole driver
     - within 3
     - -1.47 to +1.81
     -
     -
     - %
     - schematic
   * - Replica ratio error, 3 sigma of 30 samples, pa_core alone
     - within 3
     - -1.71 to +2.05
     -
     -
     - %
     - extracted
   * - Comparator offset, 3 sigma of 30 samples
     - within 2
     - -0.67 to +0.76
     -
     -
     - %
     - schematic
   * - Buffer phase margin, worst of codes 1, 16 and 31
     - >= 45
     - 67.2
     - 69.0
     - 68.4
     - deg
     - schematic
   * - DC power without drive
     - <= 85
     - 71.87
     -
     -
     - mW
     - schematic
   * - Trim, then a 2.5 GHz tone, gain
     - >= 13
     - 23.23
     - 22.22
     - 25.10
     - dB
     - schematic
   * - ACPR, 20 MHz OFDM at 6 dB below OP1dB
     - <= -30
     -
     - -38.63
     -
     - dBc
     - model
   * - Model OP1dB less transistor OP1dB, magnitude
     - <= 1
     - 0.070
     -
     -
     - dB
     - model
   * - Model OP1dB from its own tables
     - >= 7
     - 11.10
     - 7.83
     -
     - dBm
     - model
   * - PAE at OP1dB (stretch)
     - >= 10
     - 13.07
     -
     -
     - %
     - schematic
   * - P-well forward current, code 31, ff at 85 C
     -
     -
     -
     - 4.45
     - uA
     - schematic

The mismatch Iq row is held by every sample. The untrimmed row and the p-well
current are printed and hold no limit. The bare core's largest |S22| over 0.1
to 10 GHz is 0.977, 0.973 and 0.982 at tt, ss and ff.

The trim ended at code 15 at tt, 17 at ss and 9 at ff, and each restart ended
on the same code. The compression bench put the peak cascode VDS at 2.90 V and
its VGD at 1.79 V at ff, and the p-well ripple at OP1dB at 19 to 23 mV over the
corners.

Compression and PAE
-------------------

.. image:: plots/compression.png

Output power, gain and PAE against available input power at 2.5 GHz after the
power-up trim, from the compression runs of the signoff run at 98d0906 with
pa_core extracted. The input 1 dB points are -11.16, -13.42 and -13.89 dBm at
tt, ss and ff. The damping resistors in the cascode gate bypasses, which keep
the bare core stable, cost about 0.75 dB of OP1dB at ss against the redrawn
stage without them (doc/failures.rst).

S-parameters and stability
--------------------------

.. image:: plots/sparam.png

S21, S11 and mu at the board ports from 0.1 to 10 GHz at each corner, after the
trim, from the sparam runs of the signoff run at 98d0906 (board parts with Q = 10 at
2.5 GHz, pa_core extracted). The band is shaded. The bench also runs the
board with Q of at least 10 up to 10 GHz and reports the lower mu, which is
the figure in the table.

Trim
----

.. image:: plots/iq_mismatch.png

The quiescent current error of the 30 mismatch samples at each corner, at
mid-code before the trim and after it, from the trim runs of the same signoff
run. The trim bench prints the magnitude of the error after the trim, and the
shaded band is the 6% limit.

Linearity
---------

.. image:: plots/acpr.png

The 802.11a-style OFDM test signal (52 occupied subcarriers of a 20 MHz grid,
16-QAM, 100 symbols, 160 MS/s) before and after the real-number model with the
ss tables, at an average output of 1.79 dBm, 6 dB below the model's OP1dB. The
shaded bands are the 18 MHz channels at 0 and 20 MHz offset. The clean input
gives -105.4 dBc and the model output -38.63 dBc on the worst side (the lower).
The signal's peak-to-average ratio is 10.2 dB, and its highest peak uses 32% of
the table's amplitude range.

The model, rtl/pa_model.sv, computes y = g(\|x\|) exp(j Phi(\|x\|)) x from
tables of gain and phase against the input's peak amplitude, interpolated
linearly. The model bench takes the tables from a stepped 2.5 GHz tone on the
trimmed transistors at the same corner and in the same run, 14 steps from -26
to 0 dBm available, which reaches 11.2 dB past the input 1 dB point at tt and
13.4 dB at ss. A sample beyond the table stops the run.

Output stage layout
-------------------

.. image:: plots/pa_core_layout.png

pa_core is 283.6 x 260.1 um. The 20 main and 20 replica CS units (50 um in ten
fingers each, every unit on its own diffusion) form one common-centroid array
in one deep n-well, with the main stage in two halves that alternate by row,
and the 68 thick-oxide cascode units form a second array beside it. The
picture is drawn from the GDS that layout/pa_core.tcl builds. doc/layout.rst
gives the matching, the current density and the metal resistances. The rest of
the macro is not drawn yet.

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
  missed its 0.4% share of the replica budget, +0.52% and -0.67%
  (doc/crossings.rst, on the output stage as drawn before the redraw). The
  crossings have not been run on the redrawn output stage.
- Only pa_core is drawn. Every other block is a schematic with estimated
  wire loads.
