geoband slow supply descent into the low-supply band

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY
* Power-up, then a 200 us descent to 1.25 V, 20 us held there and a 10 us
* return. The hold lies under the supply at which the comparator's load and
* the zero-current flag's keeper lose their levels (about 1.31 V at ss_cold by
* hand), where a release can come inside the diodes-off band.
.param bottom = 1.25
vdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 300u {bottom} 320u {bottom} 330u {vdd} 430u {vdd})
* EN is tied to the supply through 10 kOhm, as an always-on domain drives it
ren vdd en 10k
vrange range_src 0 pwl(0 0 10u {range*vdd})
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* OUTPUT-LEG CURRENT PROBE, as in the dip bench
xrep rep xdut.pg vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0047 nrs=0.0047
erep rep 0 xdut.xopen.co 0 1

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xopen.park) i(erep) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2) v(xdut.xopen.vtop) v(xdut.xopen.vtap)
tran 50n 430u uic
wrdata descent.dat v(vref) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)

* STATE AT THE END OF THE HOLD
* r2_drop_mv is vb - e2 over the last microsecond of the hold, and
* imir_hold_iop the output leg's current there over Iop. A core that is
* released (park low) with the drop under 5 mV sits in the diodes-off band,
* and band_held reads 1.
let imir = i(erep)
let r2_drop = v(xdut.xopen.vb) - v(xdut.xopen.e2)
meas tran iop avg imir from=90u to=99u
meas tran imir_hold avg imir from=319u to=320u
meas tran drop_hold avg r2_drop from=319u to=320u
meas tran park_hold avg v(xdut.xopen.park) from=319u to=320u
let imir_hold_iop = imir_hold/iop
let r2_drop_mv = drop_hold*1e3
let band_held = 0
if park_hold < 0.5
  if r2_drop_mv < 5
    let band_held = 1
  end
end

* LAST RELEASE BEFORE THE RETURN
* The release current is read 50 ns before park falls, as in the dip bench,
* with the supply at that instant. Both read -1 where no re-arm was released.
let release_iop = -1
let release_vdd = -1
meas tran armed max v(xdut.xopen.park) from=100u to=320u
if armed > 0.5
  meas tran rearm when v(xdut.xopen.park)=0.5 rise=1 from=100u to=320u
  meas tran park_low min v(xdut.xopen.park) from=rearm to=320u
  if park_low < 0.5
    meas tran release when v(xdut.xopen.park)=0.5 fall=last from=rearm to=320u
    let before = release - 50n
    meas tran imir_release find imir at=before
    meas tran vdd_release find v(vdd) at=release
    let release_iop = imir_release/iop
    let release_vdd = vdd_release
  end
end

print r2_drop_mv imir_hold_iop band_held release_iop release_vdd
.endc
.end
