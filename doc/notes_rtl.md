# Trim logic notes

trim_sar searches the body-bias code MSB first, four clocks a bit. It runs inside ngspice through d_cosim as a Verilator model (`build/rtl/trim_sar_cosim.so`, built by ngspice's vlnggen from rtl/trim_sar_cosim.sv), and the OpenROAD flow synthesises it together with code_override, the RTL twin of the five kit mux2 cells in the top cell.

## Ports

| Port | Dir | Description |
|---|---|---|
| clk | in | 50 MHz trim clock |
| rst_n | in | Asserted asynchronously, released through two flops |
| trim | in | A rising edge restarts the search (two flops and an edge flop) |
| ovr_en | in | Holds the search at code 16 with DONE low (two flops), and its fall restarts it |
| cmp | in | 1 while the replica current is too low, captured by one falling-edge flop |
| code[4:0] | out | 16 in reset and under override, the trim result after DONE |
| done | out | High from the clock after the fifth decision until the next start |

The wrapper trim_sar_cosim packs the ports into one input vector `[clk rst_n trim ovr_en cmp]` and one output vector `[c4 c3 c2 c1 c0 done]`, both MSB first, because vlnggen may reorder separate ports.

## Timing

A trial code is applied at a rising edge, cmp is captured on the falling edge 3.5 clocks later (70 ns) and the decision is taken at the fourth rising edge, where the next trial is applied. Reset and override hold the first trial (code 16) already, so their release costs only the synchroniser. A trim edge needs one more clock for its edge flop.

| Start event | DONE rises on rising edge | Periods after the event |
|---|---|---|
| Reset release | 23rd | 22 to 23 |
| Override fall | 23rd | 22 to 23 |
| Trim edge | 24th | 23 to 24 |

The trim bench measures from the RST_N crossing, about half a clock before the first edge, so it should print done_cycles near 22.5.

The cmp path from the capture flop to the search is a half-cycle path, and the flow must constrain it so.

## Testbench

tests/test_trim_sar.py compiles tests/tb_trim_sar.sv with the design into a temporary folder and runs one case per vvp call. The bench comparator returns cmp = (code <= target) through a 60 ns transport delay, so the correct result equals the target. Every decision is checked against the settled reading of its trial code. A decision that disagrees is counted as stale.

| Test | Checks |
|---|---|
| Targets 1 to 30 | Exact code, DONE on the 23rd edge, five decisions, none stale |
| Stale comparator | tests/cases/stale_cmp.patch on a copy adds a second cmp flop, and some target must then end on a wrong code |
| Reset phase | Release at 20 phases (0 to 19 ns, and within 100 ps either side of a rising edge) |
| Override | Code 16 and DONE low on every clock for 40 clocks after reset release, then a normal search after the fall |
| Trim restart | A new target after DONE, DONE on the 24th edge after the trim edge |
| Runner | A compile error, a missing result line or a garbled field raises |

The whole file runs in about one second.

## d_cosim check

Before the move to Verilator we ran a plain deck with the Icarus image of trim_sar, adc_bridge inputs, dac_bridge outputs, the code turned into a voltage and a comparator behind a 60 ns delay line. Override was held to 300 ns, reset released at 100 ns, and a trim edge came at 1000 ns with a new target.

| Lag | Code after override fall (target 13) | Code after trim (target 21) | Clocks to DONE |
|---|---|---|---|
| 60 ns | 13 | 21 | 22.5 and 23.5 |
| 75 ns | 7 | 24 | 22.5 and 23.5 |

DONE stayed low and the code stayed at 16 under override. The 75 ns run fails as it must, since cmp is read 70 ns after the code change.

## Problems met

- An adc_bridge with in_low below in_high passes an unknown state while the clock crosses the band, and Icarus treats both 0 to X and X to 1 as rising edges. The search then ran at twice the clock rate (DONE after 11.5 clocks), and with the real 67 ns analog delay every decision would be stale. The clock bridge must use in_low equal to in_high (0.5 vdd). The top cell's trim_a2d uses 0.5 vdd for both.
- The Icarus library can be set up only once in an ngspice process, so an operating point or `.sp` after the trim transient saw a logic block with no ports. The Verilator model is built again for each analysis, which is why the top cell uses it.
- d_cosim drives its outputs to 0 until the Verilog first changes them. With rst_n low from time zero, code reads 0 until the first clock edge (10 ns in the benches) and 16 after it. The supply ramp hides this, but a bench that starts the clock late sees code 0 meanwhile.
- In Icarus 13 a `case` on a string variable in the testbench failed at run time with VVP operand errors and took the first branch for every name, so the bench selects its case with `if` on string equality.
- Override is synchronised, so the search can still decide up to two clocks after OVR_EN rises while the analog already sees the override code. DONE can only rise on such a decision if OVR_EN rose within the last half clock before the final capture, and the analog path needs about 60 ns (35 ns settling, 25 ns comparator), far more than 10 ns. Every such search is restarted when OVR_EN falls.
