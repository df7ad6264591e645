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

Every figure below comes from one run of `signoff run signoff/cumbodytrim.toml` at commit 4fa4af5 on the schematics with estimated wire loads (nothing is drawn yet). Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high R and C) and ff (1.98 V, -40 C, low R and C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| S21, 2.3 to 2.7 GHz, worst | at least 13 dB | 23.40 | 22.40 | 24.82 | met |
| OP1dB at 2.5 GHz | at least 7 dBm | 8.40 | 4.11 | 8.90 | missed at ss |
| S11, 2.3 to 2.7 GHz, worst | at most -8 dB | -14.01 | -10.50 | -24.78 | met |
| mu, 0.1 to 10 GHz | at least 1 | 1.0001 | 1.0001 | 1.0001 | met |
| Iq error after trim | at most 6% | 0.00 | 1.18 | 0.44 | met |
| Iq error after trim, 30 mismatch samples a corner | at most 6% | | | | met, worst 4.34% (ff) |
| Iq error at mid-code before trim, 90 samples (printed) | | | | | -18.6% to +13.3% |
| Clock cycles from start to DONE | at most 24 | 22.92 | 23.07 | 22.87 | met |
| Replica ratio error, 3 sigma of 30 samples | within 3% | -3.68 to +1.94 | | | missed at tt |
| Comparator offset, 3 sigma of 30 samples | within 2% | -0.73 to +0.69 | | | met |
| Buffer phase margin, worst of codes 1, 16, 31 | at least 45 deg | 65.3 | 66.8 | 69.5 | met |
| DC power without drive | at most 85 mW | 47.5 | | | met |
| Trim then 2.5 GHz tone, gain | at least 13 dB | 23.97 | 23.09 | 25.13 | met |
| PAE at OP1dB (stretch) | at least 10% | 12.1 | | | met |
| P-well diode current, ff at 85 C, code 31 (printed) | | | | 37.95 uA | |

The trim ended at code 17 at tt, 18 at ss and 14 at ff. The comparator decides in 9.2 ns at a 3 mV overdrive, and the buffer settles a half-scale step in 21 ns at tt (25 ns at ss). The model, logic bench and flow rows are not built yet. signoff/pending lists every open row and part with its reason, and doc/failures.rst has the design failures met on the way.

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

The whole `signoff run` took 17.6 minutes on 8 cores (135 CPU minutes).
