v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load mirror
Low overdrive at the mirror's current density,
so x sits at the level of pg. Long L for matching.} 0 -240 0 0 0.25 0.25 {}
T {input pair
W/L 10 stays in weak inversion with tail headroom
at 85 C. 160 um2 for about 0.27 mV offset.} -340 20 0 0 0.25 0.25 {}
T {tail, 1:1 copy of the vbn diode} 240 190 0 0 0.25 0.25 {}
T {tail switch, W4 L0.5, a few mV at the tail current
Opens the tail while parked, so the first stage
draws nothing and x stays where the park switch puts it.} -60 320 0 0 0.25 0.25 {}
T {M6 source switch, W4 L0.5, under 10 mV at 1.5x the vbn current
Opens M6 while parked: x sits at pg through the park switch,
so CC starts shorted and x starts at its operating level,
while M6 cannot fight the start-up's pull on pg.} 560 -380 0 0 0.25 0.25 {}
T {second stage
Same current density as the mirror,
gm6 above 3 gm1 for the Miller zero.} 460 -240 0 0 0.25 0.25 {}
T {sink, 1.5x the vbn current} 580 70 0 0 0.25 0.25 {}
T {sink switch
Opens the sink while parked to avoid
fighting the start-up pull on pg.} 600 150 0 0 0.25 0.25 {}
T {nulling resistor, about 0.42 MOhm (L57), near three times 1/gm6
so its zero sits in the left half-plane near the UGF
Miller cap, about 8.7 pF, UGF near 57 kHz at ss_cold and ff_hot,
nine 22 um units in parallel (the kit generator draws at most 30 um)} 740 -240 0 0 0.25 0.25 {}
T {park switch
x is shorted to out while parked. The first
stage then starts at the turn-on voltage of M6
rather than at a rail.} 920 130 0 0 0.25 0.25 {}
T {nrd and nrs hold the model default of 0.14/W, because the
symbol default of 0.29/W would add diffusion resistance.} 0 290 0 0 0.25 0.25 {}
N 120 -160 400 -160 {lab=vdd}
N 120 -160 120 -130 {lab=vdd}
N 280 -160 280 -130 {lab=vdd}
N 160 -100 240 -100 {lab=d2}
N 200 -100 200 -40 {lab=d2}
N 200 -40 280 -40 {lab=d2}
N 120 -70 120 20 {lab=x}
N 280 -70 280 20 {lab=d2}
N 120 80 120 110 {lab=tail}
N 280 80 280 110 {lab=tail}
N 120 110 280 110 {lab=tail}
N 200 110 200 140 {lab=tail}
N 520 200 520 240 {lab=vss}
N 200 240 520 240 {lab=vss}
N 520 -70 520 20 {lab=out}
N 520 80 520 140 {lab=s7}
N 800 -70 800 -10 {lab=cz}
N 1060 -70 1060 20 {lab=x}
C {devices/iopin.sym} -420 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -420 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -420 -240 0 0 {name=p3 lab=park}
C {devices/ipin.sym} -420 -210 0 0 {name=p4 lab=parkb}
C {devices/ipin.sym} -420 -180 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -420 -150 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -420 -120 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -420 -90 0 0 {name=p8 lab=vbn}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 240 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 1 {name=M3
W=4.4
L=10
nf=1
mult=1
ad=1.276
pd=9.38
as=1.276
ps=9.38
nrd="'0.14/4.4'"
nrs="'0.14/4.4'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M4
W=4.4
L=10
nf=1
mult=1
ad=1.276
pd=9.38
as=1.276
ps=9.38
nrd="'0.14/4.4'"
nrs="'0.14/4.4'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l32 sig_type=std_logic lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M1
W=40
L=4
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.14/40'"
nrs="'0.14/40'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 50 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 50 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 1 {name=M2
W=40
L=4
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd="'0.14/40'"
nrs="'0.14/40'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 50 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 110 0 1 {name=l10 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 180 170 0 0 {name=M5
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
C {devices/lab_pin.sym} 160 170 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 200 170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 200 0 1 {name=l33 sig_type=std_logic lab=t5}
C {sky130_fd_pr/nfet_01v8.sym} 180 370 0 0 {name=M5S
W=4
L=0.5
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
C {devices/lab_pin.sym} 200 340 0 1 {name=l34 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 160 370 0 0 {name=l35 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 200 370 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 400 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6
W=15
L=10
nf=1
mult=1
ad=4.35
pd=30.58
as=4.35
ps=30.58
nrd="'0.14/15'"
nrs="'0.14/15'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l38 sig_type=std_logic lab=s6}
C {sky130_fd_pr/pfet_01v8.sym} 660 -280 0 0 {name=M6S
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14/4'"
nrs="'0.14/4'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -310 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l40 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l42 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l15 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M7
W=6
L=8
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.14/6'"
nrs="'0.14/6'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 50 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 50 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 110 0 1 {name=l18 sig_type=std_logic lab=s7}
C {sky130_fd_pr/nfet_01v8.sym} 500 170 0 0 {name=M7S
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.14/2'"
nrs="'0.14/2'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 170 0 0 {name=l19 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 520 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -100 0 0 {name=RZ
L=57
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l23 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 20 2 0 {name=CC
model=cap_mim_m3_1
W=22
L=22
MF=9
spiceprefix=X}
C {devices/lab_pin.sym} 800 50 0 1 {name=l24 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -100 0 0 {name=MPP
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
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l26 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l28 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1040 50 0 0 {name=MPN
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
C {devices/lab_pin.sym} 1020 50 0 0 {name=l29 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l31 sig_type=std_logic lab=out}
N 1260 -70 1260 20 {lab=cz}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=MZP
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
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l44 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -20 0 1 {name=l46 sig_type=std_logic lab=cz}
C {sky130_fd_pr/nfet_01v8.sym} 1240 50 0 0 {name=MZN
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
C {devices/lab_pin.sym} 1220 50 0 0 {name=l47 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l49 sig_type=std_logic lab=out}
T {Miller switch
cz is held at out while parked, so CC holds no
charge at the release. Without it cz lags the kick
through RZ and pushes x away as the OTA takes over.} 1180 130 0 0 0.25 0.25 {}
