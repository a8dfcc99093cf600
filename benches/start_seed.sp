geoband EN start from a settled supply, short, for mismatch seeds

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
* The supply ramps with EN low and EN rises at 20 us, as in the startup
* bench's EN case, which this deck repeats alone to keep seeded runs short.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 20u 0 20.1u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
tran 50n 90u uic
wrdata start_seed.dat v(vref)
wrdata start_seed_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
.endc
.end
