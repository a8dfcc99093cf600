* gb_startup: start-up of the geoband core, a hand-written subcircuit.
*
* While armed (park high) the kick pulls pg down with a level: MKN2 sinks a
* copy of a small reference current and MKD, a diode-connected pfet of the
* mirror's kind, turns it into a gate voltage, so the mirror settles at a
* multiple of the pull (pull_iop) instead of integrating on the pg node.
* The release is decided on the drop across R2 (vb - e2), which is zero with
* no current and in the diodes-off band and PTAT at the operating point: the
* comparator's built-in offset releases at about 0.65 Iop. The release is
* latched, and re-armed only by EN low or by the zero-current flag z. When a
* supply dip leaves the OTA no room to hold pg (pg near the sink), the
* headroom flag dumps pg to VDD, so z re-arms and the dip ends in a start
* from below. Once released every branch is off but the z flag's leakage and
* the headroom flag's mirror copy (about 30 nA).
*
* Ports: vdd vss, en enb (enable and its inverse), pg (mirror gate), vb e2 (the two ends
* of R2), va (Q1 emitter), vtop (top of the output string), park parkb
* (armed and its inverse), hold (vcp to VSS while armed), parkc parkcb (the
* OTA's park, armed and enabled, and its inverse).
*
* nrd and nrs hold the model default of 0.14/W; junction areas are W x 0.29 um.

.subckt gb_startup vdd vss en enb pg vb e2 va vtop park parkb hold parkc parkcb

* KICK REFERENCE, on only while armed and enabled
* About 0.7 uA at tt through 240 um of xhigh_po into the nfet diode MKN1.
* Both ends of the resistor are held at VSS when off: a floating xhigh_po
* end lets nkd float up and lock pg at VSS.
XMKE1 ke1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMKE2 ke2 parkb ke1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XRKI ke2 nkd vss sky130_fd_pr__res_xhigh_po_0p35 L=240
* diode W4 L4: long L so that the pull copies track it
XMKN1 nkd nkd vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
XMKNO1 nkd parkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMKNO2 nkd enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMKEO1 ke2 parkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMKEO2 ke2 enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* PULL AND KICK DIODE
* MKN2 W1.45 L8 is 0.18 of MKN1's W/L (0.12 uA at tt). MKD W3 L10 is a
* tenth of a mirror leg (W30 L10) as drawn, about a sixth in current with
* the narrow-width effect, so the kick alone would settle the mirror near
* 1.0 Iop at ss_cold, 1.4 at tt and 1.8 at ff_hot (pull_iop).
XMKN2 pg nkd vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=8 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
XMKD pg pg kds vdd sky130_fd_pr__pfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.047 nrs=0.047 sa=0 sb=0 sd=0
XMKDS kds parkb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0

* FAST PULL, while the mirror is under about 0.06 Iop
* MFP copies the diode current (W3 L10 like MKD) against about 3.6 nA from
* three W0.5 L20 nfets in series on nkd. While the copy is below that, f is
* low, fb high, and MKF (same as MKN1) adds a strong pull, so a cold start
* takes microseconds instead of charging pg with the level pull alone.
XMFPS fps parkb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMFP f pg fps vdd sky130_fd_pr__pfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.047 nrs=0.047 sa=0 sb=0 sd=0
XMFN1 f nkd fn1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMFN2 fn1 nkd fn2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMFN3 fn2 nkd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMFE f enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMFIP fb f vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMFIN fb f vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMKF pg nkd kf vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
XMKFS kf fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0

* CASCODE HOLD: hold = park, so vcp sits at VSS for the whole kick
* hold rises slowly (MHA1 L20 into the 0.5 pF gate of MHC), so at a re-arm
* vcp falls gently, and falls only once park is under about 0.5 V (pk2 from
* a ratioed inverter), so at a release vcp moves after the hand-over instant.
* A fast hold stepped co by up to 0.5 V in a few ns: after a dump vcp has
* risen, and the step coupled a 2 Iop spike into the output leg.
XMHP pk2 park vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMHN pk2 park vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
XMHA1 hold pk2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMHB1 hold pk2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMHC vss hold vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0

* RELEASE COMPARATOR, the R2 drop against the pair's built-in offset
* MC1 W5.5 against MC2A+MC2B W8, all L4 lvt: at equal currents vb must sit
* about 13 mV (PTAT) above e2 before o falls, and with the kick still rising
* the release lands at 0.6 to 0.7 Iop. lvt so that the tail keeps some
* headroom with e2 near 0.4 V when hot. The tail
* MCT (as MKN1) and the load MCLD/MCL (MKN3 W2, half the tail) run only
* while armed, because nkd is at VSS once released.
XMCT ct nkd vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
XMKN3 pld nkd vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
XMCLD pld pld vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
XMCL o pld vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
XMC1 o vb ct vss sky130_fd_pr__nfet_01v8_lvt W=5.5 L=4 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.025 nrs=0.025 sa=0 sb=0 sd=0
XMC2A vdd e2 ct vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
XMC2B vdd e2 ct vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
* o held high once released, so the comparator cannot act again, and with EN low
XMCO o park vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMCE o en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* ZERO-CURRENT FLAG z, re-arms the start-up
* Released: three W0.5 L20 pfets in series on vtop (off while vtop is at its
* level) against MZN, an lvt W4 L1 that va turns on. With no current va and
* vtop fall to VSS, MZN lets go and the pfets pull z high. While armed, MZS
* is open and MZK (a W0.5 L4 copy of the comparator load) holds z high.
* Never use W0.42 with L20: the kit's model has a negative output
* conductance there at ss.
XMZS z park zu0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMZU1 zu0 vtop zu1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMZU2 zu1 vtop zu2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMZU3 zu2 vtop vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMZK z pld vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMZN z va vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0
* z high with EN low, so no latch input floats
XMZE z en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* HEADROOM FLAG, held low while armed
* A pfet copy of the mirror (gate pg, W0.5 L20: 27 to 32 nA at Iop, a 20th
* of a leg with the narrow-width effect) against an lvt nfet on pg: lh rises
* when pg falls under about 0.2 V at ff_hot, 0.27 V at tt and 0.35 V at
* ss_cold, which a falling supply reaches near 1.2, 1.35 and 1.5 V. pg gets
* there only when the supply no longer lets the OTA's M6 hold pg up, so the M7
* sink runs it down and the mirror climbs over Iop, or when the OTA winds pg
* to VSS in a deep dip. In normal operation pg is 0.46 V
* (ss_cold, 1.62 V) or higher, and a 1.4 V dip at tt keeps pg at 0.32 V.
* MLU has no switch at its source: a source that steps to VDD at the release
* kicked pg through MLU's gate and raised the EN overshoot at ff, -20 C from
* 0.89 to 1.28 %.
* MLN W8 L1 lvt: wide and low-threshold so that it outdraws MLU's 27 to 32 nA
* for any pg above the trip levels given above
XMLU lh pg vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMLN lh pg vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0
XMLK lh park vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* DUMP LATCH
* dpb = NOR2(lh, dp), dp = NOR3(dpb, z, enb): set by lh, cleared by z or EN low
* dp rises through a weak MDC3 (W0.5 L8) into the gate of MDE, about 0.5 us,
* so one time step cannot carry it over. With minimum devices the latch
* flipped to set at the release of an EN start (ss_cold, RANGE high) with lh
* at VSS, and dumped a good start.
XMDA1 da1 lh vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMDA2 dpb dp da1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMDB1 dpb lh vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDB2 dpb dp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDC1 dc1 dpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMDC2 dc2 z dc1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMDC3 dp enb dc2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDD1 dp dpb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDD2 dp z vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDD3 dp enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMDE vss dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0

* DUMP PULL-UP
* pg to VDD while dp is set. The latch is not re-armed here: a re-arm with the
* mirror still on is released again at once by the comparator, and hold would
* step co under a live mirror. z re-arms once the current is gone. W0.5 L4
* (0.2 to 1.7 uA from 1.2 to 1.5 V) beats the M7 sink where the flag trips
* (in the 0.9 V dip at ff_hot only as the supply returns) and moves pg slowly
* enough that the mirror's gate-drain charge adds at most 0.1 Iop to the
* output leg; a W1 L0.5 switch coupled spikes of 1.3 to 2.5 Iop.
XMDP pg dpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* LATCH, minimum logic (pfets W1 L0.5, nfets W0.5 L0.5)
* relg = NOR3(o, enb, z): high when the comparator decides, enabled, current on
* q = NOR2(relg, qb), qb = NOR3(enb, z, q): q high is armed; relg clears q,
* EN low or z sets it
* parkb = not q, park = not parkb
XMRA1 ra1 o vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMRA2 ra2 enb ra1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMRA3 relg z ra2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMRB1 relg o vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMRB2 relg enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMRB3 relg z vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMQA1 qa1 relg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMQA2 q qb qa1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMQB1 q relg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMQB2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMSA1 sa1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMSA2 sa2 z sa1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMSA3 qb q sa2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMSB1 qb enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMSB2 qb z vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMSB3 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMI1P parkb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMI1N parkb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
XMI2P park parkb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMI2N park parkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0

* OTA PARK, armed and enabled
* parkc = q and en. With EN low the OTA is left unparked but unbiased (vbn at
* VSS), so its park switch is open and M6 can only pull pg toward VDD: a
* first-stage output at 0 V in power-down cannot drag pg through the switch.
XMPCA1 parkcb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMPCA2 parkcb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
* series nfets at W1, so the NAND pulls down as one W0.5 nfet
XMPCB1 parkcb q pcn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMPCB2 pcn en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMPCIP parkc parkcb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0
XMPCIN parkc parkcb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0
.ends

