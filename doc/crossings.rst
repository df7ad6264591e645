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
   "pa_core", "replica", "Replica to main current ratio with PW at 0.186 V"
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

Every figure below comes from one run of ``make crossings`` at commit 752041607a272a528d631bfe1dfcbccb50e2f3a3, on the schematics with the estimated wire loads and without mismatch. The tree had uncommitted changes at the time. Of those, only benches/pwell.sp is read by these benches (it had gained a vertical NPN estimate on PW), and dac_transfer repeats the same estimate from the top cell, which was also uncommitted. The schematics had no uncommitted changes, so pa_core is the 1:2 replica built from equal units and trim_comparator has the rescaled sense resistors, both as committed. All 95 figures came out.

Slow process, cold (ss_cold)
----------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.01", "0.01", "Reference copy within 1%", "met"
   "bias_mirror", "mirror", "ilad_error_pct", "-9.63", "-6.04", "No budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-9.79", "-6.21", "No budget", "printed"
   "preamp", "preamp_ac", "gain_db", "7.30", "6.29", "At least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "idd_ma", "4.49", "4.96", "No budget (5 to 6 mA planned)", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.10", "0.18", "Systematic share under 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "14.54", "14.72", "No budget (PW held at 0.186 V)", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.024", "0.007", "Within 2% (comparator_offset row)", "met"
   "trim_comparator", "comparator", "delay_ns", "9.8", "10.9", "At most 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "8.099", "8.100", "No budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "74.8", "66.5", "At least 45 deg (buffer_phase_margin row)", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "22.2", "26.3", "At most 35 ns", "met"
   "bb_ladder", "pwell", "pw_v", "0.364", "0.394", "Full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "0.000", "5.316", "No budget", "printed"
   "bb_ladder", "dac_transfer", "codes", "32", "32", "All 32 codes solved", "met"
   "bb_ladder", "dac_transfer", "monotonic", "1", "1", "Monotonic (1)", "met"
   "bb_ladder", "dac_transfer", "full_scale_v", "0.364", "0.394", "Full scale at most 0.4 V", "met"
   "bb_ladder", "dac_transfer", "lsb_mv", "11.60", "12.51", "No budget (12.9 mV planned)", "printed"
   "bb_ladder", "dac_transfer", "min_step_mv", "9.44", "8.74", "Above 0 (monotonic)", "met"
   "bb_ladder", "dac_transfer", "max_step_mv", "11.74", "12.73", "No budget", "printed"
   "bb_ladder", "dac_transfer", "pw_code0_v", "0.0040", "0.0064", "No budget", "printed"
   "pa_core", "dac_transfer", "iq_code0_ma", "8.39", "9.86", "At most 16 mA (trim reach)", "met"
   "pa_core", "dac_transfer", "iq_code31_ma", "24.09", "22.88", "At least 16 mA (trim reach)", "met"

Fast process, hot, low supply (ff_hot_low)
------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.04", "0.04", "Reference copy within 1%", "met"
   "bias_mirror", "mirror", "ilad_error_pct", "-2.74", "0.01", "No budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-3.01", "-0.19", "No budget", "printed"
   "preamp", "preamp_ac", "gain_db", "5.34", "8.44", "At least 6 dB at 2.7 GHz", "missed"
   "preamp", "preamp_ac", "idd_ma", "5.57", "8.53", "No budget (5 to 6 mA planned)", "printed"
   "pa_core", "replica", "ratio_error_pct", "-0.03", "0.01", "Systematic share under 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "13.84", "20.02", "No budget (PW held at 0.186 V)", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.008", "-0.012", "Within 2% (comparator_offset row)", "met"
   "trim_comparator", "comparator", "delay_ns", "9.0", "7.6", "At most 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "8.105", "8.105", "No budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "63.4", "68.4", "At least 45 deg (buffer_phase_margin row)", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "19.7", "15.1", "At most 35 ns", "met"
   "bb_ladder", "pwell", "pw_v", "0.311", "0.307", "Full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "0.669", "-0.001", "No budget", "printed"

Slow transistors, low R and C (ss_rc_low)
-----------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ss", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.03", "0.01", "Reference copy within 1%", "met"
   "bias_mirror", "mirror", "ilad_error_pct", "-4.92", "-6.04", "No budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-5.26", "-6.21", "No budget", "printed"
   "preamp", "preamp_ac", "gain_db", "5.87", "6.29", "At least 6 dB at 2.7 GHz", "missed"
   "preamp", "preamp_ac", "idd_ma", "5.00", "4.96", "No budget (5 to 6 mA planned)", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.18", "0.18", "Systematic share under 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "14.83", "14.72", "No budget (PW held at 0.186 V)", "printed"
   "trim_comparator", "comparator", "offset_pct", "0.011", "0.007", "Within 2% (comparator_offset row)", "met"
   "trim_comparator", "comparator", "delay_ns", "9.3", "10.9", "At most 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "8.103", "8.100", "No budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "59.7", "66.5", "At least 45 deg (buffer_phase_margin row)", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "26.7", "26.3", "At most 35 ns", "met"
   "bb_ladder", "pwell", "pw_v", "0.302", "0.394", "Full scale at most 0.4 V", "met"
   "pa_core", "pwell", "diode_ua", "0.532", "5.316", "No budget", "printed"

Fast transistors, high R and C (ff_rc_high)
-------------------------------------------

.. csv-table::
   :header: "Block", "Bench", "Figure", "Result", "ff", "Judged against", "Verdict"
   :widths: 14 12 16 8 8 30 10

   "bias_mirror", "mirror", "icmp_error_pct", "0.02", "0.04", "Reference copy within 1%", "met"
   "bias_mirror", "mirror", "ilad_error_pct", "-0.09", "0.01", "No budget", "printed"
   "bias_mirror", "mirror", "icomp_error_pct", "-0.18", "-0.19", "No budget", "printed"
   "preamp", "preamp_ac", "gain_db", "9.09", "8.44", "At least 6 dB at 2.7 GHz", "met"
   "preamp", "preamp_ac", "idd_ma", "8.54", "8.53", "No budget (5 to 6 mA planned)", "printed"
   "pa_core", "replica", "ratio_error_pct", "0.00", "0.01", "Systematic share under 0.4%", "met"
   "pa_core", "replica", "i_main_ma", "20.04", "20.02", "No budget (PW held at 0.186 V)", "printed"
   "trim_comparator", "comparator", "offset_pct", "-0.010", "-0.012", "Within 2% (comparator_offset row)", "met"
   "trim_comparator", "comparator", "delay_ns", "9.3", "7.6", "At most 25 ns", "met"
   "trim_comparator", "comparator", "trip_ma", "8.102", "8.105", "No budget", "printed"
   "bb_buffer", "buffer_loop", "pm_deg", "75.5", "68.4", "At least 45 deg (buffer_phase_margin row)", "met"
   "bb_buffer", "buffer_loop", "settle_ns", "20.2", "15.1", "At most 35 ns", "met"
   "bb_ladder", "pwell", "pw_v", "0.405", "0.307", "Full scale at most 0.4 V", "missed"
   "pa_core", "pwell", "diode_ua", "0.000", "-0.001", "No budget", "printed"

Results against budgets
-----------------------

Three figures miss their budget, in the preamp and the ladder. None is mended yet, so each is listed here as open.

- **Preamp gain at 2.7 GHz, ff_hot_low (5.34 dB) and ss_rc_low (5.87 dB), budget 6 dB.** The budget holds at ss by only 0.29 dB (6.29 dB). In every run 2.4 to 3.2 dB is lost between the preamp output and the CS gate, across pa_core's series MIM capacitor into the gate capacitance of the CS array (stage_db against gain_db in the preamp_ac logs). At ff_hot_low the preamp current falls to 5.57 mA from 8.53 mA at ff and the gain to the preamp output from 11.61 to 8.31 dB. A scratch split at ff at the same commit (``signoff sim build/work/crossings/crossings.toml preamp_ac --corner ff --at vdd=1.62,1.98 --at temp=-40,85``) gave 8.44 dB at 1.98 V and -40 C, 6.94 dB at 1.62 V and -40 C, 6.64 dB at 1.98 V and 85 C, and 5.34 dB at 1.62 V and 85 C, so the low supply and the heat each cost about 1.5 to 1.8 dB. At ss_rc_low the ss preamp_ac deck was rerun in ngspice with its resistor and capacitor includes swapped for the kit's mixed libraries. It gave 6.17 dB with only the resistors low, 5.97 dB with only the capacitors low and 5.87 dB with both. The low capacitors take most of the loss, and since the gain to the preamp output rises with them (8.94 dB against 8.68 dB), the loss sits in the coupling into the CS gate.
- **Ladder full scale, ff_rc_high (0.405 V at code 31), budget 0.4 V.** Full scale is the ladder current times the string. The string gives 0.394 V at ss, where the PMOS copy into ILAD is 6% low and partly cancels the high resistors. At ff_rc_high the copy is within 0.1% (19.98 uA at 1.98 V), so nothing cancels and the top of the string sits near 0.418 V. The p-well current there is negligible because the crossing is cold.

The bias mirror's PMOS copies are not budgeted, but we list them because they move other blocks. ILAD and ICOMP read 9.6% and 9.8% low at ss_cold (6.0% and 6.2% at ss, 2.7% and 3.0% at ff_hot_low), while ICMP stays within 0.04% everywhere. The copies' own outputs keep about 1 V of headroom or more. A rerun of the mirror decks with the inner nodes printed put the drain of the NMOS cascode that feeds the PMOS diode at 0.258 V and its source at 0.225 V at ss_cold. That cascode has 33 mV across it and sits in triode (0.07 V at ss, 0.14 V at tt), because the PMOS diode stack takes 1.36 V of the 1.62 V supply when cold. At ss_cold this shrinks the DAC step to 11.6 mV (12.9 mV planned) and full scale to 0.364 V, but 16 mA stays within reach (8.39 mA at code 0, 24.09 mA at code 31), and the comparator, with less tail current, still decides in 9.8 ns.

Every other figure meets its budget at every crossing. The replica's systematic error stays within 0.19%, the comparator offset within 0.03% and its delay at 9.8 ns or less, and the buffer keeps at least 59.7 deg of phase margin and settles within 26.7 ns.

Not covered
-----------

- Only the shortest bench of each block ran. The trim, sparam, compression, trimtone, idle and model benches were not run at the crossings, so the whole-chain rows (S21, OP1dB, trimmed Iq, power) are not known there.
- No mismatch samples were run. The rows stated at 3 sigma (replica ratio, comparator offset, reference copy) are compared through their systematic part only.
- The DAC transfer ran at ss_cold, with ss for comparison, and at no other crossing.
- preamp_ac does not cover the preamp's bias time constants or its input match.
- pa_core's layout was not used. Every figure is on the schematic.
