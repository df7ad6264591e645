Tester procedure for the trim
=============================

The quiescent current of the output stage is set by a 5-bit body-bias code. A
successive-approximation search finds the code at power-up, and the tester can
repeat it, read the result and force a code of its own. Everything below runs
from the 50 MHz CLK, and the pins are plain CMOS levels at VDD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Use
   * - CLK
     - in
     - 50 MHz trim clock, 20 ns period
   * - RST_N
     - in
     - Low holds the logic in reset; its release starts the power-up trim
   * - TRIM
     - in
     - A rising edge starts a new trim
   * - OVR_EN
     - in
     - High applies OVR_CODE to the body-bias DAC and holds the search
   * - OVR_CODE[4:0]
     - in
     - Code forced while OVR_EN is high
   * - GAIN_LO
     - in
     - High selects the low gain step (half the output stage off, about 6 dB
       less gain); held while the replica is on
   * - CODE[4:0]
     - out
     - Search result, valid while DONE is high
   * - DONE
     - out
     - High once the search has finished
   * - IREF
     - in
     - 100 uA reference, sourced into the chip

Power-up trim
-------------

#. Apply VDD (1.62 to 1.98 V) and IREF with RST_N, TRIM and OVR_EN low, and
   start CLK.
#. Wait at least 300 ns after VDD and IREF reach their final values. The bias
   mirror and the p-well need this time to settle at mid-code, and the trim
   compares the replica against the reference from the first decision on.
#. Release RST_N. The reset synchroniser takes two clocks, then the search
   decides one bit every four clocks, MSB first.
#. DONE rises on the 22nd rising CLK edge after the release, which is 21 to 22
   periods (440 ns at most), together with the last bit's decision. Read
   CODE[4:0] once DONE is high.

CODE changes while the search runs and means nothing until DONE rises. A
result of 0 or 31 means that the search ran out of range, so the part fails.

Repeating the trim
------------------

A rising edge on TRIM restarts the search from code 16. TRIM passes through two
synchroniser flops and an edge flop, so it must stay high for at least two
clock periods and low for two periods before the next edge. DONE falls on the
third rising edge after TRIM rises and rises again on the 23rd, which is 22 to
23 periods. An edge during a search restarts it. TRIM held high through a reset
starts no second search.

The search sets 16 mA at the supply and temperature at which it runs. At a held
code the quiescent current follows the supply, and to a lesser degree the
temperature, so the trim is repeated with a TRIM edge after either has moved.

Override
--------

While OVR_EN is high, the five multiplexers ahead of the DAC pass OVR_CODE
straight to the ladder, and the p-well settles within 35 ns of a code change
without any clock. OVR_EN reaches the search through two flops, and from the
third rising edge after it rises the search is held at code 16 with DONE low,
so CODE reads 16 during an override.

The fall of OVR_EN restarts the search, and DONE rises on the 22nd rising edge
after it. A tester that wants the trimmed code back after an override can
either let this search run or write the code it read before as OVR_CODE and
keep OVR_EN high.

A typical characterisation sweep holds OVR_EN high, steps OVR_CODE from 0 to 31
and measures the supply current at each code.

Replica and gain step
---------------------

The replica of the output stage carries 16 mA and is needed only while the
search runs, so the logic powers it through REP_EN. REP_EN is high in reset,
from the clock at which TRIM reaches the second synchroniser flop until DONE
rises, through the search that follows the fall of OVR_EN, and while OVR_EN is
high. Otherwise it is low, and the replica's cascode gate is pulled to VSS.
REP_EN is internal and has no pin.

- The power-up trim sees a replica that has been on since reset. A TRIM edge
  turns it on 4.5 clocks (90 ns) before the first decision, and its cascode
  gate settles within about 45 ns at every corner.
- The kit does not model self-heating. A replica that has just been turned on
  is cooler than one that has carried 16 mA for a long time. As a hand estimate,
  not a simulation, the 20 replica units (about 21 mW) raise the array by
  about 2 K over some microseconds, and the drain current moves by roughly
  0.1 to 0.2% a kelvin at this bias, so a restart on a cold replica may land
  up to about 0.5% away from a trim on a warm one.
- A tester that wants the search on a warm replica holds OVR_EN high for
  some microseconds, which keeps the replica on, and then releases it. The
  fall of OVR_EN starts the search.

GAIN_LO passes a latch that is transparent only while REP_EN is low. An edge
during a search, or while OVR_EN is high, takes effect when DONE rises or
OVR_EN falls. This keeps half B's reconnection, which kicks the p-well, out of
every decision. The latch needs no clock, so the gain step can be changed with
CLK stopped.

The clock
---------

CLK is needed only while the search runs. With CLK running, its harmonics
reach RFOUT next to the carrier (doc/datasheet.rst gives the level), so CLK
may be stopped once DONE is high. TRIM and OVR_EN are sampled by CLK, so CLK
must run again before a TRIM edge or the release of OVR_EN. The logic does not
stop its own clock, because a TRIM edge with CLK stopped would then be lost.

Timing
------

The logic bench (benches/logic) checks these numbers on the RTL with a model
of the analog loop. On the transistors, through the co-simulated search, the
trim bench checks the power-up case and the restart bench a TRIM edge at its
worst phase after it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - DONE rises on
     - Limit
   * - RST_N release
     - 22nd rising edge
     - 24 clocks
   * - OVR_EN fall
     - 22nd rising edge
     - 24 clocks
   * - TRIM rising edge
     - 23rd rising edge
     - 24 clocks

DONE reaches its pin 8.7 ns after the edge at tt and 11.6 ns at ss into a 2 pF
load. A TRIM edge just after a rising edge waits a whole period in the first
synchroniser flop, and the restart bench measured 23.41, 23.55 and 23.36
periods from TRIM to DONE at tt, ss and ff (signoff run at 98d0906).

Each trial code is applied on a rising edge, and the comparator output is
captured on the falling edge 3.5 clocks (70 ns) later. The DAC, buffer and
p-well have 35 ns of that to settle and the comparator 25 ns to decide. The
clock must therefore not run faster than 50 MHz during a trim. A slower clock
only lengthens the search.
