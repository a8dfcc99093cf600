geoband EN start with the OTA's first-stage output forced to 0 V

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
* The supply is up with EN low. Until EN rises at 40 us a switch holds x, the
* first stage's output, at VSS against its park switch; it opens as EN rises.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 40u 0 40.1u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k
vforce force 0 pwl(0 1 40u 1 40.1u 0)
sforce xdut.xopen.xcore.xota_x 0 force 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12

xdut vdd 0 en range vref geoband

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xopen.xcore.xota_x) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
tran 50n 120u uic
wrdata start_x0.dat v(vref)
wrdata start_x0_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
meas tran x_forced_v find v(xdut.xopen.xcore.xota_x) at=39u
print x_forced_v
.endc
.end
