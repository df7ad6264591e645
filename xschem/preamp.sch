v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} -200 -360 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=RFIN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=GATE_N}
T {input coupling to the NMOS gate, four 20 um units for the area of one 40 um plate, which is over the kit's 30 um limit} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 lab=RFIN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 lab=GATE_P}
T {input coupling to the PMOS gate, as C1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R1
L=6.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l6 lab=GATE_N}
C {devices/lab_pin.sym} 980 0 0 1 {name=l7 lab=VSS}
T {NMOS gate bias, tau under 20 ns; the fixed-width kit device at the L that gives 3.55 kohm at tt} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=R2
L=1.39
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l9 lab=GATE_P}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l10 lab=VSS}
T {shunt feedback sets the input resistance; the fixed-width kit device at the L that gives 295 ohm at tt} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M1
W=260
L=0.15
nf=52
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l12 lab=GATE_N}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l14 lab=VSS}
T {NMOS: mirrors VBN for 7 mA, enough for 6 dB into the CS gate when fast, hot and at 1.62 V} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M2
W=400
L=0.15
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l16 lab=GATE_P}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l18 lab=VDD}
T {PMOS: reuses the NMOS current} 2240 40 0 0 0.2 0.2 {}
