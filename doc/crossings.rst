Crossings
=========

CI judges every row at tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and C). Each of those corners ties a process extreme to one supply, one temperature and one resistor and capacitor extreme, while the specification's ranges allow any combination. Before the corners count as closed, each block's shortest bench is run once outside CI at the crossings below, and the DAC transfer of all 32 codes at the slow-cold crossing. This note records that run.

.. csv-table::
   :header: "Crossing", "Transistors", "Supply", "Temperature", "R and C", "Compared with"
   :widths: 16 14 12 14 12 16

   "ss_cold", "ss", "1.62 V", "-40 C", "high", "ss"
   "ff_hot_low", "ff", "1.62 V", "85 C", "low", "ff"
   "ss_rc_low", "ss", "1.62 V", "85 C", "low", "ss"
   "ff_rc_high", "ff", "1.98 V", "-40 C", "high", "ff"

The last two make up the third crossing, with resistors and capacitors at the opposite extreme to the transistors and each at its own corner's supply and temperature. Every result is set beside the same bench at the CI corner that the crossing starts from.

Benches
-------

.. csv-table::
   :header: "Block", "Bench", "What it measures"
   :widths: 16 16 68

   "bias_mirror", "mirror", "Each copy current through an ammeter into a resistor at about the voltage of its load in the top cell, against the drawn ratio (ICMP 1:1 of IREF, IBUF, ICOMP and ILAD 1:5), and VG, VBN and VCAS"
   "preamp", "preamp_ac", "Voltage gain from RFIN to the CS gate inside pa_core at 2.7 GHz, with a 50 ohm source through the board input match, pa_core driving the board output match into 50 ohm and PW held at 0.186 V"
   "pa_core", "replica", "Replica to main current ratio with PW at 0.186 V and the replica drain on the comparator's own R_rep"
   "trim_comparator", "comparator", "Offset from a slow ramp, and the decision delay at 3 mV of overdrive"
   "bb_buffer", "buffer_loop", "Phase margin at codes 1, 16 and 31, and half-scale settling to 1/8 LSB"
   "bb_ladder", "pwell", "PW at code 31 through ladder and buffer, and the p-well current"
   "bb_ladder, bb_buffer", "dac_transfer", "PW at every code with the p-well load of the pwell bench plus the deep n-well junction of the top cell, and the main current at codes 0 and 31"

The mirror, preamp_ac and dac_transfer decks serve only this record and sit in no signoff configuration of the project. Rows are the specification's. Budgets are those of the cumbodytrim architecture note (sections Leaf blocks and Budgets), and a nominal run at a corner can only be held to the systematic part of a budget stated at 3 sigma.

How it runs
-----------

``make crossings`` netlists the schematics, builds the layouts and their extractions, and runs ``scripts/crossings.py -j 3`` (``-j 6`` for the run below).

- The script writes a scratch configuration, build/work/crossings/crossings.toml. Its [library], [[cell]] and [spice] tables are copied from the project's configuration, so the drawn blocks run their extractions, and its corners are tt, ss and ff from the specification's limits plus the four crossings made from them. It does not include the limits file, so signoff judges no row and none of these runs counts toward sign-off.
- ``signoff sim`` runs the six benches at all seven corners, one ngspice thread a run, in build/work/crossings/sim. A corner written in a configuration sets its own R and C extreme, so the third crossing needs no hand-edited model deck.
- dac_transfer runs in ngspice directly. The script takes the model header and cells netlist of the pwell deck that signoff wrote at the same corner, and signoff's ngspice settings file. That file must be copied, because without its HSPICE compatibility mode the kit's models gave other figures in a trial.
- The figures, the verdicts and the state of the tree go to build/crossings/ (results.csv, results.md, run.txt, and dac_transfer.csv with PW at every code). The script exits non-zero when any run gives no figure. A missed budget is recorded but does not stop it, since this is a record and not a gate.

Run
---

Every figure below comes from one run of ``scripts/crossings.py -j 6`` at commit 86e5390 with no uncommitted changes, with every analog block on the extraction that the whole driver runs (Magic's merged extraction for all but the ladder, signoff's own for the ladder) and without mismatch. The benches that hold other blocks than the one judged hold their extractions too. The tables were written from build/crossings/results.csv. All 95 figures came out.

Slow process, cold (ss_cold)
----------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.006029", "0.01226", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-1.197", "-1.059", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-9.08", "-5.737", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-8.922", "-5.558", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.8418", "0.79", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.9375", "0.9098", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.591", "1.592", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "7.055", "6.257", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "8.301", "7.494", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "8.606", "9.525", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "-0.07842", "-0.01077", "systematic share of the replica budget, 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "17.73", "16.3", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.02445", "0.006368", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "15.69", "17.41", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.2", "16.2", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.7111", "0.8011", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "78.42", "71.84", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "25.54", "28.43", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "0.7638", "0.09431", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.3391", "0.3683", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "-0.0008457", "17.51", "no budget", "printed"
   "bb_ladder", "dac_transfer", "codes", "32", "32", "every code has an operating point", "met"
   "bb_ladder", "dac_transfer", "monotonic", "1", "1", "ladder budget, monotonic", "met"
   "bb_ladder", "dac_transfer", "full_scale_v", "0.3389", "0.3679", "ladder budget, full scale at most 0.4 V", "met"
   "bb_ladder", "dac_transfer", "pw_code0_v", "0.00491", "0.008658", "no budget", "printed"
   "bb_ladder", "dac_transfer", "pw_code31_v", "0.3389", "0.3679", "no budget", "printed"
   "bb_ladder", "dac_transfer", "lsb_mv", "10.77", "11.59", "no budget", "printed"
   "bb_ladder", "dac_transfer", "min_step_mv", "8.425", "7.16", "ladder budget, monotonic", "met"
   "bb_ladder", "dac_transfer", "max_step_mv", "10.92", "11.86", "no budget", "printed"
   "bb_buffer", "dac_transfer", "buffer_error_mv", "4.91", "8.658", "no budget", "printed"
   "pa_core", "dac_transfer", "iq_code0_ma", "10.63", "11.07", "trim reach, 16 mA at or above code 0", "met"
   "pa_core", "dac_transfer", "iq_code31_ma", "26.65", "23.8", "trim reach, 16 mA at or below code 31", "met"

Fast process, hot, low supply (ff_hot_low)
------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.03669", "0.0377", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-0.08524", "-0.04519", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-2.787", "-0.08721", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-2.52", "0.118", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.7167", "0.7322", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.8301", "0.858", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.592", "1.945", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "4.846", "7.314", "preamp budget, at least 6 dB at 2.7 GHz", "missed"
   "preamp", "preamp_ac", "gain_low_db", "5.773", "8.032", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "9.743", "14.75", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.172", "0.07249", "systematic share of the replica budget, 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "15.71", "20.78", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.008662", "-0.01227", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "14.4", "12.3", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.21", "16.21", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.5866", "0.5058", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "66.52", "72.36", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "22.69", "18.28", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "-1.075", "-0.1973", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.2878", "0.2825", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "2.336", "-0.001374", "no budget", "printed"

Slow transistors, low R and C (ss_rc_low)
-----------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.03376", "0.01226", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-1.145", "-1.059", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-4.822", "-5.737", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-4.465", "-5.558", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.7907", "0.79", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.9109", "0.9098", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.591", "1.592", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "5.843", "6.257", "preamp budget, at least 6 dB at 2.7 GHz", "missed"
   "preamp", "preamp_ac", "gain_low_db", "7.053", "7.494", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "9.6", "9.525", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.1141", "-0.01077", "systematic share of the replica budget, 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "16.42", "16.3", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.01066", "0.006368", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "15.02", "17.41", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.2", "16.2", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.6377", "0.8011", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "62.3", "71.84", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "22.65", "28.43", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "0.07275", "0.09431", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.2812", "0.3683", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "1.981", "17.51", "no budget", "printed"

Fast transistors, high R and C (ff_rc_high)
-------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.01517", "0.0377", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-0.05217", "-0.04519", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-0.08169", "-0.08721", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "0.005792", "0.118", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.7322", "0.7322", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.858", "0.858", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.945", "1.945", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "8.053", "7.314", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "8.862", "8.032", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "14.76", "14.75", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "-0.4456", "0.07249", "systematic share of the replica budget, 0.4%", "missed"
   "pa_core", "replica", "i_main_ma", "20.79", "20.78", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.009752", "-0.01227", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "14.59", "12.3", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.2", "16.21", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.6347", "0.5058", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "82.39", "72.36", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "22.7", "18.28", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "-0.2572", "-0.1973", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.3738", "0.2825", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "-0.001015", "-0.001374", "no budget", "printed"

Results against budgets
-----------------------

Three figures miss their budget, the replica's systematic share at one crossing and the preamp's gain at two. They are listed as open in signoff/pending.

- **Replica systematic error, ff_rc_high (-0.45%), budget 0.4%.** The replica drain sits at its real sense drop, 100 uA times R_ref, which follows the resistor corner. High resistors lower the replica drain, and the fast transistors' short-channel output conductance turns that into current. At ff_hot_low it reads +0.17%, and at the CI corners it stays within 0.08%. The attempts to bring it in are below.
- **Preamp gain at 2.7 GHz into pa_core's extracted gate, ff_hot_low (4.85 dB) and ss_rc_low (5.84 dB), budget 6 dB.** With pa_core's extraction the CS gate loads the preamp more than its schematic did (its gate lanes run beside the VG lanes, and its drain and cascode-source wiring adds Miller load), and at ff_hot_low the preamp's current falls to 9.7 mA from 14.8 mA at ff. The attempts, each recorded in doc/failures.rst: the NMOS widened to 260 um (at 11b0ff3, which then met the budget on the schematic), and the VBN copy raised to 125 uA in a scratch run, then to 130 uA and 150 uA, which met the budget at every CI corner. A further rise costs DC power and the bare core's mu margin for about 0.3 dB each 20 uA, and the ff_hot_low gap is 1.2 dB, so it was not made. The bench holds the p-well at 0.186 V, so the CS draws what the VG reference gives at that code (15.7 mA at ff_hot_low, 16.4 mA at ss_rc_low), and a larger CS current loads the preamp more. The whole driver's S21 and OP1dB rows are judged at the CI corners only; at the crossings they were not run.

The bias mirror's PMOS copies are not budgeted, but we list them because they move other blocks. ILAD and ICOMP read 8.9% and 9.1% low at ss_cold (5.6% and 5.7% at ss), while ICMP stays within 0.04% everywhere. In an earlier run a rerun of the mirror decks with the inner nodes printed put the NMOS cascode that feeds the PMOS diode in triode at ss_cold (33 mV across it), because the PMOS diode stack takes 1.36 V of the 1.62 V supply when cold. This shrinks the DAC step at ss_cold, but 16 mA stays within reach (see iq_code0_ma and iq_code31_ma above).

Every other figure meets its budget at every crossing, the ladder's full scale included (0.374 V at ff_rc_high, with the string unit at 542 ohm). With the VG reference's drain under its cascode, 16 mA lies well inside the DAC's reach at ss_cold (10.6 mA at code 0, 26.6 mA at code 31).

Attempts on the replica's systematic share
------------------------------------------

The replica's error follows its drain, and its drain follows the sense drop, which moves with the resistor corner (0.38 V at ff_hot_low, 0.68 V at ff_rc_high). On the output stage as drawn before its redraw the two crossings were 1.19% apart, more than the 0.8% that a 0.4% share allows, so no change that only centred the error could meet the budget. Three changes were tried in scratch copies of f94d595 on the schematic, each with the replica bench at the two crossings (``signoff sim build/work/crossings/crossings.toml replica``).

.. csv-table::
   :header: "Change", "ff_hot_low (%)", "ff_rc_high (%)", "Span (%)", "tt (%)"
   :widths: 40 15 15 15 15

   "None (as built at f94d595)", "+0.52", "-0.67", "1.19", "+0.12"
   "44 replica cascode units in place of 38", "+1.65", "+0.16", "1.49", "+0.75"
   "Cascodes at L = 0.8 um in place of 0.5 um", "+2.23", "+1.50", "0.73", "+1.18"
   "Sense drop of 0.33 V (R_ref of six units, R_rep of 27)", "+1.04", "+0.14", "0.90", "+0.47"

More replica cascodes only move the error. A smaller sense drop narrows the span but not below 0.8%. Longer cascodes narrow it to 0.73%, so with the replica cascode count set again to centre it the share could be met. That change was not made: it redraws the cascode array, raises the cascode VGS, which takes headroom from the CS device where OP1dB at ss has under 1 dB of margin, and lowers the cascode's speed at 2.5 GHz.

Since the VG reference's drain sits under its own cascode, the CS devices run nearer 16 mA at the crossings' mid-code, and the two crossings are 0.62% apart (+0.17% and -0.45%), inside the 0.8% that the share allows. A change that only centres the error could now meet it, but none was tried, and the figure stays listed in signoff/pending with the design as built.

Not covered
-----------

- Only the shortest bench of each block ran. The trim, sparam, compression, trimtone, idle and model benches were not run at the crossings, so the whole-chain rows (S21, OP1dB, trimmed Iq, power) are not known there.
- No mismatch samples were run. The rows stated at 3 sigma (replica ratio, comparator offset, reference copy) are compared through their systematic part only.
- The DAC transfer ran at ss_cold, with ss for comparison, and at no other crossing.
- preamp_ac does not cover the preamp's bias time constants or its input match.
- Every figure is on the blocks' extractions, with no metal resistance but the top cell's estimates.
