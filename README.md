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

The leaf cells are xschem schematics in xschem/, the top cell is hand-written SPICE in spice/cumbodytrim.spice, and the trim search is SystemVerilog in rtl/. The off-chip matches and the drain feed are lumped models in benches/board.inc, each element with Q = 10 at 2.5 GHz.

## Layout

Every analog block is drawn by its own short Magic script in layout/, from the kit's device generators with straight straps, and layout/draw.tcl holds the few helpers that the scripts share. The top cell is still hand SPICE, so the routes between blocks keep their estimates there.

![The six drawn blocks](doc/plots/layout.png)

| Block | Size (um) | Matching as drawn | Its own rows (signoff/CELL.toml) |
|---|---|---|---|
| pa_core | 283.6 x 260.1 | 20 main and 20 replica CS units in one deep n-well, rows M R R M and R M M R, halves A and B alternating by row, A, B and the replica on the array's centroid; 68 thick-oxide cascode units in columns of one kind | replica ratio, 3 sigma of 30 samples |
| preamp | 60.5 x 89.7 | guard rings on both transistors, RF on metal 4 and 5 | gain into a load of kit devices equal to the drawn CS gate, 2.7 GHz |
| bias_mirror | 125.0 x 132.5 | reference and ICMP copy ABBA with end dummies in one long-L row | ICMP copy error, nominal and 3 sigma of 30 samples |
| trim_comparator | 111.5 x 167.0 | R_rep and R_ref from one 11 x 11 array of equal units with a dummy ring, Kelvin sense lines, input pair ABBA | offset (locked), decision delay |
| bb_ladder | 117.6 x 27.5 | string as one row of equal units with end dummies | full scale and monotonicity |
| bb_buffer | 306.8 x 35.2 | input pair ABBA with dummies in its own n-well | phase margin on the p-well load (locked), half-scale settling |

Each block's configuration runs DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction and the block's rows on signoff's own extraction, with a bench that holds that block and kit devices only. pa_core's also plants a layout fault (a replica gate strapped to GATE). doc/layout.rst gives the matching, the current density of pa_core's straps at the absolute maximum input (-6 dBm available) and the metal resistance of every path that sets the trimmed current.

The whole driver runs every block's extraction and the kit's logic cells on their own extracted layouts. signoff's own extraction writes a device a finger, which made a trim run six times slower with pa_core, so for every block but the ladder the whole driver takes Magic's extraction with the fingers of each unit (pa_core) or of each transistor (the others) merged, written by the block's own script, through signoff's `extracted` key. The ladder, whose devices have one finger each, runs signoff's own. Capacitance-only extraction shows no metal resistance. The one difference in metal between the main stage's source path and the replica's (0.09 mV at 16 mA, after the collectors were drawn to equal lengths) is carried as a resistor in the top cell, and doc/layout.rst gives the paths inside the blocks, which a top-cell resistor can't reach, with their estimated effect. The p-well to deep n-well junction, which Magic does not extract, sits beside pa_core in the top cell.

## Results

A whole `.ci/run` in a clean clone at commit 596a47c, with an empty HOME, ended with exit status 0 in 2411 s (40.2 minutes) on 8 cores: the build, 82 pytest tests, `signoff run signoff/cumbodytrim.toml` (SIGNOFF PASS, 27 of 27 rows, 3 of 3 planted faults) and the six block configurations (each SIGNOFF PASS). Every whole-driver row there is on the extracted blocks, and signoff notes no bench as simulated without a layout except sparam_schematic, the bench of the specification's schematic mu row, which holds renamed copies of every block's schematic on purpose. doc/datasheet.rst has every figure of that run with the plots drawn from it by scripts/plot_datasheet.py. The main figures:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| OP1dB at 2.5 GHz | at least 7 dBm | 7.93 dBm | ss | extracted |
| S21, 2.3 to 2.7 GHz | at least 13 dB | 21.19 dB | ss | extracted |
| S11, 2.3 to 2.7 GHz | at most -8 dB | -10.71 dB | ss | extracted |
| mu at the board ports, 0.1 to 10 GHz | at least 1 | 1.0001 | every corner | extracted, and every block's schematic |
| mu of the bare core between 50 ohm ports, 0.1 to 10 GHz | at least 1 | 1.0117 | ss | extracted |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | 2.28% | ff | extracted |
| Clock cycles from a TRIM edge at the worst phase to DONE | at most 24 | 23.56 | ss | extracted |
| DC power without drive | at most 85 mW | 78.16 mW | tt | extracted |
| ACPR, 20 MHz OFDM at 6 dB below OP1dB | at most -30 dBc | -38.52 dBc | ss | model |
| Model OP1dB against the transistors | within 1 dB | 0.072 dB | tt | model |
| Trim logic bench failures, unknowns after reset | 0 | 0, 0 | | RTL in Icarus |
| Trim logic routing violations, worst setup and hold slack | 0, at least 0 | 0, 4.99 ns, 0.11 ns | slow and fast | routed netlist |

The blocks' own rows in the same CI run, each on signoff's extraction of that block alone:

| Block | Row | Limit | Worst | Corner |
|---|---|---|---|---|
| pa_core | replica ratio error, 3 sigma of 30 samples | within 3% | -1.71 to +2.05% | tt |
| preamp | gain into the drawn CS gate's load at 2.7 GHz | at least 6 dB | 7.15 dB | ss |
| bias_mirror | ICMP copy error, 3 sigma of 30 samples | within 1% | -0.32 to +0.36% | tt |
| trim_comparator | offset, 3 sigma of 30 samples | within 2% | -0.40 to +0.50% | tt |
| trim_comparator | decision delay at 3 mV of overdrive | at most 25 ns | 16.81 ns | ss |
| bb_ladder | full scale, monotonic | at most 0.4 V, 1 | 0.390 V, 1 | ss |
| bb_buffer | phase margin on the p-well load | at least 45 deg | 70.84 deg | tt |
| bb_buffer | half-scale settling to 1/8 LSB | at most 35 ns | 24.59 ns | ss |

With every block drawn, OP1dB at ss is 7.93 dBm, against 7.76 dBm with only pa_core drawn (CI run at 98d0906). The drawn preamp alone took S21 at ss from 21.14 to 20.14 dB and S11 from -11.10 to -9.25 dB in a scratch run, and the preamp's VBN bias, raised from 100 to 150 uA so that it holds its 6 dB budget into pa_core's extracted gate at every CI corner, brought them to 21.19 and -10.71 dB. The clean-clone CI run at c81096d, with the bias at 130 uA, took 1722 s (28.7 minutes); the run at 596a47c, whose benches are the same, took 40.2 minutes because every run was slower on this machine that day (a trim run 88 s against 60 s), and a third at b72e0aa, with documents changed since, took 32.3 minutes with every configuration SIGNOFF PASS, so CI's 30-minute aim is listed in signoff/pending. doc/failures.rst has the steps.

All four planted faults were caught in those runs: R_ref one unit short in the comparator's schematic and layout alike (iq_trimmed, 11.7% at ff), the VCAS divider's lower resistor a tenth of its length in the mirror's schematic and layout alike (model_op1db_slow, 4.82 dBm), the comparator captured on the rising edge (logic_bench, 318 failures) and a replica gate strapped to GATE in pa_core's layout (its LVS).

![Compression at 2.5 GHz](doc/plots/compression.png)

The real-number model (rtl/pa_model.sv) is a complex-baseband AM-AM and AM-PM table model. The model bench fits it to a stepped tone on the trimmed transistors at the same corner, runs its own tone sweep and the OFDM signal through it in Icarus, and prints the ACPR. doc/tester.rst gives the tester procedure for the trim, and doc/notes_rtl.md the trim logic, its bench and its flow.

signoff/pending lists what is still open. doc/failures.rst has the design failures met on the way, and doc/design_review.rst the review findings and what covers each.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at ss and -40 C, at ff and 85 C with 1.62 V, and with resistors and capacitors at the opposite extreme to the transistors, and the DAC transfer of all 32 codes at the slow-cold crossing. doc/crossings.rst records the last run, at 11b0ff3. Two figures miss their block budget there, the replica's systematic share (+0.52% at ff_hot_low and -0.67% at ff_rc_high against 0.4%), and they are listed in signoff/pending with the attempts made. The preamp's gain into the CS gate, which missed at two crossings before its NMOS was widened, now holds 6.39 dB at the worst one.

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, Magic, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Yosys, KLayout and the SKY130 kit under $PDK_ROOT. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

```
make layout      # every drawn block's GDS and the merged extractions, in build/layout
make trimtone    # the power-up trim, then a 2.5 GHz tone through the trimmed driver, at tt
make model       # the model bench at ss: tone sweep on the transistors, the model fitted, OFDM through it
make logic       # the trim logic's self-checking bench and reset test in Icarus
make flow        # the trim logic through the OpenROAD flow, with slack at the slow and fast corners
make test        # pytest: measurements, the model, the logic bench, generated schematics
make plots RUN=… # the datasheet plots from the last whole signoff run, and the layout picture
make crossings   # the shortest bench of each block at the crossings, a record outside CI
```

`make signoff` runs the six block configurations and the whole driver at every corner, and `.ci/run` does the whole CI job from a clean tree, with the block configurations on one core each beside the whole driver.

## Bench run times

Elapsed time of one run of each whole-driver bench inside the CI run at c81096d, from the file times of its run folder, with eight runs at once on 8 cores and the block configurations beside them at first. Every run holds every block extracted and has one ngspice thread. The figures move with the load: one trim run at tt alone took 113 to 160 s of CPU on different occasions on this machine, so they are a guide to where CI spends its time, not a benchmark.

| Bench | Elapsed a run | Runs in a whole signoff run |
|---|---|---|
| trim | 60 s | 3 nominal and 90 mismatch |
| compression | 352 s | 3 |
| model | 368 s | 2 (tt and ss), and once more for its planted fault |
| restart | 98 s | 3 |
| trimtone | 93 s | 3 |
| sparam, sparam_schematic | 89 s and 75 s | 3 each |
| idle | 67 s | 1 |
| flow | 82 s | 1 |
| buffer_loop | 5.2 s | 3 |
| comparator, replica | 1.8 s and 0.6 s | 30 mismatch samples each |
| pwell | 0.9 s | 1 (ff at 85 C) |
| logic | 0.3 s | 1 |

In that run the whole driver's benches took 1299 s and its planted faults 379 s, and the block configurations ran beside them (pa_core's the longest, with DRC, LVS, its replica row and its layout fault). In the CI run at 596a47c the same benches took 1854 s and the faults 500 s, with a trim run at 88 s, a compression run at 533 s and a model run at 496 s. signoff started the benches in the order of the rows that name them, not of the configuration, so the model bench, named by the ACPR rows, started after the last trim run in both, and its planted fault's model run is the longest of the faults. Every bench that holds the co-simulated search runs with `set xtrtol=7`. ngspice otherwise lowers its truncation-error tolerance to 1 whenever an XSPICE device is present, which made a trim run 2.5 times slower for a change of 0.003% in the trimmed current (doc/failures.rst). In single trim runs at tt on working copies, signoff's own extraction of the preamp took 85 s of CPU against 63 s with its merged one, the mirror's 87 against 67 s, and the merged comparator with its dummy units left out 75 against 84 s.
