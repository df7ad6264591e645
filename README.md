cumbodytrim
===========

cumbodytrim is a two-stage class AB PA driver hard macro in SKY130 for 2.3 to 2.7 GHz (LTE band 40, 5G n41, 802.11n and Bluetooth). A current-reuse preamplifier drives a cascoded common-source output stage into 50 ohm through off-chip L-matches. The output NMOS sit in a p-well (PW) inside a deep n-well, and their quiescent current is trimmed to 16 mA by forward body bias. A 5-bit resistor-string DAC and a Miller buffer set PW between 0 and 0.4 V, and a successive-approximation search compares a 1:4 replica of the output stage with the bench reference current at power-up or on a tester command.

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

## Results

Every figure in the table comes from one run of `signoff run signoff/cumbodytrim.toml` at commit 88178b5, on the schematics with estimated wire loads (nothing is drawn yet). Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| S21, 2.3 to 2.7 GHz, worst | at least 13 dB | 24.15 | 23.14 | 26.17 | met |
| OP1dB at 2.5 GHz | at least 7 dBm | 11.86 | 9.26 | 10.91 | met |
| S11, 2.3 to 2.7 GHz, worst | at most -8 dB | -15.47 | -11.27 | -23.18 | met |
| mu, 0.1 to 10 GHz | at least 1 | 1.0001 | 1.0001 | 1.0001 | met |
| Iq error after trim | at most 6% | 0.71 | 1.29 | 0.78 | met |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | | | | met, worst 4.46% (ff) |
| Iq error at mid-code before trim, 90 samples (printed) | | | | | -19.3% to +26.7% |
| Clock cycles from start to DONE | at most 24 | 22.92 | 23.07 | 22.87 | met |
| Replica ratio error, 3 sigma of 30 samples | within 3% | -3.66 to +2.01 | | | missed |
| Comparator offset, 3 sigma of 30 samples | within 2% | -0.73 to +0.69 | | | met |
| Buffer phase margin, worst of codes 1, 16, 31 | at least 45 deg | 65.5 | 67.1 | 69.6 | met |
| DC power without drive | at most 85 mW | 47.8 | | | met |
| Trim then 2.5 GHz tone, gain | at least 13 dB | 24.83 | 23.97 | 26.60 | met |
| PAE at OP1dB (stretch) | at least 10% | 21.2 | | | met |
| S11 (stretch) | at most -10 dB | -15.47 | -11.27 | -23.18 | met |
| P-well diode current, ff at 85 C, code 31 (printed) | | | | 37.95 uA | |

The trim ended at code 16 at tt, 18 at ss and 10 at ff. In the same run the buffer settled a half-scale step in 20.9 ns at tt and 25.2 ns at ss, and the compression bench put the peak cascode VDS at 2.88 V and its VGD at 1.86 V at ff. A nominal comparator run (`signoff sim signoff/cumbodytrim.toml comparator --samples 0`, same commit) gave a decision delay at 3 mV of overdrive of 9.2 ns at tt, 11.0 ns at ss and 7.6 ns at ff. The replica reads 1.0% low at tt in the nominal replica run, which is most of the replica ratio miss. The model, logic bench and flow rows are not built yet. signoff/pending lists every open row and part with its reason, and doc/failures.rst has the design failures met on the way.

![Compression at 2.5 GHz](doc/plots/compression.png)

The plot is drawn by scripts/plot_compression.py from the compression runs of the same signoff run.

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with xschem, ngspice 45 with its vlnggen script, Verilator, Icarus Verilog and the SKY130 kit under $PDK_ROOT. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

```
make trimtone    # the power-up trim, then a 2.5 GHz tone through the trimmed driver, at tt
make test        # pytest: measurements, the trim search against a delayed comparator, generated schematics
```

`make signoff` runs every row at every corner, and `.ci/run` does the whole CI job from a clean tree.

## Bench run times

CPU time of one run at tt on this machine, measured with `/usr/bin/time` around `signoff sim` (one ngspice thread).

| Bench | CPU time | Runs in a whole signoff run |
|---|---|---|
| trim | 70 s | 3 nominal and 90 mismatch |
| trimtone | 76 s | 3 |
| sparam, sparam_schematic | 73 s each | 3 each |
| compression | 176 s | 3 |
| idle | 70 s | 1 |
| replica | 1.2 s | 30 mismatch at tt |
| comparator | 2.1 s | 30 mismatch at tt |
| buffer_loop | 2.9 s | 3 |
| pwell | 1.3 s | 1 (ff at 85 C) |

The whole `signoff run` at commit 88178b5 took 16.2 minutes on 8 cores (124 CPU minutes). The times above were measured at commit 708ae39 and e3c31de, before the cascode change, which does not change the size of the circuit much.
