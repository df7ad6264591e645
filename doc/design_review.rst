Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand from the kit's
model files; nothing was simulated at that stage. A second review of the plan
added R1 to R4. After the first whole circuit landed, the plan for the layout,
the model, the trim logic, the planted faults and the crossings was reviewed in
the same way, from the plan and the first landing's figures, which added DR12 to
DR20. The change to a 1:1 replica was reviewed in the same way and added R5
to R9. With the specification signed off on schematics and the drawn pa_core,
the plan for drawing every block, the bare core's stability and the two modes
was reviewed by hand from the built netlists and layout script, and the
signoff run at c1dae7a was read as a review of the drawn output stage; that
added DR21 to DR33. A review of the redrawn stage and of the plans for
standby and the macro drawn whole added DR34 to DR40. Rows marked not built
yet belong to standby, the redrawn schematics or the drawn top cell. Each row gives the failing case, its severity,
the fix, and the test or bench that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A two-flop synchroniser on the comparator output delays every
       decision by two clocks, so with four clocks a bit the search decides
       on the previous trial code (target 16 ends at 24).
     - serious
     - CMP is captured by one flop on the falling edge 3.5 clocks after the
       code changes and used at the fourth rising edge. Only TRIM, RST_N and
       OVR_EN are synchronised.
     - logic bench (a comparator settling in 71 ns, the planted fault
       tests/faults/cmp_rising_edge.patch and tests/cases/stale_cmp.patch
       each give wrong codes); trim bench, rows iq_trimmed and trim_cycles
   * - DR2
     - A ``.sp`` operating point sees d_cosim outputs at zero, so S-parameters
       would be judged at code 0 with Iq about a third low.
     - serious
     - The override multiplexer is five kit mux2 cells after the bridges.
       The sparam bench trims in a transient, reads CODE, applies it through
       OVR_EN and OVR_CODE and then runs ``.sp``.
     - sparam bench prints the code used and Iq at its operating point
   * - DR3
     - The replica drain sits about 0.34 V below the main drain; through a
       thin-oxide cascode this is a 1 to 2% systematic ratio error.
     - serious
     - Cascodes are nfet_g5v0d10v5 at L = 0.5 um.
     - replica bench, with the main drain at VDD and the replica drain at
       VDD - 0.5 V
   * - DR4
     - A thin-oxide cascode at ff and 1.98 V under drive sees about 2.4 V
       drain to source.
     - serious
     - nfet_g5v0d10v5 cascodes, VCAS 1.35 to 1.5 V.
     - compression bench prints the peak drain voltage of the output stage
   * - DR5
     - With a 1:8 replica the ratio error is 3.4% at 3 sigma, over the 3% row.
     - serious
     - 1:4 replica as separate instances; 1:2 held in reserve.
     - replica_ratio row, 30 samples
   * - DR6
     - The quantisation share assumed an ideal comparator and a fixed LSB;
       the LSB is 1.8 to 3.7% of current over the codes and a misread near
       the trip point leaves up to one LSB.
     - serious
     - The comparator resolves a quarter LSB (about 3 mV) within 25 ns, and
       the trip point sits half an LSB above 4 mA through the sense resistor
       ratio.
     - comparator bench prints its delay at a quarter-LSB overdrive; rows
       iq_trimmed and iq_trimmed_mismatch
   * - DR7
     - The p-well had no RF ground; about 0.1 V of carrier rides on it at
       OP1dB and costs gain.
     - moderate
     - Cascodes in their own p-well at VSS, MIM bypass from PW to VSS inside
       pa_core.
     - buffer_loop row with the bypass; compression prints the PW ripple
   * - DR8
     - At code 0 the buffer's input is at VSS and its loop has no crossing.
     - moderate
     - Phase margin is judged at codes 1, 16 and 31.
     - buffer_loop row
   * - DR9
     - A series-loss drain feed drops 80 mV of DC and costs about 0.8 dB of
       OP1dB at 1.62 V.
     - moderate
     - Board inductors are L with a parallel R (Q = 10 at 2.5 GHz).
     - op1db row at ss
   * - DR10
     - A 100 ns bias time constant makes a tone sweep too long for CI.
     - moderate
     - Every bias network that rectification disturbs settles within 20 ns.
     - compression bench run time, recorded in the README
   * - DR11
     - The hot-fast p-well diode current was put at tens to hundreds of
       microamps; the kit's junction model gives a few microamps.
     - minor
     - Estimate corrected; the buffer is sized for settling.
     - pwell bench, row pwell_diode_hot_fast (printed)
   * - R1
     - A signed current error passes a max-only 6% row however low the
       current is (a search that ends at code 0 with 11 mA prints -31%).
     - serious
     - iq_error_pct is the magnitude of the error; the signed value is
       printed as iq_error_signed_pct. A search that ends at code 0 or 31
       prints at_rail = 1, which the trim_in_range rows hold to 0 in every
       trim run.
     - ``measure/trim.py`` with ``tests/test_measure.py`` (currents 5% and
       31% low, 5% and 10% high; both rail codes); trim bench
   * - R2
     - A trim that runs while the override is on never sees the replica move
       and ends at code 0 or 31 with DONE high.
     - serious
     - OVR_EN is synchronised into trim_sar; DONE stays low while it is high
       and its fall restarts the search.
     - logic bench (override through reset, after DONE and in mid-search,
       with dac_code checked against OVR_CODE)
   * - R3
     - Board parts with a fixed loss resistor have a Q of only 2.5 at 10 GHz,
       which can hide a negative resistance above the band.
     - moderate
     - The sparam bench runs ``.sp`` a second time with the board loss set
       for Q = 10 at 10 GHz and reports the lower mu.
     - sparam bench (mu_min_q10, mu_min_q40, mu_min);
       ``tests/test_measure.py`` picks the lower mu in both orders
   * - R4
     - RST_N release is not synchronised; a release inside the recovery
       window lets some flops leave reset a clock later than others.
     - serious
     - Reset is asserted asynchronously and released through a two-flop
       synchroniser, counted in the two start clocks.
     - logic bench (release phases within 100 ps of an edge); flow bench,
       rows logic_setup_slow to logic_hold_fast with recovery and removal
   * - DR12
     - The replica row misses with N = 4 and with N = 2 alone: the replica
       drain sits 0.5 V below the main drain and reads 1.0% low, and the
       sigma is 0.94%.
     - serious
     - Output stage from equal units (one schematic instance a drawn unit),
       a replica cascode wider than its share (its lower VGS lifts the
       replica CS drain back), and a 1:1 replica, since 1:2 still left the
       row at its limit on the drawn layout.
     - replica_ratio in both configurations, on the extracted layout;
       doc/failures.rst records the attempts
   * - DR13
     - Extraction writes a device a finger with coupling capacitors, and
       every bench that holds pa_core could take two to four times longer.
     - serious
     - One extracted trim run and one tone run are timed on the first array;
       the project's own merged extraction goes to the ``extracted`` key if
       CI would pass 30 minutes.
     - bench CPU times and the CI time in the README
   * - DR14
     - The OFDM test signal's own spectrum fails the ACPR row or masks the
       driver.
     - serious
     - A 512-point IFFT at 160 MS/s with a cyclic prefix and a linear-phase
       FIR; the clean input's ACPR is printed and held to -45 dBc.
     - model bench, row model_input_acpr (-105.4 dBc at ss in the signoff
       run at 11b0ff3); ``tests/test_model.py`` (FIR attenuation, the
       signal's own ACPR, unequal adjacent bands in both orders)
   * - DR15
     - A circuit fault meant to move the model is caught by no model row,
       because the model is compared only with its own run.
     - serious
     - The model bench prints its own OP1dB from the ss tables, held to
       7 dBm at ss, and the model fault pulls the ss compression below it.
     - row model_op1db_slow and the planted fault
       tests/faults/vcas_divider.patch (R4 of the VCAS divider at L = 12),
       which the signoff run at 11b0ff3 catches (4.51 dBm)
   * - DR16
     - Magic's latch-up rules (LU.2, LU.2.1) hold every n+ diffusion near a
       tap in its own well; a unit array with only a ring fails DRC.
     - serious
     - Tap rows between unit rows in both arrays, symmetric about the
       centroid.
     - drc of pa_core
   * - DR17
     - Magic extracts neither the p-well to deep n-well junction nor the
       vertical NPN, so either inside pa_core's schematic fails LVS.
     - moderate
     - The junction sits in the top cell beside xpa with the drawn area. The
       NPN estimate sits in the pwell bench, which reads its current, since
       its junctions repeat those already modelled.
     - lvs of pa_core; pwell bench
   * - DR18
     - ``y = G(|x|) exp(j Phi) x/|x|`` is 0/0 at x = 0, and OFDM peaks run past
       a sweep that ends near compression.
     - moderate
     - ``y = g(|x|) exp(j Phi(|x|)) x`` with g(0) the small-signal gain, a sweep
       at least 6 dB past the input 1 dB point, and a failure beyond the
       table.
     - rtl/pa_model.sv; model bench (the sweep reaches 13.1 dB past the
       input 1 dB point at ss in the signoff run at 11b0ff3);
       ``tests/test_model.py`` (cubic nonlinearity against its closed form,
       a sample beyond the table, missing and garbled tables)
   * - DR19
     - A logic bench with no corners can't take tables from transistor runs,
       and committed tables go stale.
     - moderate
     - Synthetic monotonic tables over the plan's range and a comparator
       that settles within 63 ns, with a 71 ns case that must fail.
     - logic bench, rows logic_bench and logic_reset (every setting up to
       69.9 ns passes and 70.1 ns fails, in scratch runs of the bench)
   * - DR20
     - Without a reset synchroniser a release inside the recovery window
       lets some flops leave reset a clock late.
     - moderate
     - Already in the first landing (R4): a two-flop release synchroniser.
     - logic bench (reset in mid-search, release phases within 100 ps of an
       edge); flow bench, where recovery and removal count in the setup and
       hold rows
   * - DR21
     - Main and replica sources share one 0.3 ohm bus, while the VG
       reference and the ladder bottom return elsewhere. When the replica
       is switched off at DONE the bus drops 4.8 mV less and the main
       current rises about 4%.
     - serious
     - Half A, half B and the replica each have their own straps,
       collectors, bus and port (VSS, VSS_B, VSS_REP), each path as wide
       for its current as the path it copies, so the three lie within
       0.01 mV of each other and share no metal inside pa_core
       (doc/layout.rst). They meet the VG reference and the ladder bottom
       at the VSS pin in the top cell. The star's own metal is drawn with
       the macro.
     - replica_off_step row (the restart bench reads the main current with
       the replica off and, at the same code, on); iq_low rows
   * - DR22
     - GAIN_LO has no interlock with the search, and an edge in the 60 ns
       before a capture can flip a bit.
     - serious
     - GAIN_LO passes a kit transparent latch in the top cell, enabled by NOT
       REP_EN, so it is held through every decision, needs no clock and is
       transparent at an operating point. Half B's cascode gates are
       switched by a break-before-make pair of thick-oxide devices in
       bias_mirror, driven by kit gates. The replica cascode has its own
       divider.
     - logic bench (GAIN_LO edges at random phases through a model of the
       latch); every trim run has a GAIN_LO rise and fall mid-search
   * - DR23
     - DONE rises on the 24th clock edge after a TRIM edge, up to 24.6
       periods with the output delay and the worst phase.
     - serious
     - DONE rises on the edge of the fifth decision, one clock earlier on
       every start.
     - restart_cycles row on the restart bench at every corner; logic bench
   * - DR24
     - A replica cascode gate on VCAS, switched on 70 ns before the first
       capture of a restart, dips the main cascode gates by 0.3 V or more.
     - serious
     - The replica cascode gate has its own port (VCAS_REP), resistor and
       bypass, and its own divider in bias_mirror, cut at its top and pulled
       to VSS by a break-before-make pair while the replica is off. REP_EN
       rises from the second TRIM synchroniser flop, 90 ns before the first
       capture.
     - rep_settle and vcas_kick rows of bias_mirror; restart bench after
       1 us with the replica off (restart_cycles, iq_restart); logic bench
   * - DR25
     - R_rep carries 16 mA at 30 ohm, so 0.1 ohm of metal in series moves
       the trip by 0.33%.
     - serious
     - R_rep and R_ref from one array of equal units under wide metal 3 and
       metal 4 plates, the REP sense and R_ref's VDD end taken by Kelvin
       lines. By square count about 0.009 ohm of metal stays in series with
       R_rep, which moves the trip by 0.03% (doc/layout.rst).
     - comparator_offset row of the drawn comparator; iq_trimmed rows on its
       extraction
   * - DR26
     - Half A against the whole replica has a ratio sigma of 0.64%, and only
       outer columns keep both centroids with whole columns.
     - moderate
     - A and B alternate by row within each CS column, so A, B and the
       replica share the array's centroid.
     - iq_low and iq_low_mismatch rows on the trim bench
   * - DR27
     - Drawing the preamp and the buffer doubles the MOS count of every
       whole-driver deck, about 270 CPU minutes of CI.
     - moderate
     - Magic's extraction with the fingers of each transistor merged stands
       in for signoff's own for every drawn block but the ladder, the
       dummies left out, and the benches start longest first
       (doc/layout.rst, README). The low step's compression, model and gain
       settling are a make target (make lowstep), and only its
       S-parameters, currents and DC power run in CI.
     - CI time and bench times recorded in the README
   * - DR28
     - Between 50 ohm ports the extracted core has mu of 0.975 to 0.987,
       with |S22| above 1 from 3.9 to 10 GHz. Only the board's loss keeps
       the board-plane row met.
     - serious
     - Cascode array redrawn with OUT on metal 4 and the sources on metal 3,
       2.4 um apart, drain and source tracks at opposite ends of each unit,
       and the p-well meshed to its bypass. That took the core's mu to 0.986
       at ss; the rest is taken by damping between each half's cascode gate
       net and its bypass (doc/failures.rst).
     - mu_core row on the sparam bench at every corner
   * - DR29
     - Only pa_core of the six analog blocks is drawn, so signoff notes every
       whole-driver figure as a schematic one.
     - serious
     - Every analog block drawn, with its own configuration of kind analog,
       and the kit's logic cells on their own extracted layouts. Only the
       schematic mu row's bench holds schematics, on purpose.
     - the seven configurations; signoff's notes
   * - DR30
     - At the compression sweep's top each CS column stripe carried about
       11 mA/um of metal 3, against 6.8 mA/um, and the datasheet stated no
       absolute maximum input.
     - serious
     - Straps and cuts sized to the tech LEF limits at the largest input
       that the datasheet allows, -6 dBm available, at ff; every strap
       leaves its row on both sides.
     - doc/layout.rst; doc/datasheet.rst
   * - DR31
     - The replica's drain path had about 1.5 ohm against 0.6 ohm for the
       main's, and the p-well reached its bypass through about 15 ohm.
     - moderate
     - Each replica path is as wide, for its current, as the main path that
       it copies; the p-well has a metal 2 mesh and meets its bypass along
       the ring's whole upper side.
     - replica_ratio rows; doc/layout.rst
   * - DR32
     - The model's agreement row compares the model with the tone run that it
       was fitted to, and a transistor two-tone at ss shows IM3 up to 2 dB
       worse than the model.
     - moderate
     - make twotone runs a transistor two-tone at ss at the ACPR's drive and
       the same two tones through the model; the datasheet records both
       IM3 figures a side and what they mean for the ACPR figure. The ACPR
       row stays on the memoryless model that the specification describes.
     - make twotone; doc/datasheet.rst
   * - DR33
     - The trim clock runs through every RF bench, with spurs near -65 dBm
       around the carrier, and the datasheet says nothing of it.
     - moderate
     - The datasheet gives the spur level with CLK running, and the
       datasheet and tester procedure say that CLK may stop once DONE is
       high. The logic does not stop its own clock, since a TRIM edge with
       CLK stopped would be lost without a flop that catches it without a
       clock.
     - make lowstep (gain_step bench); doc/datasheet.rst; doc/tester.rst
   * - DR34
     - Every leaf schematic is a grid of devices joined by labels, and four
       are written by generators, so xschem shows nothing of the circuit.
     - serious
     - pa_core and bias_mirror are redrawn in xschem with wires, vectored
       units and size reasons, each compared once with its old netlist by
       netgen, and pa_core's generator is gone. The preamp, the ladder, the
       buffer and the comparator are not redrawn yet.
     - LVS of pa_core and bias_mirror against the new schematics; the rest
       not built yet
   * - DR35
     - The cascode gate damping left OP1dB at ss 0.76 dB of margin while
       the preamp, the mirror and the routes were still schematics.
     - moderate
     - Each drawn block's effect measured as it went in (doc/failures.rst):
       the drawn preamp took S21 at ss from 21.14 to 20.14 dB and S11 from
       -11.10 to -9.25 dB with OP1dB unchanged, and its VBN bias raised to
       150 uA gave 21.19 dB, -10.71 dB and 7.93 dBm with every block drawn.
       The damping was not needed as a lever.
     - op1db, s21 and mu_core rows on every block's extraction
   * - DR36 to DR40
     - The operating point must see the override, the gain step and EN from
       kit cells; standby power, the clock in standby, EN against the search
       and the settling count after reset.
     - serious
     - Not built yet; they belong to the modes, standby and the drawn top
       cell.
     - not built yet
   * - R5
     - With a 1:1 replica, every ohm of metal that the 16 mA of R_rep shares
       with R_ref but not with the input pair moves the trip point by 3.2%
       at tt (3.9% at 0.417 V of drop).
     - moderate
     - R_ref's top and every R_rep string top sit on one metal 4 plate, and
       the input pair reads REP on a Kelvin line from the metal 3 plate, away
       from where the current leaves.
     - comparator_offset and iq_trimmed rows on the drawn comparator
   * - R6
     - The REP route carries 16 mA, and each ohm lowers the replica drain by
       16 mV (-2.5%/V at tt, up to -5.9%/V at ff, 1.62 V, 85 C).
     - moderate
     - The top cell carries a 1.4 ohm estimate of a wide metal 4 route
       between pa_core's REP and the comparator.
     - trim rows, which run through it
   * - R7
     - The replica bench held the replica drain 0.5 V below VDD at every
       corner, while the real drop (100 uA times R_ref) runs from 0.42 to
       0.59 V and reads -0.46% at ff, 1.62 V, 85 C with high R.
     - moderate
     - The replica bench loads REP with the comparator itself, so the drain
       sits at the real drop at every corner.
     - replica_ratio row; the crossings record
   * - R8
     - The junction areas were the schematic's estimate, and the buffer
       loop left out the deep n-well junction on PW.
     - minor
     - The drawn area (2536 um2, 203 um) is used in the top cell and the
       benches, and buffer_loop holds the junction.
     - buffer_loop row
   * - R9
     - The plan's power table, layout text and planted fault still describe
       a 1:2 replica; one string fewer of 36 in R_rep moves the trip by only
       2.8%, which the 6% row would not reliably catch.
     - minor
     - The planted fault takes one unit out of R_ref's nine (-11%). The
       crossings were run again on the 1:1 design.
     - faults check of the trim row; doc/crossings.rst
   * - R10
     - Fast transistors at 1.62 V and low R: the held-code current drops and
       the ladder is short, so 12 of 30 samples end at 31.
     - serious
     - M19 under a copy of the output cascode, fed 110 uA.
     - iq_trimmed_mismatch_fast_low_supply, trim_in_range

Where the runs disagree with the plan
-------------------------------------

The replica bench did not confirm the DR3 estimate. With the replica drain 0.5 V below the main drain, the first replica read 1.0% low at tt (0.7% at ss, 1.4% at ff) on the schematic at commit 88178b5, against the 0.3% that the plan expected from the g5v0d10v5 cascodes. A replica cascode 27% wider than its share now takes that error under 0.2% at every corner.

The plan expected a sigma of about 0.73% for a 1:2 replica. The schematic gave 0.82 to 0.95% and the drawn 1:2 array 0.92%, with a 3-sigma limit of +3.08% on the drawn block, so the replica is 1:1. That costs 14.4 mW at tt, inside the 85 mW row, and doc/failures.rst gives the figures.
