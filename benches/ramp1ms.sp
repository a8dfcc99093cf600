geoband start-up on a 1 ms supply ramp

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
* EN and RANGE follow the supply from zero, as pins driven from the same
* always-on domain would.
vdd vdd 0 pwl(0 0 1m {vdd})
ven en_src 0 pwl(0 0 1m {vdd})
ren en_src en 10k
vrange range_src 0 pwl(0 0 1m {range*vdd})
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref)
tran 100n 1.2m uic
wrdata ramp1ms.dat v(vref)

* PEAK OVER THE WHOLE RUN
* The settle measure sees only what follows the end of the ramp, and VREF can
* overshoot while the supply is still rising.
meas tran vref_final avg v(vref) from=1.19m to=1.2m
meas tran vref_max max v(vref) from=0 to=1.2m
let vref_peak_pct = (vref_max/vref_final - 1)*100
print vref_final vref_peak_pct
.endc
.end
