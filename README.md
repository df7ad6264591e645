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

## Output stage layout

pa_core, the output stage with its replica, is drawn by one Magic script, layout/pa_core.tcl, from the kit's own device generators. The 20 main and 20 replica CS units (50 um in ten 5 um fingers, each on its own diffusion) form one array in one p-well inside one deep n-well. Its rows alternate M R R M and R M M R, the main units are two halves A and B that alternate by row within each column, and A, B and the replica each keep the array's centroid. Each unit's drain and source go to metal 4 straps along its row, which leave the array on both sides. The 68 thick-oxide cascode units (15 for A, 15 for B, 38 for the replica) are columns of one kind in the substrate p-well, with OUT leaving upward on metal 4 and the sources downward on metal 3. Each half's cascode gates reach their own MIM bypass through a 5 ohm metal 2 resistor, which keeps the bare core stable between 50 ohm ports. The cell is 283.6 x 260.1 um.

![pa_core layout](doc/plots/pa_core_layout.png)

The picture is drawn from the built GDS by scripts/plot_layout.py. doc/layout.rst gives the matching, the current density of every strap at the absolute maximum input (-6 dBm available) and the metal resistance of the source and drain paths. pa_core has separate ports for A's, B's and the replica's cascode gate feeds (VCAS, VCAS_B, VCAS_REP) and for the replica's sources (VSS_REP), which the top cell ties to VCAS and VSS. The p-well to deep n-well junction (2536 um2, 203 um), which Magic does not extract, sits beside the instance in the top cell.

`signoff run signoff/pa_core.toml` (kind analog) checks the drawn block alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, the replica ratio row on signoff's own extraction (a device a finger), and a planted LVS fault. The whole-driver configuration runs pa_core from Magic's extraction with the fingers of each unit merged into one device of ten fingers, because signoff's extraction made one trim run six times slower (doc/failures.rst).

The other five analog blocks are not drawn yet. Their locked limits files are copied into signoff/, and signoff/pending lists each of them.

## Results

A whole `.ci/run` in a clean clone at commit 98d0906 ran `signoff run signoff/cumbodytrim.toml`, which ended SIGNOFF PASS with pa_core on its extracted layout and every other block on its schematic, and `signoff run signoff/pa_core.toml`, which ended SIGNOFF PASS on the drawn block alone. signoff notes a bench that holds any undrawn block as a schematic figure, so every whole-driver figure below is a schematic one with pa_core extracted inside it. doc/datasheet.rst has every figure of those runs with its source, and the plots drawn from them by scripts/plot_datasheet.py. The main figures:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| OP1dB at 2.5 GHz | at least 7 dBm | 7.76 dBm | ss | schematic, pa_core extracted |
| S21, 2.3 to 2.7 GHz | at least 13 dB | 21.11 dB | ss | schematic, pa_core extracted |
| S11, 2.3 to 2.7 GHz | at most -8 dB | -11.29 dB | ss | schematic, pa_core extracted |
| mu at the board ports, 0.1 to 10 GHz | at least 1 | 1.0001 | every corner | schematic, pa_core extracted and its schematic |
| mu of the bare core between 50 ohm ports, 0.1 to 10 GHz | at least 1 | 1.0130 | ss | schematic, pa_core extracted |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | 3.19% | ff | schematic, pa_core extracted |
| Clock cycles from a TRIM edge at the worst phase to DONE | at most 24 | 23.55 | ss | schematic, pa_core extracted |
| DC power without drive | at most 85 mW | 71.87 mW | tt | schematic, pa_core extracted |
| Replica ratio error, 3 sigma of 30 samples, pa_core alone | within 3% | -1.71 to +2.05% | tt | extracted |
| ACPR, 20 MHz OFDM at 6 dB below OP1dB | at most -30 dBc | -38.63 dBc | ss | model |
| Model OP1dB against the transistors | within 1 dB | 0.070 dB | tt | model |
| Trim logic bench failures, unknowns after reset | 0 | 0, 0 | | RTL in Icarus |
| Trim logic routing violations, worst setup and hold slack | 0, at least 0 | 0, 4.99 ns, 0.11 ns | slow and fast | routed netlist |

The redraw of the output stage raised OP1dB at ss from 7.76 to 8.52 dBm (a sparam and compression run on a copy of 04e5d2f), and the 5 ohm damping in each half's cascode gate bypass, which takes the bare core's mu from 0.986 to 1.013 at ss, took it back to 7.76 dBm. doc/failures.rst has the steps.

All four planted faults were caught in those runs: a short R_ref string in the comparator (iq_trimmed, 11.5% at ss), a VCAS divider resistor missing a zero (model_op1db_slow, 4.61 dBm), the comparator captured on the rising edge (logic_bench, 318 failures) and a replica gate strapped to GATE in the layout (lvs of pa_core).

![Compression at 2.5 GHz](doc/plots/compression.png)

The real-number model (rtl/pa_model.sv) is a complex-baseband AM-AM and AM-PM table model. The model bench fits it to a stepped tone on the trimmed transistors at the same corner, runs its own tone sweep and the OFDM signal through it in Icarus, and prints the ACPR. doc/tester.rst gives the tester procedure for the trim, and doc/notes_rtl.md the trim logic, its bench and its flow.

signoff/pending lists what is still open: the five analog blocks that are not drawn yet, and the replica's systematic share at two crossings outside CI, with the attempts made, from the output stage as drawn before its redraw. doc/failures.rst has the design failures met on the way, and doc/design_review.rst the review findings and what covers each.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at ss and -40 C, at ff and 85 C with 1.62 V, and with resistors and capacitors at the opposite extreme to the transistors, and the DAC transfer of all 32 codes at the slow-cold crossing. doc/crossings.rst records the last run, at 11b0ff3. Two figures miss their block budget there, the replica's systematic share (+0.52% at ff_hot_low and -0.67% at ff_rc_high against 0.4%), and they are listed in signoff/pending with the attempts made. The preamp's gain into the CS gate, which missed at two crossings before its NMOS was widened, now holds 6.39 dB at the worst one.

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, Magic, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Yosys, KLayout and the SKY130 kit under $PDK_ROOT. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

```
make layout      # pa_core's GDS and its merged extraction, in build/layout
make trimtone    # the power-up trim, then a 2.5 GHz tone through the trimmed driver, at tt
make model       # the model bench at ss: tone sweep on the transistors, the model fitted, OFDM through it
make logic       # the trim logic's self-checking bench and reset test in Icarus
make flow        # the trim logic through the OpenROAD flow, with slack at the slow and fast corners
make test        # pytest: measurements, the model, the logic bench, generated schematics
make plots RUN=… # the datasheet plots from the last whole signoff run
make crossings   # the shortest bench of each block at the crossings, a record outside CI
```

`make signoff` runs both configurations at every corner, and `.ci/run` does the whole CI job from a clean tree.

## Bench run times

CPU time (user and system) of one run on this machine at commit 98d0906, measured with `/usr/bin/time` around `signoff sim` at tt (pwell at ff), with one ngspice thread, pa_core extracted and eleven runs at once on 8 cores; model, logic, flow and pa_core's replica ran after them, four at a time at most.

| Bench | CPU time | Runs in a whole signoff run |
|---|---|---|
| trim | 59 s | 3 nominal and 90 mismatch |
| restart | 75 s | 3 |
| trimtone | 71 s | 3 |
| sparam, sparam_schematic | 61 s and 52 s | 3 each |
| compression | 238 s | 3 |
| model | 238 s | 2 (tt and ss), and once more for its planted fault |
| idle | 61 s | 1 |
| buffer_loop | 15 s | 3 |
| replica, comparator | 11.6 s and 2.5 s | 30 mismatch samples each |
| pwell | 11.4 s | 1 (ff at 85 C) |
| logic | 1.1 s | 1 |
| flow | 81 s | 1 |
| replica of pa_core alone | 12.7 s | 30 mismatch samples |

Every bench that holds the co-simulated search runs with `set xtrtol=7`. ngspice otherwise lowers its truncation-error tolerance to 1 whenever an XSPICE device is present, which made a trim run 2.5 times slower for a change of 0.003% in the trimmed current (doc/failures.rst). The whole `signoff run signoff/cumbodytrim.toml` at 1466ab8 took 21.8 minutes on 8 cores, 16.7 of them for the benches and 5.1 for the three planted faults, of which the model fault's tone run at ss is the longest. signoff's own extraction of pa_core, a device a finger, took 431 s for one trim run at 7543b04 (before xtrtol), which is why the whole driver runs the merged extraction.

A whole `.ci/run` in a fresh clone of 98d0906 beside the project folder, with an empty HOME on an otherwise idle machine of 8 cores, took 20.5 minutes (1232 s) and ended with exit status 0: the build, 82 pytest tests, `signoff run signoff/cumbodytrim.toml` (SIGNOFF PASS; benches 925 s, three planted faults 244 s) and `signoff run signoff/pa_core.toml` (SIGNOFF PASS).
