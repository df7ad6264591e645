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

pa_core, the output stage with its replica, is drawn by one Magic script, layout/pa_core.tcl, from the kit's own device generators. The 20 main and 20 replica CS units (50 um in ten 5 um fingers each) form one array in one p-well inside one deep n-well, with the replica in columns that share the array's centroid, dummy rows and dummy end fingers, two p-well tap rows and an n-well ring tied to VDD. The 68 thick-oxide cascode units (30 main, 38 replica) form a second array in the substrate p-well beside it, and the three MIM bypasses are arrays of kit units. The cell is 211.4 x 292.7 um.

![pa_core layout](doc/plots/pa_core_layout.png)

The picture is drawn from the built GDS by scripts/plot_layout.py. The p-well to deep n-well junction (2536 um2, 203 um), which Magic does not extract, sits beside the instance in the top cell.

`signoff run signoff/pa_core.toml` (kind analog) checks the drawn block alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction, the replica ratio row on signoff's own extraction (a device a finger), and a planted LVS fault. The whole-driver configuration runs pa_core from Magic's extraction with the fingers of each unit merged into one device of ten fingers, because signoff's extraction made one trim run six times slower (doc/failures.rst).

## Results

Every figure below comes from one run of `signoff run signoff/pa_core.toml` and `signoff run signoff/cumbodytrim.toml` at commit 171feaf. In the whole-driver rows pa_core is its extracted layout and every other block is its schematic with estimated wire loads. mu_schematic keeps pa_core on its schematic. Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| S21, 2.3 to 2.7 GHz, worst | at least 13 dB | 21.22 | 19.95 | 23.70 | extracted | met |
| OP1dB at 2.5 GHz | at least 7 dBm | 10.91 | 7.76 | 9.47 | extracted | met |
| S11, 2.3 to 2.7 GHz, worst | at most -8 dB | -13.40 | -10.09 | -24.11 | extracted | met |
| mu, 0.1 to 10 GHz, at the board ports | at least 1 | 1.0001 | 1.0001 | 1.0001 | extracted | met |
| mu, 0.1 to 10 GHz, at the board ports | at least 1 | 1.0001 | 1.0001 | 1.0001 | schematic | met |
| Iq error after trim | at most 6% | 0.89 | 1.15 | 0.35 | extracted | met |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | 1.87 | 2.01 | 3.31 | extracted | met, worst of each corner |
| Iq error at mid-code before trim, 30 samples a corner (printed) | | -12.3 to +7.1 | -23.5 to -5.9 | +3.3 to +29.1 | extracted | |
| Clock cycles from start to DONE | at most 24 | 22.92 | 23.07 | 22.87 | extracted | met |
| Replica ratio error, 3 sigma of 30 samples (whole driver) | within 3% | -1.52 to +1.61 | | | extracted, merged units | met |
| Replica ratio error, 3 sigma of 30 samples (pa_core alone) | within 3% | -1.66 to +1.81 | | | extracted, a device a finger | met |
| Comparator offset, 3 sigma of 30 samples | within 2% | -0.67 to +0.76 | | | schematic | met |
| Buffer phase margin, worst of codes 1, 16, 31 | at least 45 deg | 68.7 | 70.1 | 69.8 | extracted | met |
| DC power without drive | at most 85 mW | 69.14 | | | extracted | met |
| Trim then 2.5 GHz tone, gain | at least 13 dB | 22.22 | 21.12 | 24.43 | extracted | met |
| PAE at OP1dB (stretch) | at least 10% | 12.39 | | | extracted | met |
| S11 (stretch) | at most -10 dB | -13.40 | -10.09 | -24.11 | extracted | met |
| P-well forward current, ff at 85 C, code 31 (printed) | | | | 3.80 uA | extracted | |

"Extracted" means that pa_core runs from its extracted layout while the other blocks stay schematic. The comparator offset row holds no pa_core. The second mu row is the same bench on pa_core's schematic (mu_schematic).

The trim ended at code 15 at tt, 17 at ss and 9 at ff, from untrimmed errors of -1.0%, -13.0% and +18.3%. In the same run the buffer settled a half-scale step in 20.1 ns at tt, 25.1 ns at ss and 14.3 ns at ff. The compression bench put the peak cascode VDS at 2.99 V and its VGD at 1.87 V at ff, and the p-well ripple at OP1dB at 24 to 31 mV.

Extraction costs the driver about 3.5 dB of S21 at ss: the sparam_schematic bench of the same run, with pa_core on its schematic, gave 24.36, 23.41 and 26.37 dB at tt, ss and ff. OP1dB at ss was 9.48 dBm on the 1:2 schematic in a compression run at c3b5906, against 7.76 dBm extracted here. The sparam bench also prints the bare core's own mu between 50 ohm ports, with the drain fed through an ideal bench bias tee. With pa_core on its schematic it stays above 1 (1.034, 1.032 and 1.037 at 10 GHz at tt, ss and ff in the same run), but on the extracted layout it falls to 0.982 at 5.8 GHz at tt, 0.976 at 4.4 GHz at ss and 0.988 at 8.1 GHz at ff. The board-plane row is met, and this shortfall is listed in signoff/pending.

The forward-biased p-well is also the base of a vertical NPN, whose emitter is the n+ in the p-well and whose collector is the deep n-well at VDD. The pwell bench estimates it with the kit's npn_05v5 over the drawn 980 um2 of n+ and prints its collector current: 0.11 uA at ff, 85 C and code 31, which is what it adds to the supply current there. The estimate sits in that bench only, since its junctions repeat those already modelled in the top cell.

The model, logic bench and flow rows are not built yet. signoff/pending lists every open row and part with its reason, doc/failures.rst has the design failures met on the way, and doc/design_review.rst the review findings and what covers each.

![Compression at 2.5 GHz](doc/plots/compression.png)

The plot is drawn by scripts/plot_compression.py from the compression runs of the same signoff run, with pa_core extracted.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at ss and -40 C, at ff and 85 C with 1.62 V, and with resistors and capacitors at the opposite extreme to the transistors, and the DAC transfer of all 32 codes at the slow-cold crossing. doc/crossings.rst records the last run. Four figures miss their block budgets there: the preamp's gain into the CS gate (5.37 and 5.90 dB against 6 dB) and the replica's systematic share (+0.52% and -0.67% against 0.4%). Both are listed in signoff/pending.

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, Magic, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog and the SKY130 kit under $PDK_ROOT. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

```
make layout      # pa_core's GDS and its merged extraction, in build/layout
make trimtone    # the power-up trim, then a 2.5 GHz tone through the trimmed driver, at tt
make test        # pytest: measurements, the trim search against a delayed comparator, generated schematics
make crossings   # the shortest bench of each block at the crossings, a record outside CI
```

`make signoff` runs both configurations at every corner, and `.ci/run` does the whole CI job from a clean tree.

## Bench run times

CPU time of one run at tt on this machine at commit 171feaf, measured with `/usr/bin/time` around `signoff sim` (one ngspice thread, pa_core extracted, eleven runs at once on 8 cores).

| Bench | CPU time | Runs in a whole signoff run |
|---|---|---|
| trim | 125 s | 3 nominal and 90 mismatch |
| trimtone | 130 s | 3 |
| sparam, sparam_schematic | 133 s each | 3 each |
| compression | 307 s | 3 |
| idle | 128 s | 1 |
| replica | 8.5 s | 30 mismatch at tt |
| comparator | 2.1 s | 30 mismatch at tt |
| buffer_loop | 12.0 s | 3 |
| pwell | 8.2 s | 1 (ff at 85 C) |
| replica of pa_core alone | 10.4 s | 30 mismatch at tt |

The whole `signoff run signoff/cumbodytrim.toml` at 171feaf took 38.1 minutes on 8 cores (281 CPU minutes), and `signoff run signoff/pa_core.toml` 44 s. A whole `.ci/run` in a clean clone at bc556fa took 34.9 minutes with nothing else running, so CI runs past its 30-minute aim. The trim run took 70 s in the first landing. Timed one after the other at 7543b04, it took 125 s with pa_core extracted and 124 s with pa_core's schematic, so the growth comes from the circuit and not from the extraction. signoff's own extraction, a device a finger, took 431 s for one trim run, which is why the whole driver runs the merged extraction.
