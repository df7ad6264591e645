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

``make crossings`` netlists the schematics and runs ``scripts/crossings.py -j 3``.

- The script writes a scratch configuration, build/work/crossings/crossings.toml. Its [library] and [spice] tables are copied from the project's configuration, and its corners are tt, ss and ff from the specification's limits plus the four crossings made from them. It does not include the limits file, so signoff judges no row and none of these runs counts toward sign-off.
- ``signoff sim`` runs the six benches at all seven corners, one ngspice thread a run, in build/work/crossings/sim. A corner written in a configuration sets its own R and C extreme, so the third crossing needs no hand-edited model deck.
- dac_transfer runs in ngspice directly. The script takes the model header and cells netlist of the pwell deck that signoff wrote at the same corner, and signoff's ngspice settings file. That file must be copied, because without its HSPICE compatibility mode the kit's models gave other figures in a trial.
- The figures, the verdicts and the state of the tree go to build/crossings/ (results.csv, results.md, run.txt, and dac_transfer.csv with PW at every code). The script exits non-zero when any run gives no figure. A missed budget is recorded but does not stop it, since this is a record and not a gate.

Run
---

Every figure below comes from one run of ``make crossings`` at commit 11b0ff3 with no uncommitted changes, on the schematics with the estimated wire loads and without mismatch. pa_core is the 1:1 replica, trim_comparator has R_rep in 36 strings, the replica bench is loaded by the comparator itself, the buffer's output source carries 500 uA, and the preamp NMOS is 260 um (7 mA at tt). All 95 figures came out.

Slow process, cold (ss_cold)
----------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.00598", "0.012", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-1.51", "-1.35", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-9.79", "-6.21", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-9.63", "-6.04", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.828", "0.782", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.898", "0.861", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.59", "1.59", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "8.6", "7.69", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "9.81", "8.91", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "5.75", "6.36", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.1", "0.125", "systematic share of the replica budget, 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "14.54", "14.72", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.0243", "0.00664", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "9.81", "10.94", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.20", "16.20", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.411", "0.466", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "82.61", "75.96", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "19.56", "23.75", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "0.819", "0.207", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.356", "0.386", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "-0.000857", "5.82", "no budget", "printed"
   "bb_ladder", "dac_transfer", "codes", "32.00", "32.00", "every code has an operating point", "met"
   "bb_ladder", "dac_transfer", "monotonic", "1", "1", "ladder budget, monotonic", "met"
   "bb_ladder", "dac_transfer", "full_scale_v", "0.356", "0.386", "ladder budget, full scale at most 0.4 V", "met"
   "bb_ladder", "dac_transfer", "pw_code0_v", "0.00503", "0.00885", "no budget", "printed"
   "bb_ladder", "dac_transfer", "pw_code31_v", "0.356", "0.386", "no budget", "printed"
   "bb_ladder", "dac_transfer", "lsb_mv", "11.32", "12.17", "no budget", "printed"
   "bb_ladder", "dac_transfer", "min_step_mv", "8.83", "7.5", "ladder budget, monotonic", "met"
   "bb_ladder", "dac_transfer", "max_step_mv", "11.48", "12.45", "no budget", "printed"
   "bb_buffer", "dac_transfer", "buffer_error_mv", "5.03", "8.85", "no budget", "printed"
   "pa_core", "dac_transfer", "iq_code0_ma", "8.41", "9.91", "trim reach, 16 mA at or above code 0", "met"
   "pa_core", "dac_transfer", "iq_code31_ma", "23.60", "22.52", "trim reach, 16 mA at or below code 31", "met"

Fast process, hot, low supply (ff_hot_low)
------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.0375", "0.0389", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-0.154", "-0.143", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-3.01", "-0.191", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-2.74", "0.0121", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.705", "0.731", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.786", "0.821", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.59", "1.94", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "6.39", "9.18", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "7.27", "9.85", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "7.01", "10.75", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.523", "-0.0537", "systematic share of the replica budget, 0.4%", "missed"
   "pa_core", "replica", "i_main_ma", "13.84", "20.02", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.00786", "-0.0122", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "9.01", "7.62", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.21", "16.21", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.302", "0.254", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "71.49", "75.52", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "17.70", "13.60", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "-0.914", "-0.13", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.305", "0.3", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "0.767", "-0.00136", "no budget", "printed"

Slow transistors, low R and C (ss_rc_low)
-----------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.0334", "0.012", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-1.44", "-1.35", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-5.26", "-6.21", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-4.92", "-6.04", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.782", "0.782", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.862", "0.861", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.59", "1.59", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "7.25", "7.69", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "8.46", "8.91", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "6.41", "6.36", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.333", "0.125", "systematic share of the replica budget, 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "14.83", "14.72", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.0108", "0.00664", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "9.3", "10.94", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.20", "16.20", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.344", "0.466", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "67.92", "75.96", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "19.85", "23.75", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "0.229", "0.207", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.296", "0.386", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "0.613", "5.82", "no budget", "printed"

Fast transistors, high R and C (ff_rc_high)
-------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.0154", "0.0389", "reference copy budget, within 1%", "met"
   "bias_mirror", "mirror", "ibuf_error_pct", "-0.149", "-0.143", "no budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-0.182", "-0.191", "no budget", "printed"
   "bias_mirror", "mirror", "ilad_error_pct", "-0.0948", "0.0121", "no budget", "printed"
   "bias_mirror", "mirror", "vg_v", "0.731", "0.731", "no budget", "printed"
   "bias_mirror", "mirror", "vbn_v", "0.821", "0.821", "no budget", "printed"
   "bias_mirror", "mirror", "vcas_v", "1.95", "1.94", "no budget", "printed"
   "preamp", "preamp_ac", "gain_db", "9.91", "9.18", "preamp budget, at least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "gain_low_db", "10.66", "9.85", "no budget", "printed"
   "preamp", "preamp_ac", "idd_ma", "10.76", "10.75", "no budget", "printed"
   "pa_core", "replica", "ratio_error_pct", "-0.671", "-0.0537", "systematic share of the replica budget, 0.4%", "missed"
   "pa_core", "replica", "i_main_ma", "20.04", "20.02", "no budget", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.00985", "-0.0122", "comparator_offset row, within 2%", "met"
   "trim_comparator", "comparator", "delay_ns", "9.25", "7.62", "decision budget, 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "16.20", "16.21", "no budget", "printed"
   "trim_comparator", "comparator", "hysteresis_mv", "0.353", "0.254", "no budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "84.10", "75.52", "buffer_phase_margin row, at least 45 deg", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "18.16", "13.60", "settling budget, 35 ns", "met"
   "bb_buffer", "buffer_loop", "dc_error_mv", "-0.214", "-0.13", "no budget", "printed"
   "bb_ladder", "pwell", "pw_v", "0.397", "0.3", "ladder budget, full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "-0.00108", "-0.00136", "no budget", "printed"

Results against budgets
-----------------------

Two figures miss their budget, both the replica's systematic share. They are listed as open in signoff/pending.

- **Replica systematic error, ff_hot_low (+0.52%) and ff_rc_high (-0.67%), budget 0.4%.** The replica drain sits at its real sense drop, 100 uA times R_ref, which follows the resistor corner. Low resistors raise the replica drain and high ones lower it, and the fast transistors' short-channel output conductance turns that into current. At the CI corners the error stays within 0.13%, and the replica row (3 sigma at tt) keeps about 1.4% of margin. The attempts to bring it in are below.
- **Preamp gain at 2.7 GHz, mended.** At 7543b04 the preamp gave 5.37 dB at ff_hot_low and 5.90 dB at ss_rc_low, against 6 dB, because its NMOS current fell to 5.6 and 5.0 mA there. A larger coupling unit (+0.4 dB) and a longer feedback resistor (+0.1 dB) did not close it. The NMOS is now 260 um, and the run above gives 6.39 and 7.25 dB (doc/failures.rst has the sizes tried).

The bias mirror's PMOS copies are not budgeted, but we list them because they move other blocks. ILAD and ICOMP read 9.6% and 9.8% low at ss_cold (6.0% and 6.2% at ss), while ICMP stays within 0.04% everywhere. In the first run a rerun of the mirror decks with the inner nodes printed put the NMOS cascode that feeds the PMOS diode in triode at ss_cold (33 mV across it), because the PMOS diode stack takes 1.36 V of the 1.62 V supply when cold. This shrinks the DAC step at ss_cold, but 16 mA stays within reach (see iq_code0_ma and iq_code31_ma above).

Every other figure meets its budget at every crossing, the ladder's full scale included (0.397 V at ff_rc_high after the unit was shortened to 2.30 um).

Attempts on the replica's systematic share
------------------------------------------

The replica's error follows its drain, and its drain follows the sense drop, which moves with the resistor corner (0.38 V at ff_hot_low, 0.68 V at ff_rc_high). The two crossings are 1.19% apart, more than the 0.8% that a 0.4% share allows, so no change that only centres the error can meet the budget. Three changes were tried in scratch copies of f94d595 on the schematic, each with the replica bench at the two crossings (``signoff sim build/work/crossings/crossings.toml replica``).

.. csv-table::
   :header: "Change", "ff_hot_low (%)", "ff_rc_high (%)", "Span (%)", "tt (%)"
   :widths: 40 15 15 15 15

   "None (as built)", "+0.52", "-0.67", "1.19", "+0.12"
   "44 replica cascode units in place of 38", "+1.65", "+0.16", "1.49", "+0.75"
   "Cascodes at L = 0.8 um in place of 0.5 um", "+2.23", "+1.50", "0.73", "+1.18"
   "Sense drop of 0.33 V (R_ref of six units, R_rep of 27)", "+1.04", "+0.14", "0.90", "+0.47"

More replica cascodes only move the error. A smaller sense drop narrows the span but not below 0.8%. Longer cascodes narrow it to 0.73%, so with the replica cascode count set again to centre it the share could be met. That change was not made: it redraws the cascode array, raises the cascode VGS, which takes headroom from the CS device where OP1dB at ss has 0.71 dB of margin, and lowers the cascode's speed at 2.5 GHz. It stays listed in signoff/pending with the figures of the design as built.

Not covered
-----------

- Only the shortest bench of each block ran. The trim, sparam, compression, trimtone, idle and model benches were not run at the crossings, so the whole-chain rows (S21, OP1dB, trimmed Iq, power) are not known there.
- No mismatch samples were run. The rows stated at 3 sigma (replica ratio, comparator offset, reference copy) are compared through their systematic part only.
- The DAC transfer ran at ss_cold, with ss for comparison, and at no other crossing.
- preamp_ac does not cover the preamp's bias time constants or its input match.
- pa_core's layout was not used. Every figure is on the schematic.
