geoband start-up from zero current: supply ramp, EN, and a 1 us EN-low pulse

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
* Supply ramps from zero in 10 us with EN tied to it. EN is dropped at 80 us
* and raised at 100 us on the settled supply, then dropped for 1 us at 180 us.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd} 80u {vdd} 80.1u 0 100u 0 100.1u {vdd}
+ 180u {vdd} 180.1u 0 181u 0 181.1u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* OUTPUT-LEG CURRENT PROBE
* A copy of one mirror leg (W30 L10) on pg with its drain held at co, so its
* current is the output leg's, read the same way from schematic or extracted.
xrep rep xdut.pg vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0047 nrs=0.0047
erep rep 0 xdut.xopen.co 0 1

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2) v(xdut.xopen.park) v(xdut.xopen.vcp) v(xdut.xopen.xcore.xota_x)
+ i(erep)
+ @m.xdut.xopen.xstart.xmkn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xopen.xstart.xmkd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmke1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmkds.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmfps.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmcld.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmcl.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmzu3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmzk.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmlu.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xstart.xmdp.msky130_fd_pr__pfet_01v8[id]
tran 50n 260u uic
wrdata startup.dat v(vref)
wrdata startup_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)

* START-UP CURRENT
* Every supply branch of the start-up: the kick reference, the kick diode,
* the fast-pull copy, the comparator load, the zero-current flag, the
* headroom flag's mirror copy, the dump pull-up, and the pull on pg. The
* logic draws leakage only.
let imir = i(erep)
let ipull = @m.xdut.xopen.xstart.xmkn2.msky130_fd_pr__nfet_01v8[id]
let ikd = -@m.xdut.xopen.xstart.xmkd.msky130_fd_pr__pfet_01v8[id]
let istart = abs(@m.xdut.xopen.xstart.xmke1.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmkds.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmfps.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmcld.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmcl.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmzu3.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmzk.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmlu.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xopen.xstart.xmdp.msky130_fd_pr__pfet_01v8[id]) + abs(ipull)
meas tran istart_ramp avg istart from=59u to=61u
meas tran istart_en avg istart from=159u to=161u
let startup_na = max(istart_ramp, istart_en)*1e9

* STATE AT EN
* x, the OTA's first-stage output, floats while EN is low, because the OTA
* is unbiased and not parked then.
meas tran x_at_en_v find v(xdut.xopen.xcore.xota_x) at=100u

* OPERATING CURRENT
* Iop is the output leg's current settled after the EN start.
meas tran iop avg imir from=170u to=179u

* RELEASE AND KICK LEVEL
* release_iop: output-leg current at the release over Iop, read 50 ns before
* park falls. vcp is let go on the same edge, and the step of co adds a
* displacement current to the replica that is not the mirror's.
* pull_iop: the level the kick alone would carry the mirror to, the pull
* current times the mirror-to-kick-diode current ratio read 0.2 us before
* the release, over Iop. A start that never releases leaves its measures
* empty, which fails every row of the run.
meas tran rel_ramp when v(xdut.xopen.park)=0.5 fall=last from=1u to=80u
meas tran rel_en when v(xdut.xopen.park)=0.5 fall=last from=100u to=180u
meas tran rel_pulse when v(xdut.xopen.park)=0.5 fall=last from=181u to=260u
let at_ramp = rel_ramp - 50n
meas tran irel_ramp find imir at=at_ramp
let at_en = rel_en - 50n
meas tran irel_en find imir at=at_en
let at_pulse = rel_pulse - 50n
meas tran irel_pulse find imir at=at_pulse
let pre_ramp = rel_ramp - 0.2u
let pre_en = rel_en - 0.2u
let pre_pulse = rel_pulse - 0.2u
meas tran ipull_ramp find ipull at=pre_ramp
meas tran ikd_ramp find ikd at=pre_ramp
meas tran imk_ramp find imir at=pre_ramp
meas tran ipull_en find ipull at=pre_en
meas tran ikd_en find ikd at=pre_en
meas tran imk_en find imir at=pre_en
meas tran ipull_pulse find ipull at=pre_pulse
meas tran ikd_pulse find ikd at=pre_pulse
meas tran imk_pulse find imir at=pre_pulse
let release_iop_ramp = irel_ramp/iop
let release_iop_en = irel_en/iop
let release_iop_pulse = irel_pulse/iop
let pull_iop_ramp = abs(imk_ramp/ikd_ramp*ipull_ramp/iop)
let pull_iop_en = abs(imk_en/ikd_en*ipull_en/iop)
let pull_iop_pulse = abs(imk_pulse/ikd_pulse*ipull_pulse/iop)

* CASCODE GATE DURING THE KICK
* vcp 0.2 us before the EN start's release; held at VSS while armed, so the
* cascodes are fully on.
meas tran vcp_kick_v find v(xdut.xopen.vcp) at=pre_en

print startup_na x_at_en_v vcp_kick_v
+ release_iop_ramp release_iop_en release_iop_pulse
+ pull_iop_ramp pull_iop_en pull_iop_pulse
.endc
.end
