v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier} 520 -660 0 0 0.25 0.25 {}
T {mirror, W30 L10
Low overdrive for headroom at ss -20 C.
300 um2 for 0.2 % per leg.} 600 -490 0 0 0.25 0.25 {}
T {cascodes, W20 L1} 800 -210 0 0 0.25 0.25 {}
T {parks pg at VDD while EN is low} 940 -430 0 0 0.25 0.25 {}
T {vtop, vtap, va, vb and e2 to VSS while EN is low, so an EN-low
pulse of any length leaves no charge on the strings. Each is a
W0.7 L0.5 switch on enb behind an always-on W0.7 L10 nfet, so the
strings empty over several 50 ns steps (emptied in a few ns, one
once jumped to the res_xhigh_po model's negative-resistance
solution) while the long channel never switches: as the switch
itself, a W1 L20 device pushed vtop to -0.44 V with its channel
charge as EN rose. W0.7 because the layout script's rows of
narrower devices leave m1 slivers under the width rule.} 1160 -330 0 0 0.25 0.25 {}
T {Q1, 1x} 30 150 0 0 0.25 0.25 {}
T {Q2, 8 separate units (1:8)} 470 250 0 0 0.25 0.25 {}
T {resistor unit res_xhigh_po_1p41 L=13.5, about 20 kOhm
R1A and R1B 107 units (2.14 MOhm), R2 10 units.
R1/R2 = 10.7 for a low TC with and without the body TC.} 20 320 0 0 0.25 0.25 {}
T {R3A 26 and R3B 52 units
0.9 V at vtop, 0.6 V at vtap} 1080 100 0 0 0.25 0.25 {}
T {Each string and Q2 is one vector instance that netlists as separate units.
Units made with m= would share one mismatch draw.} 20 400 0 0 0.25 0.25 {}
T {nrd and nrs hold the model default of 0.14/W, because the
symbol default of 0.29/W would add diffusion resistance.} 20 460 0 0 0.25 0.25 {}
N 120 -360 1020 -360 {lab=vdd}
N 120 -360 120 -330 {lab=vdd}
N 420 -360 420 -330 {lab=vdd}
N 720 -360 720 -330 {lab=vdd}
N 1020 -360 1020 -330 {lab=vdd}
N 120 -270 120 -230 {lab=cA}
N 420 -270 420 -230 {lab=cB}
N 720 -270 720 -230 {lab=co}
N 120 -170 120 -130 {lab=va}
N 420 -170 420 -130 {lab=vb}
N 720 -170 720 -130 {lab=vtop}
C {devices/iopin.sym} -420 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -420 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=enb}
C {devices/ipin.sym} -420 -180 0 0 {name=p5 lab=park}
C {devices/ipin.sym} -420 -150 0 0 {name=p6 lab=parkb}
C {devices/iopin.sym} -420 -120 0 0 {name=p7 lab=pg}
C {devices/opin.sym} -420 -90 0 0 {name=p8 lab=og}
C {devices/ipin.sym} -420 -60 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} -420 -30 0 0 {name=p10 lab=vbn}
C {devices/opin.sym} -420 0 0 0 {name=p11 lab=va}
C {devices/opin.sym} -420 30 0 0 {name=p12 lab=vtop}
C {devices/opin.sym} -420 60 0 0 {name=p13 lab=vtap}
C {devices/opin.sym} -420 90 0 0 {name=p14 lab=vb}
C {devices/opin.sym} -420 120 0 0 {name=p15 lab=e2}
C {devices/opin.sym} -420 150 0 0 {name=p16 lab=co}
C {gb_ota.sym} 400 -560 0 0 {name=XOTA}
C {devices/lab_pin.sym} 400 -660 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -360 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -460 1 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -460 1 0 {name=l3 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 440 -460 1 0 {name=l4 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 300 -580 0 0 {name=l5 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l6 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l7 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 300 -500 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MMA
W=30
L=10
nf=1
mult=1
ad=8.7
pd=60.58
as=8.7
ps=60.58
nrd="'0.14/30'"
nrs="'0.14/30'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MCA
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.14/20'"
nrs="'0.14/20'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l13 sig_type=std_logic lab=cA}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l15 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MMB
W=30
L=10
nf=1
mult=1
ad=8.7
pd=60.58
as=8.7
ps=60.58
nrd="'0.14/30'"
nrs="'0.14/30'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MCB
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.14/20'"
nrs="'0.14/20'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l21 sig_type=std_logic lab=cB}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MMO
W=30
L=10
nf=1
mult=1
ad=8.7
pd=60.58
as=8.7
ps=60.58
nrd="'0.14/30'"
nrs="'0.14/30'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MCO
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.14/20'"
nrs="'0.14/20'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l29 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l31 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPG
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
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 100 100 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l37 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 80 100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 320 100 2 0 {name=R1A_[0..106]
L=13.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l40 sig_type=std_logic lab=va,R1A_[1..106]}
C {devices/lab_pin.sym} 320 130 0 1 {name=l41 sig_type=std_logic lab=R1A_[1..106],vss}
C {devices/lab_pin.sym} 340 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 560 40 2 0 {name=R2_[0..9]
L=13.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 10 0 1 {name=l43 sig_type=std_logic lab=vb,R2_[1..9]}
C {devices/lab_pin.sym} 560 70 0 1 {name=l44 sig_type=std_logic lab=R2_[1..9],e2}
C {devices/lab_pin.sym} 580 40 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 540 200 0 0 {name=Q2_[0..7]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 170 0 1 {name=l46 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 230 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 780 100 2 0 {name=R1B_[0..106]
L=13.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 70 0 1 {name=l49 sig_type=std_logic lab=vb,R1B_[1..106]}
C {devices/lab_pin.sym} 780 130 0 1 {name=l50 sig_type=std_logic lab=R1B_[1..106],vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 40 2 0 {name=R3A_[0..25]
L=13.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l52 sig_type=std_logic lab=vtop,R3A_[1..25]}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l53 sig_type=std_logic lab=R3A_[1..25],vtap}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 200 2 0 {name=R3B_[0..51]
L=13.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l55 sig_type=std_logic lab=vtap,R3B_[1..51]}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l56 sig_type=std_logic lab=R3B_[1..51],vss}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MVT
W=0.7
L=0.5
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l70 sig_type=std_logic lab=vtd}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l71 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -120 0 0 {name=MVP
W=0.7
L=0.5
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -150 0 1 {name=l74 sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l75 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1380 -120 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -90 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -120 0 0 {name=MVA
W=0.7
L=0.5
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -150 0 1 {name=l200 sig_type=std_logic lab=vad}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l201 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -90 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -120 0 0 {name=MVB
W=0.7
L=0.5
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l204 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1660 -120 0 0 {name=l205 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -120 0 0 {name=MVE
W=0.7
L=0.5
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -150 0 1 {name=l208 sig_type=std_logic lab=ved}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l209 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -90 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MVTL
W=0.7
L=10
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l212 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l214 sig_type=std_logic lab=vtd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MVPL
W=0.7
L=10
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -230 0 1 {name=l216 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l218 sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -200 0 0 {name=MVAL
W=0.7
L=10
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -230 0 1 {name=l220 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -170 0 1 {name=l222 sig_type=std_logic lab=vad}
C {devices/lab_pin.sym} 1540 -200 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MVBL
W=0.7
L=10
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l224 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l226 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -200 0 0 {name=MVEL
W=0.7
L=10
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd="'0.14/0.7'"
nrs="'0.14/0.7'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -230 0 1 {name=l228 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 -170 0 1 {name=l230 sig_type=std_logic lab=ved}
C {devices/lab_pin.sym} 1860 -200 0 1 {name=l231 sig_type=std_logic lab=vss}
