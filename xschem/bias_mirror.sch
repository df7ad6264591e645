v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -440 4300 -440 {lab=VDD}
N -160 440 4640 440 {lab=VSS}
N -160 40 20 40 {lab=IREF}
N 20 40 20 70 {lab=IREF}
N -100 40 -100 280 {lab=IREF}
N -100 280 1160 280 {lab=IREF}
N -60 400 1160 400 {lab=NGATE}
N 20 130 20 190 {lab=NGATE}
N 20 160 -60 160 {lab=NGATE}
N -60 160 -60 400 {lab=NGATE}
N 20 250 20 310 {lab=#net1}
N 20 370 20 440 {lab=VSS}
N -20 220 -40 220 {lab=IREF}
N -40 220 -40 280 {lab=IREF}
N -20 340 -40 340 {lab=NGATE}
N -40 340 -40 400 {lab=NGATE}
N 420 250 420 310 {lab=#net2}
N 420 370 420 440 {lab=VSS}
N 380 220 360 220 {lab=IREF}
N 360 220 360 280 {lab=IREF}
N 380 340 360 340 {lab=NGATE}
N 360 340 360 400 {lab=NGATE}
N 420 190 420 100 {lab=ICMP}
N 420 100 480 100 {lab=ICMP}
N 820 250 820 310 {lab=#net3}
N 820 370 820 440 {lab=VSS}
N 780 220 760 220 {lab=IREF}
N 760 220 760 280 {lab=IREF}
N 780 340 760 340 {lab=NGATE}
N 760 340 760 400 {lab=NGATE}
N 820 190 820 100 {lab=IBUF}
N 820 100 880 100 {lab=IBUF}
N 1220 250 1220 310 {lab=#net4}
N 1220 370 1220 440 {lab=VSS}
N 1180 220 1160 220 {lab=IREF}
N 1160 220 1160 280 {lab=IREF}
N 1180 340 1160 340 {lab=NGATE}
N 1160 340 1160 400 {lab=NGATE}
N 1220 70 1220 190 {lab=PCAS}
N 1220 130 1120 130 {lab=PCAS}
N 1120 130 1120 -280 {lab=PCAS}
N 1220 -190 1220 10 {lab=PGATE}
N 1220 -120 1140 -120 {lab=PGATE}
N 1140 -120 1140 -400 {lab=PGATE}
N 1220 -310 1220 -250 {lab=#net5}
N 1220 -370 1220 -440 {lab=VDD}
N 1180 -220 1160 -220 {lab=PCAS}
N 1160 -220 1160 -280 {lab=PCAS}
N 1180 -340 1160 -340 {lab=PGATE}
N 1160 -340 1160 -400 {lab=PGATE}
N 1120 -280 2920 -280 {lab=PCAS}
N 1140 -400 2920 -400 {lab=PGATE}
N 1620 -370 1620 -440 {lab=VDD}
N 1620 -310 1620 -250 {lab=#net6}
N 1580 -340 1560 -340 {lab=PGATE}
N 1560 -340 1560 -400 {lab=PGATE}
N 1580 -220 1560 -220 {lab=PCAS}
N 1560 -220 1560 -280 {lab=PCAS}
N 1620 -190 1620 -100 {lab=ICOMP}
N 1620 -100 1680 -100 {lab=ICOMP}
N 2020 -370 2020 -440 {lab=VDD}
N 2020 -310 2020 -250 {lab=#net7}
N 1980 -340 1960 -340 {lab=PGATE}
N 1960 -340 1960 -400 {lab=PGATE}
N 1980 -220 1960 -220 {lab=PCAS}
N 1960 -220 1960 -280 {lab=PCAS}
N 2020 -190 2020 -100 {lab=ILAD}
N 2020 -100 2080 -100 {lab=ILAD}
N 2420 -370 2420 -440 {lab=VDD}
N 2420 -310 2420 -250 {lab=#net8}
N 2380 -340 2360 -340 {lab=PGATE}
N 2360 -340 2360 -400 {lab=PGATE}
N 2380 -220 2360 -220 {lab=PCAS}
N 2360 -220 2360 -280 {lab=PCAS}
N 2420 -190 2420 70 {lab=VG}
N 2420 130 2420 310 {lab=#net11}
N 2380 340 2360 340 {lab=VG}
N 2360 340 2360 40 {lab=VG}
N 2360 40 2420 40 {lab=VG}
N 2420 370 2420 440 {lab=VSS}
N 2420 -20 2240 -20 {lab=VG}
N 2240 -20 2240 310 {lab=VG}
N 2240 370 2240 440 {lab=VSS}
N 2420 0 2480 0 {lab=VG}
N 2980 -370 2980 -440 {lab=VDD}
N 2980 -310 2980 -250 {lab=#net9}
N 2940 -340 2920 -340 {lab=PGATE}
N 2920 -340 2920 -400 {lab=PGATE}
N 2940 -220 2920 -220 {lab=PCAS}
N 2920 -220 2920 -280 {lab=PCAS}
N 2980 -190 2980 310 {lab=VBN}
N 2940 340 2920 340 {lab=VBN}
N 2920 340 2920 260 {lab=VBN}
N 2920 260 2980 260 {lab=VBN}
N 2980 370 2980 440 {lab=VSS}
N 2980 200 2800 200 {lab=VBN}
N 2800 200 2800 310 {lab=VBN}
N 2800 370 2800 440 {lab=VSS}
N 2980 0 3040 0 {lab=VBN}
N 3380 -330 3380 -440 {lab=VDD}
N 3380 -270 3380 270 {lab=VCAS}
N 3380 330 3380 440 {lab=VSS}
N 3380 60 3560 60 {lab=VCAS}
N 3560 60 3560 110 {lab=VCAS}
N 3560 170 3560 440 {lab=VSS}
N 3380 0 3440 0 {lab=VCAS}
N 3380 -160 3900 -160 {lab=VCAS}
N 3900 -160 3900 -130 {lab=VCAS}
N 3780 -100 3860 -100 {lab=B_ON_N}
N 3900 -70 3900 270 {lab=VCAS_B}
N 3900 330 3900 440 {lab=VSS}
N 3780 300 3860 300 {lab=B_OFF}
N 3900 100 3960 100 {lab=VCAS_B}
N 4300 -370 4300 -440 {lab=VDD}
N 4180 -340 4260 -340 {lab=REP_ON_N}
N 4300 -310 4300 -230 {lab=#net10}
N 4300 -170 4300 270 {lab=VCAS_REP}
N 4300 330 4300 440 {lab=VSS}
N 4300 100 4640 100 {lab=VCAS_REP}
N 4640 100 4640 270 {lab=VCAS_REP}
N 4640 330 4640 440 {lab=VSS}
N 4520 300 4600 300 {lab=REP_OFF}
N 4640 100 4720 100 {lab=VCAS_REP}
C {devices/ipin.sym} -160 40 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 2480 0 0 0 {name=p2 lab=VG}
C {devices/opin.sym} 3040 0 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} 3440 0 0 0 {name=p4 lab=VCAS}
C {devices/opin.sym} 3960 100 0 0 {name=p5 lab=VCAS_B}
C {devices/opin.sym} 4720 100 0 0 {name=p6 lab=VCAS_REP}
C {devices/iopin.sym} 480 100 0 0 {name=p7 lab=ICMP}
C {devices/iopin.sym} 880 100 0 0 {name=p8 lab=IBUF}
C {devices/iopin.sym} 1680 -100 0 0 {name=p9 lab=ICOMP}
C {devices/iopin.sym} 2080 -100 0 0 {name=p10 lab=ILAD}
C {devices/ipin.sym} 3780 -100 0 0 {name=p11 lab=B_ON_N}
C {devices/ipin.sym} 3780 300 0 0 {name=p12 lab=B_OFF}
C {devices/ipin.sym} 4180 -340 0 0 {name=p13 lab=REP_ON_N}
C {devices/ipin.sym} 4520 300 0 0 {name=p14 lab=REP_OFF}
C {devices/iopin.sym} -160 -440 0 1 {name=p15 lab=VDD}
C {devices/iopin.sym} -160 440 0 1 {name=p16 lab=VSS}
C {devices/lab_wire.sym} 100 280 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_wire.sym} 100 400 0 0 {name=l2 sig_type=std_logic lab=NGATE}
C {devices/lab_wire.sym} 1300 -400 0 0 {name=l3 sig_type=std_logic lab=PGATE}
C {devices/lab_wire.sym} 1300 -280 0 0 {name=l4 sig_type=std_logic lab=PCAS}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 100 0 0 {name=R1
L=6.59
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 100 0 0 {name=l5 lab=VSS}
T {3.63 kohm at tt: lifts the
cascode gates 0.35 V above NGATE} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l6 lab=VSS}
T {master cascode,
two 10 um fingers} 120 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M1[1:0]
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
C {devices/lab_pin.sym} 20 340 0 1 {name=l7 lab=VSS}
T {master: L = 8 um for 1% copies;
two halves placed A B B A
with M3's} 120 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l8 lab=VSS}
T {ICMP cascode, as M2} 520 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M3[1:0]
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
C {devices/lab_pin.sym} 420 340 0 1 {name=l9 lab=VSS}
T {ICMP copy 1:1, as M1,
its halves inside M1's} 520 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M6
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
C {devices/lab_pin.sym} 820 220 0 1 {name=l10 lab=VSS}
T {IBUF cascode} 920 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=M5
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
C {devices/lab_pin.sym} 820 340 0 1 {name=l11 lab=VSS}
T {IBUF copy 1:5, 20 uA} 920 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M8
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
C {devices/lab_pin.sym} 1220 220 0 1 {name=l12 lab=VSS}
T {PMOS master sink cascode} 1320 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=M7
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
C {devices/lab_pin.sym} 1220 340 0 1 {name=l13 lab=VSS}
T {PMOS master sink, 20 uA} 1320 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1220 40 0 0 {name=R2
L=13.48
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l14 lab=VSS}
T {6.88 kohm at tt: holds the
PMOS cascode gates 0.14 V
below PGATE} 1340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M10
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
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l15 lab=VDD}
T {PMOS master cascode,
two 10 um fingers} 1320 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=M9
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
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l16 lab=VDD}
T {PMOS master, 20 uA; four 10 um
fingers like every PMOS copy} 1320 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -220 0 0 {name=M12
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
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l17 lab=VDD}
T {ICOMP cascode} 1720 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -340 0 0 {name=M11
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
C {devices/lab_pin.sym} 1620 -340 0 1 {name=l18 lab=VDD}
T {ICOMP copy, 20 uA} 1720 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -220 0 0 {name=M14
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
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l19 lab=VDD}
T {ILAD cascode} 2120 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -340 0 0 {name=M13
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
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l20 lab=VDD}
T {ILAD copy, 20 uA} 2120 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -220 0 0 {name=M16
W=110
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
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l21 lab=VDD}
T {VG feed cascode,
ten 11 um fingers} 2520 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -340 0 0 {name=M15
W=220
L=1
nf=22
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
C {devices/lab_pin.sym} 2420 -340 0 1 {name=l22 lab=VDD}
T {VG feed, 110 uA, 22 fingers:
16 mA at code 16 at tt} 2520 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=M19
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
C {devices/lab_pin.sym} 2420 340 0 1 {name=l23 lab=VSS}
T {VG reference: 5 um fingers like
the CS unit's, so it tracks
over corners} 2520 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 100 0 0 {name=M25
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l38 lab=VCAS}
T {M19's drain on a copy of the output
cascode, 10 um fingers at its current
density, so that M19 sees the CS drain
and VG follows the supply as the CS
does, as far as VG leaves it room} 2520 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 340 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {VG decoupling} 2080 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -220 0 0 {name=M18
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
C {devices/lab_pin.sym} 2980 -220 0 1 {name=l24 lab=VDD}
T {VBN feed cascode,
15 fingers} 3080 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -340 0 0 {name=M17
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
C {devices/lab_pin.sym} 2980 -340 0 1 {name=l25 lab=VDD}
T {VBN feed, 150 uA in 30 fingers,
so the preamp keeps 6 dB into
the drawn CS gate at ss} 3080 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 340 0 0 {name=M20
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
C {devices/lab_pin.sym} 2980 340 0 1 {name=l26 lab=VSS}
T {VBN reference, 1/72
of the preamp NMOS} 3080 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 340 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {VBN decoupling} 2620 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3380 -300 0 0 {name=R3
L=1.85
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 -300 0 0 {name=l27 lab=VSS}
T {VCAS at 0.98 VDD: the cascode VGS of
1.1 V leaves the CS only 0.5 V at ss.
R3 and R4 keep that ratio at 39.4 kohm,
45 uA, at tt} 3500 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3380 300 0 0 {name=R4
L=82.45
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 140 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
T {VCAS decoupling: four 20 um
units, since one 40 um plate
is over the kit's 30 um limit} 3580 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3880 -100 0 0 {name=M21
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -100 0 1 {name=l29 lab=VDD}
T {half B's cascode gates on VCAS:
0.37 kohm at tt, about half the
VCAS divider's output resistance,
so B's gates follow VCAS as it
recovers. Wider only deepens
the dip on half A.} 4000 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 300 0 0 {name=M22
W=10
L=0.5
nf=1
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
C {devices/lab_pin.sym} 3900 300 0 1 {name=l30 lab=VSS}
T {holds half B's gates at VSS in
the low step; 7 ns time constant
with their load. B_ON_N and B_OFF
come break-before-make.} 4000 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4280 -340 0 0 {name=M23
W=200
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4300 -340 0 1 {name=l31 lab=VDD}
T {at the divider's top, so the replica
divider draws nothing while the
replica is off. Its 70 ohm at tt is
taken out of R5; its spread over
corners leaves VCAS_REP within
2.5 mV of VCAS.} 4400 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4300 -200 0 0 {name=R5[2:0]
L=0.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l32 lab=VSS}
T {R3's device, shortened by
three times M23's 70 ohm} 4420 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 300 0 0 {name=R6[2:0]
L=82.45
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l33 lab=VSS}
T {copies of R4. Three copies
each way give a third of the
VCAS divider's output resistance,
so the 38 replica cascode gates
settle to 5 mV in 45 ns at ss.} 4320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4620 300 0 0 {name=M24
W=10
L=0.5
nf=1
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
C {devices/lab_pin.sym} 4640 300 0 1 {name=l34 lab=VSS}
T {holds the replica's gates
at VSS while it is off;
REP_ON_N and REP_OFF come
break-before-make} 4740 272 0 0 0.2 0.2 {}
