v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deep n-well and its ring,
drawn in the layout only} 130 -620 0 0 0.2 0.2 {}
T {RF coupling, 2 x 2 units, several
times the CS gate capacitance} 80 80 0 0 0.2 0.2 {}
T {gate bias feed, 2.6 kohm,
tau under 20 ns} 120 -130 0 0 0.2 0.2 {}
T {p-well RF bypass, 3 x 2 units,
part of the buffer load} 330 345 0 0 0.2 0.2 {}
T {damps each cascode
gate feed} 380 -370 0 0 0.2 0.2 {}
T {5 ohm in each half's bypass keeps
the bare core's mu above 1 out of
band, for 0.6 dB of OP1dB at ss} 440 -225 0 0 0.2 0.2 {}
T {RF ground for half A's cascode
gates, 2 x 2 units, several
times their Cgs} 620 -110 0 0 0.2 0.2 {}
T {cascode unit: 30 keep VGS low
and the CS drain quiet at
the current peak} 940 -250 0 0 0.2 0.2 {}
T {CS unit: 20 give 1000 um, 16 mA
at mid-code with gm held up
to OP1dB} 940 110 0 0 0.2 0.2 {}
T {as R2} 1100 -370 0 0 0.2 0.2 {}
T {as R5} 1140 -225 0 0 0.2 0.2 {}
T {half B's own, so that
it can be switched apart} 1320 -110 0 0 0.2 0.2 {}
T {as half A's, switched
off in the low step} 1640 -250 0 0 0.2 0.2 {}
T {as half A's} 1640 110 0 0 0.2 0.2 {}
T {half B's own sources, so that half A's
bias holds when B is off} 1640 380 0 0 0.2 0.2 {}
T {as R2} 1800 -370 0 0 0.2 0.2 {}
T {replica cascode gates, which
carry no RF, 1 x 2 units} 1880 -225 0 0 0.2 0.2 {}
T {replica cascode: 38 units, not 30,
so its lower VGS offsets the
0.5 V lower drain} 2340 -250 0 0 0.2 0.2 {}
T {replica unit: 20, the main
width, since 1:2 left the
ratio row at its limit} 2340 110 0 0 0.2 0.2 {}
N 100 0 170 0 {lab=IN}
N 230 0 400 0 {lab=GATE}
N 400 0 500 0 {lab=GATE}
N 500 0 880 0 {lab=GATE}
N 500 0 500 80 {lab=GATE}
N 500 80 1540 80 {lab=GATE}
N 1540 80 1540 0 {lab=GATE}
N 1540 0 1580 0 {lab=GATE}
N 400 -50 400 0 {lab=GATE}
N 300 -160 400 -160 {lab=VG}
N 400 -160 400 -110 {lab=VG}
N 380 -80 350 -80 {lab=VSS}
N 100 200 300 200 {lab=PW}
N 300 200 300 270 {lab=PW}
N 300 330 300 400 {lab=VSS}
N 100 400 300 400 {lab=VSS}
N 300 400 920 400 {lab=VSS}
N 440 -300 490 -300 {lab=VCAS}
N 550 -300 750 -300 {lab=CAS_GATE}
N 750 -300 880 -300 {lab=CAS_GATE}
N 750 -300 750 -270 {lab=CAS_GATE}
N 750 -210 750 -180 {lab=CAS_BYPASS}
N 750 -180 600 -180 {lab=CAS_BYPASS}
N 600 -120 600 -100 {lab=VSS}
N 520 -280 520 -250 {lab=VSS}
N 920 -300 960 -300 {lab=VSS}
N 920 0 960 0 {lab=PW}
N 920 -270 920 -30 {lab=SOURCE_A}
N 920 -330 920 -450 {lab=OUT}
N 920 30 920 400 {lab=VSS}
N 1140 -300 1190 -300 {lab=VCAS_B}
N 1250 -300 1450 -300 {lab=CAS_GATE_B}
N 1450 -300 1580 -300 {lab=CAS_GATE_B}
N 1450 -300 1450 -270 {lab=CAS_GATE_B}
N 1450 -210 1450 -180 {lab=CAS_BYPASS_B}
N 1450 -180 1300 -180 {lab=CAS_BYPASS_B}
N 1300 -120 1300 -100 {lab=VSS}
N 1220 -280 1220 -250 {lab=VSS}
N 1620 -300 1660 -300 {lab=VSS}
N 1620 0 1660 0 {lab=PW}
N 1620 -270 1620 -30 {lab=SOURCE_B}
N 1620 -330 1620 -450 {lab=OUT}
N 1620 30 1620 350 {lab=VSS_B}
N 1620 350 1680 350 {lab=VSS_B}
N 920 -450 1620 -450 {lab=OUT}
N 1620 -450 2500 -450 {lab=OUT}
N 1840 -300 1890 -300 {lab=VCAS_REP}
N 1950 -300 2150 -300 {lab=REP_CAS_GATE}
N 2150 -300 2280 -300 {lab=REP_CAS_GATE}
N 2150 -300 2150 -270 {lab=REP_CAS_GATE}
N 2150 -210 2150 -190 {lab=VSS}
N 1920 -280 1920 -250 {lab=VSS}
N 2320 -300 2360 -300 {lab=VSS}
N 2320 0 2360 0 {lab=PW}
N 2240 0 2280 0 {lab=VG}
N 2320 -270 2320 -30 {lab=REP_SOURCE}
N 2320 -330 2320 -400 {lab=REP}
N 2320 -400 2500 -400 {lab=REP}
N 2320 30 2320 350 {lab=VSS_REP}
N 2320 350 2380 350 {lab=VSS_REP}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} 300 -160 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} 440 -300 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} 1140 -300 0 0 {name=p4 lab=VCAS_B}
C {devices/ipin.sym} 1840 -300 0 0 {name=p5 lab=VCAS_REP}
C {devices/ipin.sym} 100 200 0 0 {name=p6 lab=PW}
C {devices/opin.sym} 2500 -450 0 0 {name=p7 lab=OUT}
C {devices/opin.sym} 2500 -400 0 0 {name=p8 lab=REP}
C {devices/iopin.sym} 100 -600 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} 100 400 0 1 {name=p10 lab=VSS}
C {devices/iopin.sym} 1680 350 0 0 {name=p11 lab=VSS_B}
C {devices/iopin.sym} 2380 350 0 0 {name=p12 lab=VSS_REP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 3 0 {name=C1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=4 spiceprefix=X}
C {devices/lab_wire.sym} 330 0 0 0 {name=l1 lab=GATE}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -80 0 0 {name=R1
L=5.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 -80 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C5 model=cap_mim_m3_1 W=26 L=26 MF=6 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 -300 3 0 {name=R2
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l3 lab=VSS}
C {devices/lab_wire.sym} 740 -300 0 0 {name=l4 lab=CAS_GATE}
C {sky130_fd_pr/res_generic_m2.sym} 750 -240 0 0 {name=R5
W=1
L=40
model=res_generic_m2
mult=1}
C {devices/lab_wire.sym} 740 -180 0 0 {name=l5 lab=CAS_BYPASS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=XCA[14:0]
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l7 lab=VSS}
C {devices/lab_wire.sym} 920 -240 3 0 {name=l8 lab=SOURCE_A}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=XA[9:0]
W=50
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=""
}
C {devices/lab_pin.sym} 960 0 0 1 {name=l9 lab=PW}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 -300 3 0 {name=R3
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l10 lab=VSS}
C {devices/lab_wire.sym} 1440 -300 0 0 {name=l11 lab=CAS_GATE_B}
C {sky130_fd_pr/res_generic_m2.sym} 1450 -240 0 0 {name=R6
W=1
L=40
model=res_generic_m2
mult=1}
C {devices/lab_wire.sym} 1440 -180 0 0 {name=l12 lab=CAS_BYPASS_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -150 0 0 {name=C3 model=cap_mim_m3_1 W=27 L=27 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=XCB[14:0]
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l14 lab=VSS}
C {devices/lab_wire.sym} 1620 -240 3 0 {name=l15 lab=SOURCE_B}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=XB[9:0]
W=50
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=""
}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l16 lab=PW}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -300 3 0 {name=R4
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l18 lab=VSS}
C {devices/lab_wire.sym} 2140 -300 0 0 {name=l19 lab=REP_CAS_GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -240 0 0 {name=C4 model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -190 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -300 0 0 {name=XCR[37:0]
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""
}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l21 lab=VSS}
C {devices/lab_wire.sym} 2320 -240 3 0 {name=l22 lab=REP_SOURCE}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=XR[19:0]
W=50
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=""
}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l23 lab=PW}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l24 lab=VG}
