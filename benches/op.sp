geoband operating point after power-up

.include ../cells/geoband.spice
.option num_threads=1
.param nominal = {0.6 + 0.3*range}

* SUPPLY AND PINS
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* nominal as a node, because .control cannot read a .param
vnominal nominal 0 {nominal}

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(nominal) i(vdd) v(xdut.pg) v(xdut.xopen.vcp) v(xdut.xopen.va) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.vb) v(xdut.xopen.e2) v(xdut.xopen.xcore.ca) v(xdut.xopen.xcore.cb) v(xdut.xopen.co) v(xdut.xopen.xcore.xota_tail) v(xdut.xopen.xcore.xota_x) v(xdut.xopen.xcore.xota_d2)
tran 50n 150u uic
wrdata op_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)

* SETTLED VALUES
meas tran vref avg v(vref) from=140u to=150u
meas tran vdd_v avg v(vdd) from=140u to=150u
meas tran nominal avg v(nominal) from=140u to=150u
meas tran idd avg i(vdd) from=140u to=150u
meas tran pg avg v(xdut.pg) from=140u to=150u
meas tran vcp avg v(xdut.xopen.vcp) from=140u to=150u
meas tran va avg v(xdut.xopen.va) from=140u to=150u
meas tran vb avg v(xdut.xopen.vb) from=140u to=150u
meas tran vtop avg v(xdut.xopen.vtop) from=140u to=150u
meas tran ca avg v(xdut.xopen.xcore.ca) from=140u to=150u
meas tran cb avg v(xdut.xopen.xcore.cb) from=140u to=150u
meas tran co avg v(xdut.xopen.co) from=140u to=150u
meas tran tail avg v(xdut.xopen.xcore.xota_tail) from=140u to=150u
meas tran x avg v(xdut.xopen.xcore.xota_x) from=140u to=150u
meas tran d2 avg v(xdut.xopen.xcore.xota_d2) from=140u to=150u

* FIGURES
let vref_err_pct = (vref/nominal - 1)*100
let idd_ua = -idd*1e6

* Headroom is each device's VDS less 100 mV, taken as VDsat (about 4 VT) for
* these weak to moderate inversion devices.
let hr_pair_mv = (min(x, d2) - tail - 0.1)*1e3
let hr_tail_mv = (tail - 0.1)*1e3
let hr_mirror_mv = (vdd_v - max(max(ca, cb), co) - 0.1)*1e3
let hr_cascode_mv = (min(min(ca - va, cb - vb), co - vtop) - 0.1)*1e3
let hr_load_mv = (vdd_v - max(x, d2) - 0.1)*1e3
let hr_sink_mv = (pg - 0.1)*1e3
let hr_m6_mv = (vdd_v - pg - 0.1)*1e3
let hr_vcp_mv = (vcp - 0.1)*1e3
print vref vref_err_pct idd_ua pg vcp va vb
print hr_pair_mv hr_tail_mv hr_mirror_mv hr_cascode_mv hr_load_mv hr_sink_mv hr_m6_mv hr_vcp_mv
.endc
.end
