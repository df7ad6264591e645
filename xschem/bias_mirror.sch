v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -200 -360 0 0 {name=p2 lab=VG}
C {devices/opin.sym} -200 -320 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=VCAS}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=ICMP}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=IBUF}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=ICOMP}
C {devices/iopin.sym} -200 -120 0 0 {name=p8 lab=ILAD}
C {devices/iopin.sym} -200 -80 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -40 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R1
L=6.59
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=NGATE}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=VSS}
T {sets the cascode gate 0.35 V above NGATE; the fixed-width kit device at the L that gives 3.63 kohm at 0.35 V, tt} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1[1:0]
W=20
L=8
nf=1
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l4 lab=NSRC0}
C {devices/lab_pin.sym} 580 0 0 1 {name=l5 lab=NGATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 lab=VSS}
T {master: long L for 1% copies, two halves placed A B B A with M3's} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2
W=20
L=1
nf=2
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l8 lab=NGATE}
C {devices/lab_pin.sym} 980 0 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=NSRC0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=VSS}
T {master cascode, drawn as two 10 um fingers} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3[1:0]
W=20
L=8
nf=1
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l12 lab=NSRC1}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l13 lab=NGATE}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l15 lab=VSS}
T {ICMP copy, same as M1, its halves inside M1's} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4
W=20
L=1
nf=2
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l16 lab=ICMP}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l18 lab=NSRC1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l19 lab=VSS}
T {ICMP cascode, as M2} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M5
W=8
L=8
nf=1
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
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l20 lab=NSRC2}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l21 lab=NGATE}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l23 lab=VSS}
T {IBUF copy, 20 uA} 2240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6
W=4
L=1
nf=1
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l24 lab=IBUF}
C {devices/lab_pin.sym} 180 200 0 1 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 220 230 0 0 {name=l26 lab=NSRC2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l27 lab=VSS}
T {IBUF cascode} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7
W=8
L=8
nf=1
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l28 lab=NSRC3}
C {devices/lab_pin.sym} 580 200 0 1 {name=l29 lab=NGATE}
C {devices/lab_pin.sym} 620 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l31 lab=VSS}
T {PMOS master sink, 20 uA} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8
W=4
L=1
nf=1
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l32 lab=PCAS}
C {devices/lab_pin.sym} 980 200 0 1 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l34 lab=NSRC3}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l35 lab=VSS}
T {PMOS master sink cascode} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 200 0 0 {name=R2
L=13.48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l36 lab=PGATE}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l37 lab=PCAS}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l38 lab=VSS}
T {sets the PMOS cascode gate 0.14 V below PGATE; the fixed-width kit device at the L that gives 6.88 kohm at tt} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M9
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l39 lab=PSRC0}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l40 lab=PGATE}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l42 lab=VDD}
T {PMOS master, 20 uA, drawn as four 10 um fingers like every PMOS copy} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M10
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 2220 230 0 0 {name=l43 lab=PGATE}
C {devices/lab_pin.sym} 2180 200 0 1 {name=l44 lab=PCAS}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l45 lab=PSRC0}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l46 lab=VDD}
T {PMOS master cascode, drawn as two 10 um fingers} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M11
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 220 430 0 0 {name=l47 lab=PSRC1}
C {devices/lab_pin.sym} 180 400 0 1 {name=l48 lab=PGATE}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 400 0 0 {name=l50 lab=VDD}
T {ICOMP copy} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M12
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 620 430 0 0 {name=l51 lab=ICOMP}
C {devices/lab_pin.sym} 580 400 0 1 {name=l52 lab=PCAS}
C {devices/lab_pin.sym} 620 370 0 0 {name=l53 lab=PSRC1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l54 lab=VDD}
T {ICOMP cascode} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M13
W=40
L=1
nf=4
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
C {devices/lab_pin.sym} 1020 430 0 0 {name=l55 lab=PSRC2}
C {devices/lab_pin.sym} 980 400 0 1 {name=l56 lab=PGATE}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 lab=VDD}
T {ILAD copy} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M14
W=20
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1420 430 0 0 {name=l59 lab=ILAD}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l60 lab=PCAS}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l61 lab=PSRC2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l62 lab=VDD}
T {ILAD cascode} 1440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M15
W=230
L=1
nf=23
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
C {devices/lab_pin.sym} 1820 430 0 0 {name=l63 lab=PSRC3}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l64 lab=PGATE}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l66 lab=VDD}
T {VG feed, 115 uA, 23 fingers} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M16
W=115
L=0.5
nf=10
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
C {devices/lab_pin.sym} 2220 430 0 0 {name=l67 lab=VG}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l68 lab=PCAS}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l69 lab=PSRC3}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l70 lab=VDD}
T {VG feed cascode, ten 11.5 um fingers} 2240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M17
W=300
L=1
nf=30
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
C {devices/lab_pin.sym} 220 630 0 0 {name=l71 lab=PSRC4}
C {devices/lab_pin.sym} 180 600 0 1 {name=l72 lab=PGATE}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l74 lab=VDD}
T {VBN feed, 150 uA, 30 fingers: the preamp then holds 6 dB into the drawn CS gate at ss} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M18
W=150
L=0.5
nf=15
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
C {devices/lab_pin.sym} 620 630 0 0 {name=l75 lab=VBN}
C {devices/lab_pin.sym} 580 600 0 1 {name=l76 lab=PCAS}
C {devices/lab_pin.sym} 620 570 0 0 {name=l77 lab=PSRC4}
C {devices/lab_pin.sym} 620 600 0 0 {name=l78 lab=VDD}
T {VBN feed cascode, 15 fingers} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M19
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l79 lab=VG}
C {devices/lab_pin.sym} 980 600 0 1 {name=l80 lab=VG}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 lab=VSS}
T {VG reference: two 5 um fingers like M1, so it tracks over corners} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l83 lab=VG}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l84 lab=VSS}
T {VG decoupling} 1440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M20
W=3.6
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1820 570 0 0 {name=l85 lab=VBN}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l88 lab=VSS}
T {VBN reference: 1/72 of the preamp NMOS} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l89 lab=VBN}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l90 lab=VSS}
T {VBN decoupling} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 800 0 0 {name=R3
L=1.85
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 200 830 0 0 {name=l92 lab=VCAS}
C {devices/lab_pin.sym} 180 800 0 1 {name=l93 lab=VSS}
T {VCAS at 0.98 VDD, since the cascode VGS of 1.1 V leaves the CS only 0.5 V at ss; R3 and R4 are the fixed-width kit devices at the L that keeps that ratio and 39.4 kohm at tt} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 800 0 0 {name=R4
L=82.45
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l94 lab=VCAS}
C {devices/lab_pin.sym} 600 830 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 580 800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l97 lab=VCAS}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l98 lab=VSS}
T {VCAS decoupling, four 20 um units for the area of one 40 um plate, which is over the kit's 30 um limit} 1040 840 0 0 0.2 0.2 {}
