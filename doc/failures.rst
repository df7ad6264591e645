Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that gave them. Entries up to the output stage's layout are on schematics with estimated wire loads, and later ones say which blocks were extracted.

Touchstone export wrote no file
-------------------------------

``wrs2p`` after ``sp`` stopped with "No Rbase vector given" and wrote nothing, so the sparam post script had no input. The ``.sp`` analysis of this ngspice does not create the reference-resistance vector that ``wrs2p`` reads. The bench now sets ``let Rbase = 50`` before each ``wrs2p``, matching the 50 ohm ports.

Input match centred at 2 GHz
----------------------------

The first input L-match (2.0 nH series, 1.2 pF shunt) gave S11 of -8.5 dB at 2.7 GHz in a scratch S-parameter run at tt with the p-well held at 0.2 V. The preamp's input capacitance is smaller than that match assumed, so its centre sat near 2 GHz. A sweep of the two board parts in the same run chose 1.8 nH and 0.4 pF (S11 below -14 dB across the band).

Early compression of the output stage
-------------------------------------

The first output stage (CS of 500 um, cascode gate at 0.83 VDD) gave OP1dB of 4.9 dBm at tt in a scratch compression run with the p-well held at 0.2 V. The drain swing at the 1 dB point was only 0.57 V. Two causes were found from the per-step amplitudes. The CS device ran at about 0.4 V of overdrive, where its gm falls with gate swing, and its drain (the cascode source) sat at 0.41 V, so it entered triode on the positive peaks. The fix doubles the CS width to 1000 um (replica 250 um, and the VG reference diode with it), raises the cascode gate to 0.91 VDD (cascode source 0.53 V at tt) and retunes the output match to 3.0 pF and 5.5 nH. The same scratch run then gave 8.2 dBm at tt and 4.1 dBm at ss without trim, so the slow corner is still open.

Logic simulator fell behind after a rejected step
-------------------------------------------------

The first trim run on the whole driver at tt printed "time reversal in Icarus Shim VPI" three times, at the code changes near 510, 590 and 850 ns. With an output delay of 10 ps, d_cosim cuts the analog step to a third of that delay after each logic output, and a step rejected at a code change left ngspice a few picoseconds behind the time that Icarus had already reached. The d_cosim model now has an output delay of 1 ns, so each logic output is scheduled inside the step that produced it. The same run then finished with no such message, and the search ended at code 19 with 16.07 mA.

Measure results missing in the control block
--------------------------------------------

In the same run every ``.meas`` result was printed, but the control block could not read any of them ("vector vdd_level is not available"), so no figure was computed. Results of ``.meas`` cards are not kept as vectors when the transient is started from a ``.control`` block in this set-up. The benches now run ``meas`` as control commands after ``tran``, which keeps each result as a vector, and thresholds use the measured supply through ``$&half``.

Time step too small under a fine maximum step
---------------------------------------------

The first trimtone and compression runs on transistors stopped at 50 ns with "Timestep too small" on the override source branch, while the supply was still ramping. Both ran the whole transient with a 10 ps maximum step, where the trim bench with a 2 ns maximum step had passed. The cause inside the solver was not isolated. Both benches now run with a 2 ns maximum step, and a PWL source with a corner every 8 ps from 900 ns puts breakpoints through the tone windows only.

Logic simulator could not start a second time
---------------------------------------------

The sparam bench trims in a transient and then runs an operating point and ``.sp`` with the trimmed code on the override pins. Every analysis after the transient set up d_cosim again, and the Icarus library, which can only run once in a process, came back with no ports ("mismatched XSPICE/co-simulator input counts: 5/0"). The run was voided although the code (19) and both Touchstone files came out. Changing the sources with ``alter`` in place of ``alterparam`` and ``reset`` did not help, since ``op`` and ``sp`` still set d_cosim up again. The search now runs as a Verilator model built by ngspice's vlnggen from a wrapper with one input and one output vector (rtl/trim_sar_cosim.sv), and each analysis gets a fresh model. The same sparam run at tt then gave code 19, 16.05 mA at the operating point and mu of 1.0001.

Ladder full scale at the slow corner
------------------------------------

A first ladder unit of 550 ohm gave 0.370 V at code 31 at ss in a DC transfer of all 32 codes, not the expected 0.395 V. The bias mirror's PMOS copies deliver 18.8 uA into ILAD at ss (20.0 uA at tt), so the resistor spread is partly cancelled. The unit is now 2.38 um long (about 590 ohm at tt): code 31 gives 0.360 V at tt, 0.395 V at ss and 0.308 V at ff.

Body-bias buffer first cuts
---------------------------

Four faults were found in scratch runs of the buffer_loop bench at tt and ss and fixed in turn. A regular-Vt PMOS bias diode sat 1.37 V below VDD and left the mirror's sink at IBUF with 0.43 V, so the diode is low-Vt. With a low-Vt input pair the first-stage output could only reach about 0.63 V and the output sink could not pull PW down to code 1 (11 mV error), so the pair is regular-Vt and the sink wider. The first Miller capacitor was a fifth of the intended value because its area was miscalculated, which cost phase margin. With about 160 uA in the output source a rising 8 to 24 code step took 50 ns to settle, so the source carries about 300 uA (240 uA gave 35.6 ns at ss).

Comparator tail headroom
------------------------

The first comparator tails (8/2 um) left only 0.15 V between the input common mode and the tail's saturation at ss. The tails are now 20/1 um, which leaves 0.24 V.

Trim range off centre at the fast corner
----------------------------------------

The first whole signoff run put the untrimmed current at -8.5% at tt, -22.6% at ss and +37.2% at ff, so the nominal ff search ended at code 1 and 10 of its 30 mismatch samples at code 0. A device deck with the CS held at 0.53 V and the p-well at 0.186 V traced this to the VG reference diode. It was a single 7.1 um finger, which the kit models with another width bin than the 5 um fingers of the CS devices, and the two drifted apart with process and temperature (15.3, 14.7 and 20.5 mA at tt, ss and ff). With two 5 um fingers the same deck gave 13.3, 14.0 and 12.8 mA. The diode is now 10 um in two fingers, fed 125 uA in place of 100 uA for 16 mA at mid-code. The nominal trim runs then ended at codes 17, 18 and 14 at tt, ss and ff, from untrimmed errors of -4.2%, -11.1% and +4.9%.

Start-up stalls in some mismatch samples
----------------------------------------

Six runs of the first whole signoff run (four trim samples, sparam and compression at ff) stopped within the first 2 ns of the supply ramp with "Timestep too small" at the buffer bias node IBUF. A 30 ns start-up deck at tt and ff with 30 samples each failed in 4 of 60 runs. In every case the first operating point, taken with no supply, had left the p-well at 0 to 0.34 V, because it has no path to a rail while nothing is powered. Delaying the reference current or adding 1 Tohm from every node to ground did not help. The benches now start the transient with the p-well discharged (``.ic v(x1.pw)=0``), and the same deck then passed 150 runs at tt, ss and ff.

OP1dB short at the slow corner
------------------------------

The second whole signoff run gave OP1dB of 8.40 dBm at tt, 4.11 dBm at ss and 8.90 dBm at ff. A copy of the compression bench that also wrote the preamp output, the CS gate and both ends of the cascode showed the cause at ss. The cascode gate sat at 0.91 VDD (1.47 V), the thick-oxide cascode needs 1.1 V of VGS at any corner, so the CS drain sat at 0.36 V, and it also swung by 45% of the drain swing. The CS left saturation on the negative peaks from about -18 dBm of input. Three attempts were run at ss and tt with the same bench copy, each on top of the one before:

1. Cascode gate at 0.97 VDD: 5.75 dBm at ss, 9.55 dBm at tt.
2. Cascode gate at 0.99 VDD and the cascode 3000 um wide in place of 2000 um (replica cascode 750 um): 6.94 dBm at ss, 10.52 dBm at tt.
3. As 2, with the cascode gate bypass raised from 1.8 pF to 12.8 pF (80 x 80 um MIM). The 1.8 pF was smaller than the cascode's own gate capacitance, so the gate followed the source at 2.5 GHz. This gave 9.24 dBm at ss and 11.84 dBm at tt, with S21 of 23.1 dB, S11 of -11.3 dB and mu of 1.0001 at ss in the sparam bench.

The design keeps attempt 3. Since the higher cascode gate also raised the untrimmed current (nominal codes 13, 15 and 7 at tt, ss and ff), the VG feed was cut from 125 uA to 115 uA, and the nominal trims then ended at codes 16, 18 and 10. The compression bench then gave 11.86, 9.26 and 10.91 dBm at tt, ss and ff, with peak cascode VDS of 2.88 V and VGD of 1.86 V at ff, inside the 5 V device's rating.

Replica ratio off by the drain voltage
--------------------------------------

The first output stage (1:4 replica, replica cascode at its share) missed the replica_ratio row in the signoff run at 88178b5, with a 3-sigma range of -3.66% to +2.01% at tt on the schematic. The replica read 1.0% low at tt, 0.7% at ss and 1.4% at ff, and the mismatch sigma was 0.94%. A scratch copy of the replica bench with the sense drop set to zero gave no error at any corner, so the whole systematic part comes from the replica drain sitting 0.5 V below the main drain. The thick-oxide cascode passes enough of that drop to its source to move the short-channel CS current. Three attempts were run in nominal scratch copies of the replica bench at tt, ss and ff, each on the schematic:

1. The output stage rebuilt from equal units (CS units of 50 um in ten 5 um fingers, 20 main and 10 replica, cascode units of 100 um) with a 1:2 replica and the replica cascode at its share (15 units): -1.03%, -0.78% and -1.40%. The ratio alone does not touch the drain-voltage error.
2. The replica cascode at 20 units: +0.34%, +0.38% and +0.25%. Its lower current density lowers its VGS and lifts the replica CS drain by more than the drain drop takes away.
3. The replica cascode at 19 units: +0.11%, +0.19% and -0.03%, so the systematic part stays under 0.2% over the corners.

The design keeps attempt 3, with the comparator's R_rep halved (18 strings of two units) for the 8 mA replica. The replica row at tt with 30 samples (``signoff sim signoff/cumbodytrim.toml replica --corner tt`` at c3b5906) then gave a sigma of 0.82% and a 3-sigma range of -2.27% to +2.64%, met on the schematic. The same row on pa_core alone (benches/replica_core.sp, gate bias from a kit diode) gave a sigma of 0.95% and -2.88% to +2.81%, because another set of draws falls on the units. That is a thin margin, and the extracted row is the one that counts.

Ladder full scale over 0.4 V at a crossing
------------------------------------------

The first crossings run (``make crossings`` at 7520416, schematic) put PW at 0.405 V at code 31 with fast transistors, 1.98 V, -40 C and high resistors. At ss the PMOS copy into ILAD reads about 6% low and partly cancels the high resistors, but at ff it is exact, so the high string alone sets full scale. The ladder unit is now 2.30 um long in place of 2.38 um. The pwell bench in the crossings configuration then gave 0.396 V at that crossing and 0.385 V at ss.

Replica ratio at its limit on the drawn 1:2 array
-------------------------------------------------

The first drawn array (1:2, 30 CS units, 49 cascode units) missed the replica row on signoff's extraction with a 3-sigma limit of +3.08% (``signoff run signoff/pa_core.toml`` on the uncommitted first layout on top of 7520416), with a mean of +0.34% and a sigma of 0.92%. The layout adds no offset (0.119% nominal against 0.115% on the schematic), so the random part sets the margin, and an earlier revision of the same array passed only because its fingers drew other samples. A fourth attempt makes the replica 1:1, with 20 replica units and 38 replica cascode units (the same 27% over the share as before). The nominal error stays at +0.12%, +0.19% and 0.00% at tt, ss and ff, and 30 samples at tt gave these 3-sigma ranges:

- schematic, pa_core alone (benches/replica_core.sp): sigma 0.72%, -2.26% to +2.06%;
- signoff's extraction of the redrawn array, a device a finger: sigma 0.58%, -1.66% to +1.81%;
- the merged extraction, one device of ten fingers a unit: sigma 0.65%, -1.75% to +2.14%.

The replica now carries 16 mA, the comparator's R_rep is 36 strings of two units, and DC power at tt is 69.1 mW on the schematic.

Output stage layout first cut
-----------------------------

The first runs of ``signoff run signoff/pa_core.toml --only drc,lvs,pex`` on layout/pa_core.tcl met these faults, each fixed in the script:

- Magic's via.5a flagged metal 1 around via 1: a 0.26 um via sat on the generator's 0.23 um source and drain stripes. Every strapped stripe is now 0.26 um wide over its whole length.
- LVS found five MIM capacitors where the schematic has three. The generator joins the bottom plates of C2 only within a column, and one column was strapped. A metal 3 bar now joins every bottom plate.
- Metal 1 spacing (met1.2 and met1.3b in Magic, m1.3ab in KLayout) failed once the dummy rows became separate unit cells, since their wide plates sat 0.2 um from the end dummies. Each dummy row now has one continuous plate.
- A row of units with only the outer p-well ring left the centre of the CS array about 26 um from a tap, against Magic's LU.2.1 reach of about 15 um (21 errors). Two tap rows, symmetric about the centre row, clear it.

Magic's merged extraction, which keeps one device a unit, needed four more changes. The fingers were first joined only in the parent cell, so nothing merged, and each unit cell now holds its own straps. The units' bodies floated because a child's substrate does not reach a p-well inside a deep n-well in a hierarchical extraction, so each CS unit cell carries its own deep n-well and p-well. ext2spice left the top cell's substrate as a stray node, which the script renames to VSS. signoff refused the MIM array cells as subcircuits named like kit devices, so the MIM and resistor cells are flattened into the top cell.

Extraction of the whole driver too slow for CI
----------------------------------------------

signoff's own extraction of the first array writes a device a finger (959 devices with 38 coupling capacitors). One trim run at tt with it took 431 s of CPU (``signoff sim signoff/cumbodytrim.toml trim --corner tt --samples 0`` at 7520416 with the first layout, timed with ``/usr/bin/time``), against about 70 s on the schematic, and one trimtone run took 479 s against 76 s. The 93 trim runs alone would then take about 11 CPU hours. The whole-driver configuration therefore takes the project's own Magic extraction through the ``extracted`` key, with the fingers of each unit merged into one device. Magic writes such a unit as one 5 um finger with M = 10, which gives the whole unit one finger's mismatch draw and overstated the replica sigma 2.3 times (2.16%). The layout script rewrites each merged unit as one device of ten fingers, as the schematic holds it. The drawn block's own configuration keeps signoff's extraction, a device a finger, for its replica row.

P-well current taken through the DAC
------------------------------------

With the drawn p-well junction in the pwell bench (2536 um2 in place of 1500 um2), the DAC's output current at ff, 85 C and code 31 came out at -11.5, +64.7 and +70 uA from operating points that differed only in that junction's size, and at +94 uA from a transient, while PW sat at 0.312 V in every run. The kit's pw2dn model warns that its IKR is too small at this area, and the operating point went through gmin stepping. The junction itself carried 39 pA in a run of its own. The bench now reads the forward current through ammeters into pa_core's p-well and into the NPN estimate's base, which gave 3.72 uA extracted with any junction size from 1 to 2536 um2 (``signoff sim signoff/cumbodytrim.toml pwell --corner ff --at temp=85``, uncommitted tree on top of 7605d9f). The earlier figure of 37.95 uA came from the DAC's current in the same way, so it is not comparable.

Buffer settling on the drawn p-well
-----------------------------------

With pa_core extracted, the buffer_loop bench at ss took 45.5 ns to settle a rising half-scale step to 1/8 LSB, against a 35 ns budget, while the schematic took 24.3 ns (``signoff sim signoff/cumbodytrim.toml buffer_loop`` at e7608c7). An AC drive of PW in the same deck gave 17.1 pF on the extracted block against 13.3 pF on the schematic, and the 1:1 replica had already added 20 units to the schematic's share. The falling step took only 15.7 ns, so the class A source was the limit. The source is now 25 diode units (500 uA) in place of 15 (300 uA). A scratch copy then settled in 25.1 ns at ss, 20.1 ns at tt and 14.3 ns at ff, with phase margins of 70.1, 68.7 and 69.8 degrees.

Compression probes lost on the extracted block
----------------------------------------------

The first whole run with pa_core extracted (``signoff run signoff/cumbodytrim.toml`` at e7608c7) gave no OP1dB, because the compression bench stopped at "no such vector cs_vds". The bench reads the CS drain, the CS gate and the cascode gate by their schematic names, and Magic's merged extraction named those nets after their geometry. The layout script now labels GATE, SOURCE, REP_SOURCE and CAS_GATE on their metal 4 buses. A compression run on the labelled extraction then gave 7.76, 10.91 and 9.47 dBm at ss, tt and ff.

Mixed-signal runs held to a truncation-error tolerance of 1
-----------------------------------------------------------

Every bench that holds the co-simulated search printed "Reducing trtol to 1 for xspice 'A' devices", and one trim run at tt took 109 s with 25379 accepted and 14534 rejected time points (a scratch copy of the trim deck at 106c0bf with ``rusage``). ngspice lowers the truncation-error tolerance from its default of 7 to 1 whenever an XSPICE device is present, and the analog part of the driver then rejects more than a third of its steps. The configuration now sets ``xtrtol=7``, which gives the mixed-signal runs ngspice's own analog default back. The same run took 43 s with the trimmed current 0.003% away. At ss, in signoff sim runs at 106c0bf, the trimmed error moved from 1.152% to 1.161%, the trim-then-tone gain stayed at 21.12 dB, and OP1dB moved from 7.758 to 7.748 dBm.

Amplitude steps inside the compression windows
----------------------------------------------

Each power step of the compression deck ramped to the next amplitude in the last 0.3 ns of its 8 ns, and the measurement window, the last 4 ns of each step, held that ramp. The source amplitude read 0.93% high and the small-signal gain 0.065 dB low, and OP1dB moved by 0.025 dB when the windows stopped early (the ff compression run of the signoff run at 171feaf, read again by measure/model.py). Each step now ramps in its first 0.3 ns, inside the settle time, so no window holds a ramp.

Preamp gain short at the fast, hot, low-supply crossing
-------------------------------------------------------

The preamp's gain into the CS gate at 2.7 GHz was 5.37 dB with fast transistors at 1.62 V and 85 C and 5.90 dB with slow transistors and low R and C, against a 6 dB budget (``make crossings`` at 7543b04). A larger coupling unit (+0.4 dB) and a longer feedback resistor (+0.1 dB) were tried first and not kept. The cause is the preamp's own transconductance: at 1.62 V and 85 C its NMOS, mirrored from VBN at 5.5 mA nominal, falls to 5.6 mA at ff and 5.0 mA at ss. Scratch copies of f94d595 with the NMOS at 240, 260 and 280 um gave 6.11, 6.39 and 6.63 dB at ff_hot_low and 6.86, 7.25 and 7.60 dB at ss_rc_low. The NMOS is now 260 um (7 mA at tt), the smallest of the three with a useful margin. In signoff sim runs of the same copy the change raised S21 by 0.1 to 0.8 dB, improved S11 at ss from -10.09 to -12.01 dB, and left OP1dB at ss at 7.76 dBm and the bare core's mu unchanged.

Output stage shorted in its first extraction
--------------------------------------------

The first build of the redrawn pa_core failed LVS with VG, PW, VSS and VSS_REP on one net, and every CS unit's drain, gate and source on it too. Units alone, and the array with its taps, extracted cleanly when parts of the script were left out in turn, and Magic's ``select short`` between the labels then showed one via 3 rectangle over most of the CS array. The via from C1's riser to the GATE bus still passed its coordinates in the order of the old drop helper (x0 x1 y0 y1) to the new via helper, which takes x0 y0 x1 y1. The call was corrected, and LVS then matched.

Bypass top plates not reached
-----------------------------

With the cascode gate bypasses split in three, LVS counted 7 MIM groups in the layout against 5 in the schematic, and the top plates of C2 and one column of C3 were on nets of their own. The kit's MIM array starts each top plate's metal 4 about 1 um inside the cell edge and reaches the edge only through a stub in the middle of each column, and pads moved off the stubs to clear the gate lanes touched nothing. A via region 0.3 um tall also came out with no via 3 cut at all. The pads now sit on the stubs, the arrays are placed so that each stub falls between two gate lanes, the p-well strap reaches C3's first column, and every via region is at least 0.4 um tall.

Too few cuts for the largest input
----------------------------------

The first row straps of the CS array were 0.6 to 0.9 um tall, which left three via 3 cuts under a main unit's drain (1.44 mA at the tech LEF's 0.48 mA a cut), counted in the built GDS with KLayout. A main unit carries 2.56 mA average at -6 dBm available at ff and 3.26 mA at the compression sweep's top (the compression bench at ff on a copy of c1dae7a with an ammeter at OUT). The main straps are now 1.2 um, which gives six cuts (2.88 mA), and the datasheet's absolute maximum input is -6 dBm, since at 0 dBm even six cuts would carry 113% of the limit.

Bare core still below a mu of 1 after the redraw
------------------------------------------------

With OUT and the cascode sources on different layers and apart, the extracted coupling between them outside the units fell from 0.24 pF to 0.05 pF, and OP1dB at ss rose from 7.77 to 8.52 dBm, but the bare core's mu was still 0.9895 at tt, 0.9861 at ss and 0.9932 at ff (signoff sim of sparam and compression on copies of 04e5d2f). The rest of the coupling, 13 fF a cascode unit between its interleaved drain and source fingers, belongs to the device. Scratch runs on copies of c1dae7a had shown that a stiffer cascode gate bypass lowers mu, the p-well's RF ground changes it by less than 0.002, and a few ohms between the cascode gate net and its bypass raise it at the least cost in S21. On copies of 04e5d2f with an ideal resistor between each half's gate net and its bypass, mu at ss was 0.9939, 1.0015 and 1.0085 for 2, 4 and 6 ohm, 6 ohm gave 1.0175 at tt and 1.0267 at ff, and OP1dB at ss fell from 8.52 to 8.16 and 7.93 dBm for 4 and 6 ohm. Each half now reaches its bypass through a metal 2 resistor of 40 squares (5 ohm typical, about 6.6 ohm at ss and 3.4 ohm at ff from the kit's sheet resistance and its temperature coefficient).

Floating resistor body in the merged extraction
-----------------------------------------------

The first sparam run with the metal resistors (tt, on a copy of the layout before this fix) gave S21 of -48 dB: the operating point was singular at one node a resistor. ext2spice writes a metal resistor's body as a node of its own that only coupling capacitors touch, so it has no DC path. The layout script's post-processing now joins each such node to the resistor end that it couples to most, so its few femtofarads stay in the netlist and every node has a DC path.

Kit resistors of other widths than the schematics'
--------------------------------------------------

The schematics of the preamp, the mirror, the comparator, the ladder and the buffer used res_high_po at widths of 1, 2 and 5 um, for which Magic has no generator: the kit draws only 0.35, 0.69, 1.41, 2.85 and 5.73 um. Every such resistor moved to a fixed-width device with its length fitted for the same resistance at tt. The first fits used the kit's combined library, whose fixed-width models differ from the set that signoff simulates (the comparator's unit came out 0.9% low and its loads 6% low, the ladder's unit 4% low). The lengths were fitted again under signoff's own model header, by an ngspice operating point at each resistor's own voltage. The 40 um MIM plates of the preamp and the mirror were over the kit's 30 um limit and became four 20 um units each.

Replica's source path shorter than the main's
---------------------------------------------

Carrying pa_core's source metal in the top cell read the trimmed current 1.15% lower at tt (a trim run on a working copy of aa8e738, with 0.053 ohm for the difference). Solved as a network of squares, the main units' sources sat 8.35 mV above their port and the replica's 7.49 mV, because the VSS_REP collectors stand 12 um nearer the array than the VSS ones and the replica's row straps reach them sooner. The replica then read high and the trim left the main low. VSS and VSS_REP now swap collector places on the right side of the array, so each has one near and one far collector, and the paths differ by 0.09 mV. The same trim run then gave -1.01% at code 15. DRC and LVS of pa_core pass on the change.

Lumped source metal under the bypasses
--------------------------------------

The first top-cell copy of that metal put 0.453 ohm in series with pa_core's VSS port and 0.394 ohm with VSS_REP. A sparam run at ss on a working copy of aa8e738 then gave the bare core a mu of 0.989 at 2.3 GHz, against 1.013 without them, because the VSS port also carries the cascode gate and p-well bypasses, which the lumped resistor put behind the same impedance as the sources. The layout takes the bypass grounds to the buses elsewhere. The common part moves main and replica alike and the trim absorbs it, so only the difference is carried (0.0057 ohm after the collector swap), and the same run gave 1.0128.

Preamp gain short into the drawn CS gate
----------------------------------------

The preamp's own bench, with a load of kit devices equal to the CS gate and its extracted wiring (0.26 pF to quiet nets and 0.19 pF across the coupling capacitor, from pa_core's merged extraction), gave 5.88 dB at 2.7 GHz at ss against the 6 dB budget, with the drawn preamp at 6.8 mA. Magic's extraction of pa_core's gate lanes, which run beside the VG lanes down every column, adds that wiring. The VBN copy of the mirror went from 100 to 130 uA (M17 and M18 of 26 and 13 fingers), and the preamp's current with it. The bench, which feeds the VBN diode the ss value of that copy (122.6 uA, since the mirror's PMOS copies run 5.7% low at ss), then gave 6.67 dB at ss. The whole driver's own figure, the preamp_ac deck of the crossings on every block's extraction at c81096d, still gave 5.87 dB at ss: the kit-device load leaves out part of pa_core's extracted input (its drain and cascode-source wiring), and reads about 0.8 dB light. The VBN copy is now 150 uA (30 and 15 fingers), which gives 6.34 dB at ss in that deck and 7.15 dB on the block's bench, with S21 at ss 21.19 dB, S11 -10.71 dB, the bare core's mu 1.0117, OP1dB 7.92 dBm and DC power at tt 78.2 mW (scratch runs on the working copy of 8b9afb6). In a scratch run at ss with the preamp drawn, a VBN copy of 125 uA took S21 from 20.14 to 20.81 dB, S11 from -9.25 to -10.14 dB and OP1dB from 7.77 to 7.85 dBm, and the bare core's mu from 1.0127 to 1.0119.

Resistor cells not extracted in the cell that drew them
-------------------------------------------------------

The first merged extraction of the preamp, made in the same Magic session that drew it, had no resistors: the .ext file of each res_high_po cell held its body node but no device line, so GATE_N and GATE_P floated. The same cells read back from the block's own GDS extract as devices. The scripts of the preamp, the mirror and the buffer therefore read their GDS back before the merged extraction, which then matches signoff's extraction device for device (the preamp holds 662 fF of its 704 fF).

Floating finger in the mirror
-----------------------------

The first LVS of the mirror found eleven NMOS against ten, with a metal 1 minimum-area error beside them. The script halved a width of 5 with ``$w / 2``, which Tcl computes as an integer, so one finger's gate contact missed its strap. Every such division now divides by 2.0. The unused gate contacts of single-finger devices in the mirror and the comparator also fell under metal 1's minimum area, and each got a small extension.

Ladder full scale over 0.4 V with its own feed
----------------------------------------------

With the unit fitted exactly to its old resistance (574 ohm) and ILAD fed by a cascoded PMOS copy of the mirror's sizes from an ideal 20 uA, the ladder's own bench read 0.414 V at code 31 at ss. In the whole driver the same string had read 0.386 V only because the mirror's PMOS copies run 6% low at ss, where the NMOS sink that feeds the PMOS reference is in triode. The unit is now 542 ohm (res_high_po_2p85, L = 3.5 um), and the bench gives 0.390 V at ss. The LSB is 5.5% smaller, and in an outside-CI DAC transfer on the committed mirror, buffer and pa_core netlists 16 mA stays within reach at every corner (code 31 gives 21.96 mA at ss).

Ladder string lost its ends when its length changed
---------------------------------------------------

After the unit's length changed to 3.5 um, LVS of the ladder found 17 resistors against 32. The generator places its end contacts differently for each length, and the script's straps, placed for the old length, shorted some ends together. The straps now keep to the middle 1.8 um of each end.

Buffer output device stacked into rows
--------------------------------------

M8 of the buffer (200 fingers of 8 um) drawn by the generator in several rows failed Magic's latch-up rule LU.3 in the inner rows, whose diffusion lay too far from any tap. It is drawn as one row, which makes the buffer 306.8 um long.

Buffer settling read noise from the junction models
---------------------------------------------------

The buffer's own bench first read 97 ns of settling at ss, with PW wandering by 2 mV at about 55 MHz with no input step. The kit's diode models, as signoff includes them, have a series resistance below a picoohm, and ngspice's round-off across it made current steps of about 0.1 mA on PW. In that bench the n+ junction diodes set rs_int=0, as the kit's own files pass it, and the p-well to deep n-well diode sits behind 20 ohm of kit poly resistor for the well's spreading resistance. Settling then read 21 ns at ss on the schematic, with the loop gain unchanged. The top cell still has that diode directly on PW.


REP_EN glitch when a restart takes over
---------------------------------------

The first REP_EN was NOT DONE ORed with the TRIM edge flop's output. That term falls on the same clock edge at which DONE falls and NOT DONE takes over, so REP_EN could glitch low for a gate delay and open the GAIN_LO latch. A zero-delay logic bench cannot show it. A fourth TRIM flop now holds the TRIM term high for one clock past that edge, and synthesis made REP_EN one nand3. A short OVR_EN pulse, caught by a single clock edge, can still give such a glitch where the synchroniser output hands over to NOT DONE. The next capture is then at least 70 ns later, beyond the 60 ns that a GAIN_LO change disturbs, so it was left and is noted in doc/notes_rtl.md.

Replica cascode feed too slow as a copy of the VCAS divider
-----------------------------------------------------------

A plain copy of the VCAS divider for the replica cascode gate, with its 0.7 kohm output and pa_core's 0.44 to 0.5 kohm feed into about 9 pF of bypass and gates, took about 60 ns to settle at ss before any switch was added, against the 90 ns from REP_EN to the first capture less the comparator's time. The replica divider is three copies of R4 and R3 in parallel (about 135 uA while the replica is on). Its top switch M23 carries that current, and its resistance alone moved VCAS_REP about 9 mV below VCAS at tt, so R5 is shortened by M23's typical resistance. bias_mirror's own switch bench (``signoff run signoff/bias_mirror.toml`` on the redraw as committed in 5e4c1ec) then gave VCAS_REP within 2.4 mV of VCAS, settling to 5 mV in 43 ns at ss, and 0.12 mV of kick on VCAS, extracted.

Six straps in the output stage's rows
-------------------------------------

Half B's own source strap made six metal 4 straps in each 7.2 um row, with the replica's twice a half's, which leaves 0.675 um for a half's strap and one row of via 3 cuts. A unit's lift then carried only three or four cuts, below the six it needs at the absolute maximum input. The source lift now runs down and the drain lift up, so each widens over both lanes at its own strap (eight cuts a unit). The straps also run in parallel with their bus, so a strap end carries up to 1.26 times half its row, which brought 3.0 um collectors to 97% of the cut limit; the collectors are 3.4 um for a half and 6.8 um for the replica (84%). Collectors wider than 3 um need 0.4 um to other metal 3 (met3.3d), so the gaps are 0.4 um and the right-hand collectors start nearer the array, which needed the collector order solved again.

Main current read before it had settled
---------------------------------------

The first runs of the new trim and restart benches at tt (``signoff sim`` at tt on the uncommitted tree on top of 15b3628) read the main current 3.05% lower with the replica off than with it on at the same code, and half A's low-step current 3.2% low, while the sparam bench's operating points gave 15.95 mA and 7.98 mA. A waveform of the restart showed the cause. When the replica's cascode turns off, its CS units leave saturation, their gate charge pulls VG down by 8 mV, and the main current dips by 7% and recovers over 60 to 100 ns, and half B turning off does the same to half A over about 150 ns. Both readings began 20 to 35 ns after the change. The benches now read each current 100 ns after its change, through an ammeter at the RFOUT pin (viq) in place of the drain feed. The restart bench then gave the replica-off step as -0.25% at ss and -0.03% at ff.

Low-step S-parameters lost the supply level
-------------------------------------------

The first low-step sparam run stopped at "&vdd_level: no such variable". After ``sp`` the current plot holds the S-parameters, and the supply level measured in the transient plot is out of reach. The level is now kept in a shell variable before the first ``sp``.

GAIN_LO latch held its power-up state through reset
---------------------------------------------------

The first trim run at ss with the latch read 6.07 mA before the search, against 12.08 mA later. REP_EN is high in reset, so the latch was closed from power-up on and held whatever state it came up in, here half B off. A kit nand2 of REP_EN and the buffered RST_N now opens the latch in reset, so it takes GAIN_LO until reset is released, and the logic bench's model of the latch does the same.

Trim out of range with fast transistors at the low supply
---------------------------------------------------------

With fast transistors, low R and C and 1.62 V, the trim bench (``signoff sim`` of the trim bench at ff with 1.62 V at 0 and 27 C and 30 samples, at 81df800, every block extracted) landed the nominal search on code 30, and 12 of the 30 samples ended at code 31 at both temperatures. The worst, seed 22, read 14.97 mA, 6.43% low at 0 C and 6.00% low at 27 C. Two effects meet there. VCAS is 0.98 VDD and the CS drains follow it, while the VG reference diode M19 sat at its own VGS, so at a held code the short-channel CS current fell with the supply (scratch operating points on the schematics of the mirror, ladder, buffer and output stage at tt and code 16: 13.66, 15.86 and 17.41 mA at 1.62, 1.8 and 1.98 V). And the ladder's full scale is ILAD into the res_high_po string, so it follows the resistor corner (0.276 V at code 31 at ff, 1.62 V, 0 C, against 0.368 V at ss), which left code 31 at only 16.3 mA there.

M19's drain now sits under M25, a thick-oxide NMOS of the output cascode's 10 um fingers at about its current density, with its gate on VCAS. M19 then sees the CS drain voltage as far as VG leaves M25 room, so VG rises where the supply is low. The same scratch operating points with M25 gave 16.30, 17.40 and 18.19 mA at tt and code 16 over the supply (+12% in place of +27%). A 30 um M25 tracked less and a 10 um one a little more, but away from the output's density. The feed then sets the centre. With 115, 110 and 105 uA, code 16 at tt gave 17.40, 16.79 and 16.17 mA, code 31 at ff, 1.62 V and 0 C gave 19.67, 19.04 and 18.40 mA, and code 0 at ff, 1.98 V and -40 C gave 13.70, 13.18 and 12.66 mA. At 110 uA the two ends of the range keep about the same margin, so the feed is 110 uA (M15 22 fingers, M16 ten 11 um fingers).

This is the first attempt, and it was kept. The signoff run at 86e5390 (SIGNOFF PASS) landed the nominal searches on codes 14, 15 and 9 at tt, ss and ff. The fast low-supply samples ended on codes 15 to 24 at 0 C and 16 to 24 at 27 C, with none at a rail and the worst 2.02% and 2.29% off 16 mA. OP1dB at ss moved from 8.01 to 7.97 dBm. The crossings at 86e5390 moved the listed misses as follows. The replica's systematic share went from +0.51% and -0.75% to +0.17% and -0.45%. The preamp's gain into the extracted gate went from 4.93 and 5.92 dB to 4.85 and 5.84 dB, because that bench holds the p-well at mid-code and the CS, now nearer its trimmed 16 mA there, loads the preamp more.

The preamp's and pa_core's benches copy the VG reference as an ideal 110 uA into kit devices. With M25 in the copy, the preamp bench's operating point at ff put VG at 3.5 kV and read 8.91 dB in its first run. Both benches now set a first guess on VG and VGX, and the preamp bench reads 8.17 dB there.
