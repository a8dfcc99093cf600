geoband recovery from supply dips

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY
* Power-up, then five dips with 10 us edges and 10 us at the bottom, each
* followed by 70 us of recovery. The deep dip lets the core collapse, so the
* start-up must fire again; the shallow ones starve the mirror only.
.param d1 = 0.9
.param d2 = 1.2
.param d3 = 1.3
.param d4 = 1.4
.param d5 = 1.5
vdd vdd 0 pwl(0 0 10u {vdd}
+ 80u {vdd} 90u {d1} 100u {d1} 110u {vdd}
+ 180u {vdd} 190u {d2} 200u {d2} 210u {vdd}
+ 280u {vdd} 290u {d3} 300u {d3} 310u {vdd}
+ 380u {vdd} 390u {d4} 400u {d4} 410u {vdd}
+ 480u {vdd} 490u {d5} 500u {d5} 510u {vdd})
* EN is tied to the supply through 10 kOhm, as an always-on domain drives it
ren vdd en 10k
vrange range_src 0 pwl(0 0 10u {range*vdd})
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
save v(vref) v(xdut.xopen.park) i(erep) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
tran 50n 580u uic
wrdata dip.dat v(vref)
wrdata dip_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)

* MIRROR CURRENT AND RE-ARMS
* Iop is the output leg's current settled before the first dip. For each dip
* dNN_imir_iop is the output leg's peak current from the start of the dip to
* the start of the next one, over Iop, and dNN_release_iop the current at the
* release where the start-up re-armed during that dip, over Iop (-1 where it
* did not re-arm, that is where park stayed low). imir_peak_iop is the largest of the five peaks.
* The release current is read 50 ns before park falls, as in the startup bench.
let imir = i(erep)
meas tran iop avg imir from=70u to=79u
meas tran p09 max imir from=80u to=180u
meas tran p12 max imir from=180u to=280u
meas tran p13 max imir from=280u to=380u
meas tran p14 max imir from=380u to=480u
meas tran p15 max imir from=480u to=580u
let d09_imir_iop = p09/iop
let d12_imir_iop = p12/iop
let d13_imir_iop = p13/iop
let d14_imir_iop = p14/iop
let d15_imir_iop = p15/iop
let imir_peak_iop = max(max(max(d09_imir_iop, d12_imir_iop), max(d13_imir_iop, d14_imir_iop)), d15_imir_iop)
let d09_release_iop = -1
let d12_release_iop = -1
let d13_release_iop = -1
let d14_release_iop = -1
let d15_release_iop = -1
meas tran a09 max v(xdut.xopen.park) from=80u to=180u
meas tran a12 max v(xdut.xopen.park) from=180u to=280u
meas tran a13 max v(xdut.xopen.park) from=280u to=380u
meas tran a14 max v(xdut.xopen.park) from=380u to=480u
meas tran a15 max v(xdut.xopen.park) from=480u to=580u
if a09 > 0.5
  meas tran r09 when v(xdut.xopen.park)=0.5 fall=last from=80u to=180u
  let b09 = r09 - 50n
  meas tran i09 find imir at=b09
  let d09_release_iop = i09/iop
end
if a12 > 0.5
  meas tran r12 when v(xdut.xopen.park)=0.5 fall=last from=180u to=280u
  let b12 = r12 - 50n
  meas tran i12 find imir at=b12
  let d12_release_iop = i12/iop
end
if a13 > 0.5
  meas tran r13 when v(xdut.xopen.park)=0.5 fall=last from=280u to=380u
  let b13 = r13 - 50n
  meas tran i13 find imir at=b13
  let d13_release_iop = i13/iop
end
if a14 > 0.5
  meas tran r14 when v(xdut.xopen.park)=0.5 fall=last from=380u to=480u
  let b14 = r14 - 50n
  meas tran i14 find imir at=b14
  let d14_release_iop = i14/iop
end
if a15 > 0.5
  meas tran r15 when v(xdut.xopen.park)=0.5 fall=last from=480u to=580u
  let b15 = r15 - 50n
  meas tran i15 find imir at=b15
  let d15_release_iop = i15/iop
end
print imir_peak_iop d09_imir_iop d12_imir_iop d13_imir_iop d14_imir_iop d15_imir_iop
print d09_release_iop d12_release_iop d13_release_iop d14_release_iop d15_release_iop
.endc
.end
