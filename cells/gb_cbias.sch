v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source degeneration, about 0.5 MOhm} 160 -250 0 0 0.25 0.25 {}
T {pg copy, W60 L10} 200 -130 0 0 0.25 0.25 {}
T {vbn diode} 10 110 0 0 0.25 0.25 {}
T {sink for the cascode bias} 440 100 0 0 0.25 0.25 {}
T {vcp diode, W0.5 L10
Narrow to put vcp one large VSG below VDD,
which leaves the cascodes their headroom.} 480 -150 0 0 0.25 0.25 {}
T {vbn to VSS while EN is low; vcp to VSS while hold is high
(EN low, or the start-up parked), so the cascodes are fully on
during the kick and never block the mirror} 660 160 0 0 0.25 0.25 {}
T {nrd and nrs hold the model default of 0.14/W, because the
symbol default of 0.29/W would add diffusion resistance.} 0 220 0 0 0.25 0.25 {}
N 120 -280 420 -280 {lab=vdd}
N 120 -280 120 -250 {lab=vdd}
N 420 -280 420 -200 {lab=vdd}
N 120 -190 120 -130 {lab=sb}
N 120 -70 120 30 {lab=vbn}
N 80 0 80 60 {lab=vbn}
N 80 0 120 0 {lab=vbn}
N 420 -70 420 30 {lab=vcp}
N 380 -100 380 -50 {lab=vcp}
N 380 -50 420 -50 {lab=vcp}
N 120 90 120 140 {lab=vss}
N 420 90 420 140 {lab=vss}
N 720 90 720 140 {lab=vss}
N 920 90 920 140 {lab=vss}
N 120 140 920 140 {lab=vss}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=enb}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=pg}
C {devices/ipin.sym} -300 -90 0 0 {name=p8 lab=hold}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=vcp}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=vbn}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 140 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 120 -220 2 0 {name=RB
L=70
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l4 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MB1
W=60
L=10
nf=1
mult=1
ad=17.4
pd=120.6
as=17.4
ps=120.6
nrd="'0.14/60'"
nrs="'0.14/60'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l5 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MB2
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14/4'"
nrs="'0.14/4'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MB4
W=0.5
L=10
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.14/0.5'"
nrs="'0.14/0.5'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l10 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MB3
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14/4'"
nrs="'0.14/4'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 60 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MBP1
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 680 60 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 720 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MBP2
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 880 60 0 0 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -170 0 0 {name=MBS
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l90 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {cuts the vcp diode while EN is low,
because vcp is then parked at VSS} 450 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -170 0 0 {name=MBN1
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.14/0.5'"
nrs="'0.14/0.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l92 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l93 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l95 sig_type=std_logic lab=vss}
T {holds sv at VSS while EN is low, so no node floats} 560 -270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l96 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l97 sig_type=std_logic lab=sv}
C {sky130_fd_pr/pfet_01v8.sym} 800 -170 0 0 {name=MBH
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l98 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l99 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l101 sig_type=std_logic lab=sv}
T {also cuts it while hold pulls vcp to VSS,
to avoid a current through MB4 into MBP2} 760 -260 0 0 0.25 0.25 {}
T {RF and the gate of MB1 (about 1.2 pF) make a
low-pass on pg at 21 to 29 kHz, under the loop
crossover. vbn then stops following pg there.} 1040 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -160 0 0 {name=RF
L=750
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l102 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l103 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l104 sig_type=std_logic lab=vss}
T {shorts RF while hold is high, because the OTA
needs vbn at its level when the start-up releases} 1040 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MBYN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l105 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l106 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l107 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=MBYP
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l109 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l110 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l111 sig_type=std_logic lab=pg_filtered}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {hold inverter} 1460 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MBIP
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l114 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l115 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MBIN
W=0.5
L=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.14/0.5'"
nrs="'0.14/0.5'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l117 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l118 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l120 sig_type=std_logic lab=vss}
