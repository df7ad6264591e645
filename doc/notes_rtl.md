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
| done | out | High from the edge of the fifth decision until the next start |
| rep_en | out | Replica enable, high in reset, through every search and while OVR_EN is high |

The wrapper trim_sar_cosim packs the ports into one input vector `[clk rst_n trim ovr_en cmp]` and one output vector `[c4 c3 c2 c1 c0 done rep_en]`, both MSB first, because vlnggen may reorder separate ports.

## Timing

A trial code is applied at a rising edge, cmp is captured on the falling edge 3.5 clocks later (70 ns) and the decision is taken at the fourth rising edge, where the next trial is applied. DONE rises on the edge of the fifth decision. Reset and override hold the first trial (code 16) already, so their release costs only the synchroniser. A trim edge needs one more clock for its edge flop.

| Start event | DONE rises on rising edge | Periods after the event |
|---|---|---|
| Reset release | 22nd | 21 to 22 |
| Override fall | 22nd | 21 to 22 |
| Trim edge | 23rd | 22 to 23 |

DONE reaches its pin 8.7 ns after the edge at tt and 11.6 ns at ss, with the benches' 2 pF load on it. The trim bench measures from the RST_N crossing, about half a clock before the first edge, and printed done_cycles = 21.92 at tt (signoff run at 98d0906). The restart bench raises TRIM 0.5 ns after a clock edge once the power-up trim is done, so the edge waits a whole period, and measures from the TRIM crossing.

| Restart bench, signoff run at 98d0906 | tt | ss | ff |
|---|---|---|---|
| done_cycles | 23.41 | 23.55 | 23.36 |
| Code after power-up and after restart | 15, 15 | 17, 17 | 9, 9 |

The cmp path from the capture flop to the search is a half-cycle path. flow/constraint.sdc keeps it timed, with cmp itself constrained against the falling edge.

## Replica enable

The replica needs its 16 mA only while a search runs, so REP_EN switches the replica cascode gate through the break-before-make pair in the top cell. The same signal holds the GAIN_LO latch in the top cell (kit dlxtp, gate on NOT REP_EN), so a gain step cannot reconnect half B while a decision is pending. REP_EN is the OR of NOT DONE, the OVR_EN pin, the OVR_EN synchroniser output and a TRIM term, all flop outputs but the pin.

| Event | REP_EN | Before the first capture |
|---|---|---|
| RST_N low | High at once, without a clock | On since reset |
| TRIM edge | Rises on the edge at which the second synchroniser flop sees TRIM, one clock before the search restarts | 4.5 clocks (90 ns) |
| OVR_EN high | Follows the pin without a clock, then the synchroniser and NOT DONE hold it through the search after the fall | On since OVR_EN rose |
| DONE rises | Falls on the same edge unless OVR_EN is high | |

NOT DONE alone would rise with the restart and leave 70 ns before the first capture, while the replica cascode gate is given 90 ns to settle. The TRIM term is the second synchroniser flop gated by a fourth flop two clocks behind it, so it outlasts the edge flop by a clock and still holds at the edge where DONE falls. With TRIM and OVR_EN each high for at least two clocks, no term falls on an edge where another rises. A shorter OVR_EN pulse lets REP_EN fall with the pin until the synchroniser catches it. A shorter pulse of either kind, or an edge synchronised on the very edge where DONE rises, can give a glitch as short as the skew between two flops. The next capture that a decision uses is then at least 3.5 clocks (70 ns) away, beyond the 60 ns that a GAIN_LO change disturbs.

At a DC operating point d_cosim drives REP_EN to 0, so the replica is off and the GAIN_LO latch is transparent.

## Testbench

The logic bench is `python3 benches/logic/run_logic.py`, started from the project root with SIGNOFF_DIR set to its work folder. It compiles benches/logic/tb_logic.sv and benches/logic/tb_reset.sv with trim_logic in Icarus (`iverilog -g2012`), runs them in vvp and prints `failures` and `reset_unknowns` for the logic rows, and `late_settling_failures` for information. A compile error, a vvp error, or a summary line that is missing or garbled makes it exit non-zero. The whole bench takes well under a second.

tb_logic models the analog loop with three synthetic tables of replica current against code. Each has 16 mA at code 16 and an LSB graded in four segments of eight codes.

| Table | LSB from code 0 to code 31 | Trip point above the target code |
|---|---|---|
| 0 | 1.8, 2.2, 2.6, 3.0% | 1/4 LSB |
| 1 | 2.2, 2.7, 3.2, 3.7% | 1/2 LSB |
| 2 | 3.7, 3.1, 2.4, 1.8% | 3/4 LSB |

cmp is 1 while the current at dac_code is below the trip point, so a correct search lands on the target. A new decision is valid only settle_ns after dac_code or the trip point changes. Until then cmp keeps its old reading where the new code reads the same, and is X where it reads otherwise. The runner runs the bench twice.

| Run | settle_ns | Result |
|---|---|---|
| Budget | 63 | Printed as `failures` |
| Late | 71 | Printed as `late_settling_failures`, and counted as one more failure when it is 0, because the bench then no longer sees a late decision |

A monitor checks the outputs on every falling edge against the edges in the timing table above. Every decision is checked against the settled reading of its own trial code, the code must be 16 from the restart edge to the first decision, DONE must rise exactly on its edge, and the result must hold until the next start. A search that ends on any code but the target, or on code 0 or 31, fails. dac_code must equal ovr_code while OVR_EN is high and code otherwise. Every failure is printed with its time, case and reason.

REP_EN is followed event by event. At every capture that a decision uses it must have been high without a break for at least 80 ns, and it must stay high until DONE rises and fall on that edge. It must be high 0.1 ns after RST_N falls or OVR_EN rises and on every falling edge in reset or under override, and low on every falling edge after DONE while OVR_EN is low.

The bench also holds a model of the top cell's GAIN_LO latch, transparent while REP_EN is low. Reconnecting half B kicks the p-well and the replica drain, so every change at the latch output inverts the comparator for 60 ns, and a capture in that window reads the wrong way. In the GAIN_LO cases GAIN_LO toggles at random phases in about one clock of three, from a seed of its own, and every search must still land on its target, the code that the same search reaches without GAIN_LO edges. In a scratch run with the latch transparent at all times, each of those 24 searches landed on a wrong code.

| Case | Searches | Sequence |
|---|---|---|
| Every target | 90 | Targets 1 to 30 in each table, each after a reset release |
| Override through reset | 8 | OVR_EN held through the release for 40 clocks while ovr_code steps through 0, 31 and random codes, then its fall |
| Override after DONE | 16 | A search, OVR_EN for 40 clocks with a new target, then its fall |
| Override in mid-search | 8 | OVR_EN raised at a random edge of a search for 24 clocks |
| Trim after DONE | 16 | A search, a new target, then a TRIM pulse |
| Trim in mid-search | 8 | A TRIM pulse and a new target at a random edge of a search |
| Reset in mid-search | 8 | RST_N asserted at a random edge of a search for 1 to 4 clocks, with a new target |
| GAIN_LO in power-up | 8 | GAIN_LO edges from reset until after DONE |
| GAIN_LO in a trim restart | 16 | A search, then GAIN_LO edges from 3 to 8 clocks before a TRIM pulse until after DONE |
| GAIN_LO in an override release | 16 | A search, OVR_EN for 24 clocks, and GAIN_LO edges from the middle of the override until after DONE |

Events fall at phases drawn from a fixed seed, a quarter of them within 100 ps after a rising edge and a quarter within 100 ps before one. Under override the code must read 16 from the third edge after OVR_EN rises. After a mid-search TRIM edge the old search runs on for the two synchroniser clocks, so the monitor skips them.

tb_reset holds every input at X from time zero. RST_N is asserted at 57.3 ns, the other inputs take known values 12.9 ns later, and reset is released 7.1 ns after a rising edge. code, DONE, REP_EN and dac_code are sampled bit by bit on every falling edge while reset is asserted and for 30 clocks after release, with a comparator that trips between codes 12 and 13. `reset_unknowns` is the number of output bits that were X or Z in any sample.

tests/test_trim_sar.py runs the runner and checks that the budget run passes with 194 searches, that GAIN_LO reached the latch output only between searches, that the late run lands on wrong codes, and that a bench with no late failure counts one failure. On a copy of rtl/, the planted faults tests/faults/cmp_rising_edge.patch (cmp captured on the rising edge, 60 ns after the code change) and tests/faults/rep_en_early.patch (REP_EN falling as bit 0's trial is applied) must each fail the bench, as must tests/cases/stale_cmp.patch (a second cmp flop) and REP_EN taken as NOT DONE alone, which leaves 70 ns before the first capture of a restart. It also checks that a compile error, a vvp error and a missing or garbled summary line raise, and that the runner exits non-zero on them. The file runs in about one second.

## Flow

flow/run.sh takes trim_logic (trim_sar and code_override) through the kit's stock OpenROAD flow for sky130hd, in the work folder that signoff gives it, and prints the five figures of the flow bench. flow/config.mk sets both corners for the flow's own repair (slow: ss_100C_1v60, fast: ff_n40C_1v95), a hold margin of 0.1 ns and a fixed seed. Timing repair runs after the clock tree, from a hook that sources the SDC again so that port delays count from the built tree.

flow/constraint.sdc has the 20 ns clock, tester input and output delays of 4 ns (rep_en, which drives kit cells in the top cell, takes the same output delay), a 10 fF load, a buf_2 drive and a 5% derate. cmp is constrained against the falling edge with 13 ns, since the analog loop settles 63 ns into the 70 ns before the capture. The capture flop then feeds the search on the next rising edge, a half-cycle path that stays timed.

After the flow, flow/slack.tcl loads one corner at a time on the final database, with the kit's maximum RC rules at the slow corner and its minimum ones at the fast corner, and takes the worst slack over every path group, so recovery counts with setup and removal with hold. It stops if no recovery or removal check exists or the capture flop's path is untimed. The route figure is the router's DRC check on the final database plus the antenna count.

| Figure | Signoff run at 98d0906 | Signoff run at 8cf2de2, with REP_EN |
|---|---|---|
| Routing violations | 0 | 0 |
| Setup slack, slow and fast | 4.99 ns and 6.39 ns | 5.03 ns and 6.40 ns |
| Hold slack, slow and fast | 0.25 ns and 0.11 ns | 0.27 ns and 0.11 ns |
| Cells after synthesis, flops among them | | 78, 22 |
| Logic cells after the flow, taps and fill aside | | 103 |

Synthesis builds REP_EN as one nand3 of DONE, the TRIM term and a nor2 of OVR_EN and its synchroniser output, so each input reaches it by one path and a change of one input cannot glitch it.

In the signoff run at 11b0ff3, before DONE moved to the fifth decision, the worst setup path at the slow corner was cmp into the falling-edge capture flop, and the half-cycle path from that flop into the search had 7.61 ns. Recovery, at 9.27 ns, was on the reset synchroniser's output into the capture flop. The fast library is characterised at 1.95 V, a little below the 1.98 V maximum, so the fast hold figure is slightly optimistic. The whole flow takes about 90 CPU seconds.

## d_cosim check

Before the move to Verilator we ran a plain deck with the Icarus image of trim_sar, adc_bridge inputs, dac_bridge outputs, the code turned into a voltage and a comparator behind a 60 ns delay line. Override was held to 300 ns, reset released at 100 ns, and a trim edge came at 1000 ns with a new target. DONE then rose one clock after the fifth decision.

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
- Override is synchronised, so the search can still decide up to two clocks after OVR_EN rises while the analog already sees the override code. DONE can only rise on such a decision if OVR_EN rose within the last one and a half clocks before the final capture, and the analog path needs about 60 ns (35 ns settling, 25 ns comparator), twice those 30 ns. Every such search is restarted when OVR_EN falls.
