* Off-core board model: lumped L-matches and drain feed
* Every inductor is L in parallel with R and every capacitor is C in series with R,
* for Q = 10 at 2.5 GHz. The sparam bench alters these resistors for Q of at least 10 up to 10 GHz.

.param board_q=10
.param board_w='2*3.14159265*2.5e9'

* INPUT MATCH
.subckt board_in P50 RFIN lseries=1.8n cshunt=0.4p
lser P50 RFIN {lseries}
rlser P50 RFIN {board_q*board_w*lseries}
csh RFIN csh_r {cshunt}
rcsh csh_r 0 {1/(board_q*board_w*cshunt)}
.ends board_in

* OUTPUT MATCH AND DRAIN FEED
.subckt board_out RFOUT P50 VDD lchoke=7.2n cseries=3.0p lshunt=5.5n
lch VDD RFOUT {lchoke}
rlch VDD RFOUT {board_q*board_w*lchoke}
cser RFOUT cser_r {cseries}
rcser cser_r P50 {1/(board_q*board_w*cseries)}
lsh P50 0 {lshunt}
rlsh P50 0 {board_q*board_w*lshunt}
.ends board_out
