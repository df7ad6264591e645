v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=PW}
C {devices/opin.sym} -200 -240 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=REP}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=GATE}
T {RF coupling, several times the CS gate capacitance} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 lab=VG}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 580 0 0 1 {name=l5 lab=VSS}
T {gate bias feed, tau under 20 ns} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1
W=1000
L=0.15
nf=200
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l6 lab=SOURCE}
C {devices/lab_pin.sym} 980 0 0 1 {name=l7 lab=GATE}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l9 lab=PW}
T {CS: 16 mA at mid-code, wide for low overdrive so gm holds up to OP1dB} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M2
W=250
L=0.15
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l10 lab=REP_SOURCE}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l11 lab=VG}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l13 lab=PW}
T {replica CS: exactly 1/4 of M1} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2
W=1
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l14 lab=VCAS}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l15 lab=CAS_GATE}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 lab=VSS}
T {damps the cascode gate} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C2 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l17 lab=CAS_GATE}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l18 lab=VSS}
T {RF ground for the cascode gates, well above their 6 pF of Cgs} 2240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M3
W=1000
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 180 200 0 1 {name=l20 lab=CAS_GATE}
C {devices/lab_pin.sym} 220 230 0 0 {name=l21 lab=SOURCE}
C {devices/lab_pin.sym} 220 200 0 0 {name=l22 lab=VSS}
T {cascode section: three keep its VGS low and its source quiet at the current peak} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M5
W=1000
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 580 200 0 1 {name=l24 lab=CAS_GATE}
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 lab=SOURCE}
C {devices/lab_pin.sym} 620 200 0 0 {name=l26 lab=VSS}
T {cascode section, same as M3} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M4
W=750
L=0.5
nf=75
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l27 lab=REP}
C {devices/lab_pin.sym} 980 200 0 1 {name=l28 lab=CAS_GATE}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l29 lab=REP_SOURCE}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l30 lab=VSS}
T {replica cascode: 1/4 of M3, M5 and M6} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C3 model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l31 lab=PW}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l32 lab=VSS}
T {p-well RF bypass, part of the buffer load} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 200 0 0 {name=D1
model=model__parasitic__diode_pw2dn
area=1500
perim=160
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l33 lab=PW}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l34 lab=VDD}
T {p-well to deep n-well junction} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M6
W=1000
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 0 {name=l123 lab=OUT}
C {devices/lab_pin.sym} 180 400 0 1 {name=l124 lab=CAS_GATE}
C {devices/lab_pin.sym} 220 430 0 0 {name=l125 lab=SOURCE}
C {devices/lab_pin.sym} 220 400 0 0 {name=l126 lab=VSS}
T {third cascode section, same as M3} 240 440 0 0 0.2 0.2 {}
