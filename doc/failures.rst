Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that gave them, and every run here is on schematics with estimated wire loads.

Touchstone export wrote no file
-------------------------------

``wrs2p`` after ``sp`` stopped with "No Rbase vector given" and wrote nothing, so the sparam post script had no input. The ``.sp`` analysis of this ngspice does not create the reference-resistance vector that ``wrs2p`` reads. The bench now sets ``let Rbase = 50`` before each ``wrs2p``, matching the 50 ohm ports.

Input match centred at 2 GHz
----------------------------

The first input L-match (2.0 nH series, 1.2 pF shunt) gave S11 of -8.5 dB at 2.7 GHz in a scratch S-parameter run at tt with the p-well held at 0.2 V. The preamp's input capacitance is smaller than that match assumed, so its centre sat near 2 GHz. A sweep of the two board parts in the same run chose 1.8 nH and 0.4 pF (S11 below -14 dB across the band).

Early compression of the output stage
-------------------------------------

The first output stage (CS of 500 um, cascode gate at 0.83 VDD) gave OP1dB of 4.9 dBm at tt in a scratch compression run with the p-well held at 0.2 V. The drain swing at the 1 dB point was only 0.57 V. Two causes were found from the per-step amplitudes. The CS device ran at about 0.4 V of overdrive, where its gm falls with gate swing, and its drain (the cascode source) sat at 0.41 V, so it entered triode on the positive peaks. The fix doubles the CS width to 1000 um (replica 250 um, and the VG reference diode with it), raises the cascode gate to 0.91 VDD (cascode source 0.53 V at tt) and retunes the output match to 3.0 pF and 5.5 nH. The same scratch run then gave 8.2 dBm at tt and 4.1 dBm at ss without trim, so the slow corner is still open.
