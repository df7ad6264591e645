cumbodytrim
===========

cumbodytrim is a two-stage class AB PA driver hard macro in SKY130 for 2.3 to 2.7 GHz (LTE band 40, 5G n41, 802.11n and Bluetooth). A current-reuse preamplifier drives a cascoded common-source output stage into 50 ohm through off-chip L-matches. The output NMOS sit in a p-well (PW) inside a deep n-well, and their quiescent current is trimmed to 16 mA by forward body bias. A 5-bit resistor-string DAC and a Miller buffer set PW between 0 and 0.4 V, and a successive-approximation search compares a 1:1 replica of the output stage with the bench reference current at power-up or on a tester command.

```
 RFIN -[L-match]-> preamp --C--> pa_core.IN        pa_core.OUT -[L-match]-> 50 ohm
 (off-chip)          ^             ^    ^   PW          |   (off-chip feed choke to VDD)
                     |             |    |   ^   REP --> trim_comparator (R_rep)
 IREF -> bias_mirror +-- VBN, VG, VCAS, bias currents, ICMP --> trim_comparator (R_ref)
                                             |                       |
                                             |                      CMP
                                             |                       v
 CLK, RST_N, TRIM, OVR_EN --------------------------------> trim_sar (Verilator in ngspice)
                                             |                       |
                           bb_ladder -> bb_buffer -> PW   <- 5 x mux2 <- SAR code, OVR_CODE
```

## Modes

The replica runs only while the trim logic's REP_EN is high (in reset, through every search and while OVR_EN is high); after DONE kit gates pull its cascode gate to VSS through a break-before-make pair of thick-oxide switches, so its 16 mA leaves the supply. GAIN_LO high turns half B of the output stage off the same way for a gain step about 6 dB lower; a kit latch holds it while REP_EN is high, so it never moves during a search. The main halves and the replica have their own source buses, which meet the VG reference and the ladder bottom at the VSS pin. doc/datasheet.rst and doc/tester.rst give the behaviour.

## Cells

The leaf cells are xschem schematics in xschem/, the top cell is hand-written SPICE in spice/cumbodytrim.spice, and the trim search is SystemVerilog in rtl/. The off-chip matches and the drain feed are lumped models in benches/board.inc, each element with Q = 10 at 2.5 GHz.

## Layout

Every analog block is drawn by its own short Magic script in layout/, from the kit's device generators with straight straps, and layout/draw.tcl holds the few helpers that the scripts share. The top cell is still hand SPICE, so the routes between blocks keep their estimates there.

![The six drawn blocks](doc/plots/layout.png)

| Block | Size (um) | Matching as drawn | Its own rows (signoff/CELL.toml) |
|---|---|---|---|
| pa_core | 287.1 x 261.2 | 20 main and 20 replica CS units in one deep n-well, rows M R R M and R M M R, halves A and B alternating by row, A, B and the replica on the array's centroid, each with its own source straps and bus; 68 thick-oxide cascode units in columns of one kind | replica ratio, 3 sigma of 30 samples |
| preamp | 60.5 x 89.7 | guard rings on both transistors, RF on metal 4 and 5 | gain into a load of kit devices equal to the drawn CS gate, 2.7 GHz |
| bias_mirror | 155.6 x 137.1 | reference and ICMP copy ABBA with end dummies in one long-L row; the cascode gate switches in their own wells | ICMP copy error, nominal and 3 sigma of 30 samples; the replica cascode feed's error, settling and kick on VCAS |
| trim_comparator | 111.5 x 167.0 | R_rep and R_ref from one 11 x 11 array of equal units with a dummy ring, Kelvin sense lines, input pair ABBA | offset (locked), decision delay |
| bb_ladder | 117.6 x 27.5 | string as one row of equal units with end dummies | full scale and monotonicity |
| bb_buffer | 306.8 x 35.2 | input pair ABBA with dummies in its own n-well | phase margin on the p-well load (locked), half-scale settling |

Each block's configuration runs DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction and the block's rows on signoff's own extraction, with a bench that holds that block and kit devices only. pa_core's also plants a layout fault (a replica gate strapped to GATE). doc/layout.rst gives the matching, the current density of pa_core's straps at the absolute maximum input (-6 dBm available) and the metal resistance of every path that sets the trimmed current.

The whole driver runs every block's extraction and the kit's logic cells on their own extracted layouts. signoff's own extraction writes a device a finger, which made a trim run six times slower with pa_core, so for every block but the ladder the whole driver takes Magic's extraction with the fingers of each unit (pa_core) or of each transistor (the others) merged, written by the block's own script, through signoff's `extracted` key. The ladder, whose devices have one finger each, runs signoff's own. Capacitance-only extraction shows no metal resistance. Half A, half B and the replica have their own source straps and buses, which lie within 0.01 mV of each other at their currents, so none is carried in the top cell, and doc/layout.rst gives the paths inside the blocks with their estimated effect. The p-well to deep n-well junction, which Magic does not extract, sits beside pa_core in the top cell.

## Results

`signoff run signoff/cumbodytrim.toml` at commit 86e5390 ended SIGNOFF PASS with 42 of 42 rows and every planted fault caught, and bias_mirror's own configuration ended SIGNOFF PASS at the same commit. pa_core's and the preamp's own configurations ended SIGNOFF PASS at b376ede, which gives their benches' VG reference stand-in a first guess. The comparator, ladder and buffer have not changed since the clean-clone CI run at 596a47c, where every configuration ended SIGNOFF PASS, so their rows below are from that run. Every whole-driver row is on the extracted blocks, and signoff notes no bench as simulated without a layout except sparam_schematic, the bench of the specification's schematic mu row, which holds renamed copies of every block's schematic on purpose. doc/datasheet.rst has every figure with the run that made it. The main figures:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| OP1dB at 2.5 GHz | at least 7 dBm | 7.97 dBm | ss | extracted |
| S21, 2.3 to 2.7 GHz | at least 13 dB | 21.11 dB | ss | extracted |
| S11, 2.3 to 2.7 GHz | at most -8 dB | -10.69 dB | ss | extracted |
| mu at the board ports, 0.1 to 10 GHz | at least 1 | 1.0001 | every corner | extracted, and every block's schematic |
| mu of the bare core between 50 ohm ports, 0.1 to 10 GHz | at least 1 | 1.0134 | ss | extracted |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | 2.40% | ss | extracted |
| Iq error after trim, 30 mismatch samples, ff at 1.62 V, 0 and 27 C | at most 6% | 2.29% | ff, 27 C | extracted |
| Trim runs whose search ended at code 0 or 31 | 0 | 0 of 153 | every corner | extracted |
| Clock cycles from a TRIM edge at the worst phase to DONE, replica off 1 us before | at most 24 | 23.56 | ss | extracted |
| Main current change as the replica turns off | within 0.5% | -0.27% | ss | extracted |
| DC power without drive, after DONE | at most 85 mW | 49.68 mW | tt | extracted |
| PAE at OP1dB (stretch) | at least 10% | 17.71% | tt | extracted |
| Low step: S21 fall in band | 4.5 to 7.5 dB | 5.66 to 5.72 dB | every corner | extracted |
| Low step: half A's Iq error after trim, 30 mismatch samples a corner | at most 6% | 3.21% | ss | extracted |
| Low step: DC power saved | at least 12 mW | 13.00 mW | ss | extracted |
| ACPR, 20 MHz OFDM at 6 dB below OP1dB | at most -30 dBc | -38.39 dBc | ss | model |
| Model OP1dB against the transistors | within 1 dB | 0.069 dB | tt | model |
| Trim logic bench failures, unknowns after reset | 0 | 0, 0 | | RTL in Icarus |
| Trim logic routing violations, worst setup and hold slack | 0, at least 0 | 0, 5.03 ns, 0.11 ns | slow and fast | routed netlist |

The blocks' own rows, each on signoff's extraction of that block alone:

| Block | Row | Limit | Worst | Corner | Run |
|---|---|---|---|---|---|
| pa_core | replica ratio error, 3 sigma of 30 samples | within 3% | -1.58 to +1.32% | tt | b376ede |
| bias_mirror | ICMP copy error, 3 sigma of 30 samples | within 1% | -0.38 to +0.44% | tt | 86e5390 |
| bias_mirror | replica cascode feed against VCAS, settling to 5 mV, kick on VCAS | 10 mV, 60 ns, 1 mV | 2.35 mV, 43.3 ns, 0.111 mV | ff, ss, ff | 86e5390 |
| preamp | gain into the drawn CS gate's load at 2.7 GHz | at least 6 dB | 7.11 dB | ss | b376ede |
| trim_comparator | offset, 3 sigma of 30 samples | within 2% | -0.40 to +0.50% | tt | 596a47c |
| trim_comparator | decision delay at 3 mV of overdrive | at most 25 ns | 16.81 ns | ss | 596a47c |
| bb_ladder | full scale, monotonic | at most 0.4 V, 1 | 0.390 V, 1 | ss | 596a47c |
| bb_buffer | phase margin on the p-well load | at least 45 deg | 70.84 deg | tt | 596a47c |
| bb_buffer | half-scale settling to 1/8 LSB | at most 35 ns | 24.59 ns | ss | 596a47c |

With the replica switched off after DONE, DC power at tt fell from 78.16 mW (CI run at 596a47c) to 49.44 mW and PAE at OP1dB from 12.70% to 17.89% (signoff run at 8cf2de2); at 86e5390 they read 49.68 mW and 17.71%. The low gain step's compression, ACPR and gain settling and a two-tone against the model are recorded by `make lowstep` and `make twotone` and given in doc/datasheet.rst. A whole `.ci/run` in a clean clone at 75a18e8, with an empty HOME, ended with exit status 0 in 3346 s (55.8 minutes) on 8 cores, with all seven configurations SIGNOFF PASS and the whole driver's figures within a few hundredths of those above. That is over CI's 30-minute aim, mostly because the trim and restart runs wait for the current to settle after each switch and the trim bench now runs 60 more samples at ff with 1.62 V, and it is listed in signoff/pending.

All five planted faults were caught at 86e5390 (pa_core's at b376ede): R_ref one unit short in the comparator's schematic and layout alike (iq_trimmed, 10.39 to 11.98% over the corners), the VCAS divider's lower resistor a tenth of its length in the mirror's schematic and layout alike (model_op1db_slow, 4.94 dBm), the comparator captured on the rising edge and REP_EN dropped one decision early (logic_bench, 398 and 426 failures), and a replica gate strapped to GATE in pa_core's layout (its LVS).

![Compression at 2.5 GHz](doc/plots/compression.png)

The real-number model (rtl/pa_model.sv) is a complex-baseband AM-AM and AM-PM table model. The model bench fits it to a stepped tone on the trimmed transistors at the same corner, runs its own tone sweep and the OFDM signal through it in Icarus, and prints the ACPR. doc/tester.rst gives the tester procedure for the trim, and doc/notes_rtl.md the trim logic, its bench and its flow.

signoff/pending lists what is still open. doc/failures.rst has the design failures met on the way, and doc/design_review.rst the review findings and what covers each.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at ss and -40 C, at ff and 85 C with 1.62 V, and with resistors and capacitors at the opposite extreme to the transistors, and the DAC transfer of all 32 codes at the slow-cold crossing. doc/crossings.rst records the last run, at 86e5390, with every block extracted. Two figures miss their block budget there: the replica's systematic share at one crossing (-0.45% at ff_rc_high against 0.4%) and the preamp's gain into pa_core's extracted gate at two (4.85 dB at ff_hot_low and 5.84 dB at ss_rc_low against 6 dB). Both are listed in signoff/pending with the attempts made.

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, Magic, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Yosys, KLayout and the SKY130 kit under $PDK_ROOT. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

```
make layout      # every drawn block's GDS and the merged extractions, in build/layout
make trimtone    # the power-up trim, then a 2.5 GHz tone through the trimmed driver, at tt
make model       # the model bench at ss: tone sweep on the transistors, the model fitted, OFDM through it
make logic       # the trim logic's self-checking bench and reset test in Icarus
make flow        # the trim logic through the OpenROAD flow, with slack at the slow and fast corners
make test        # pytest: measurements, the model, the logic bench, the generated schematics
make plots RUN=… # the datasheet plots from the last whole signoff run, and the layout picture
make crossings   # the shortest bench of each block at the crossings, a record outside CI
make lowstep     # the low gain step's compression, model and gain settling at every corner, a record outside CI
make twotone     # a two-tone at ss on the transistors and through the model, a record outside CI
```

`make signoff` runs the six block configurations and the whole driver at every corner, and `.ci/run` does the whole CI job from a clean tree, with the block configurations on one core each beside the whole driver.

## Bench run times

Elapsed time of one run of each whole-driver bench inside the CI run at 75a18e8, from the file times of its run folder (median where there are several), with eight runs at once on 8 cores and the block configurations beside them at first. Every run holds every block extracted and has one ngspice thread. The figures move with the load: one trim run at tt alone took 113 to 160 s of CPU on different occasions on this machine, so they are a guide to where CI spends its time, not a benchmark.

| Bench | Elapsed a run | Runs in a whole signoff run |
|---|---|---|
| trim | 110 s | 3 nominal and 150 mismatch (60 of them at ff with 1.62 V, 0 and 27 C) |
| compression | 421 s | 3 |
| model | 585 s | 2 (tt and ss), and once more for its planted fault |
| restart | 286 s | 3 |
| trimtone | 137 s | 3 |
| idle | 109 s | 3 |
| sparam, sparam_schematic | 113 s and 104 s | 3 each |
| flow | 91 s | 1 |
| buffer_loop | 6.0 s | 3 |
| comparator, replica | 2.7 s and 1.0 s | 30 mismatch samples each |
| pwell | 1.3 s | 1 (ff at 85 C) |
| logic | 0.5 s | 1, and once more for each of its two planted faults |

In that run the whole driver's benches took 2828 s and its planted faults 460 s; in the CI run at 3cedf1b, before the fast low-supply samples, they took 2115 s and 550 s. The trim runs grew from 940 to 1170 ns of simulated time and the restart runs from 1360 to 2680 ns with the modes (doc/failures.rst, Main current read before it had settled), and the idle bench now runs at every corner for the low step's rows. In the CI run at c81096d, before the modes, the same kind of count gave 60 s a trim run, 98 s a restart run and 1299 s for the benches. signoff starts the benches in the order of the rows that name them, not of the configuration, so the model bench, named by the ACPR rows, starts after the last trim run. Every bench that holds the co-simulated search runs with `set xtrtol=7`. ngspice otherwise lowers its truncation-error tolerance to 1 whenever an XSPICE device is present, which made a trim run 2.5 times slower for a change of 0.003% in the trimmed current (doc/failures.rst). In single trim runs at tt on working copies, signoff's own extraction of the preamp took 85 s of CPU against 63 s with its merged one, the mirror's 87 against 67 s, and the merged comparator with its dummy units left out 75 against 84 s.
