geoband release latch started at its balance point

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
* Supply and EN are up from the start, and the run begins from an operating
* point, not from uic.
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

* STATE AT THE DECISION
* q and qb sit at the latch's balance point, 0.4 VDD (0.65 V at ss_cold,
* 0.72 V at tt, 0.79 V at ff_hot), while park, parkb, parkc and parkcb still
* read armed, as in the nanoseconds after the comparator's decision before
* the inverters follow q. The operating point is solved with these six nodes
* held, so the kick, the parked OTA and the cascode hold carry the core to the
* kick's level (pull_iop) with z low, and relg is whatever the start-up makes
* of that state. The transient lets all six go. VREF begins at the kick's
* level, so the peak printed is that start and not an overshoot.
.ic v(xdut.xopen.xstart.q)={0.4*vdd} v(xdut.xopen.xstart.qb)={0.4*vdd}
.ic v(xdut.xopen.park)={vdd} v(xdut.xopen.parkb)=0 v(xdut.xopen.parkc)={vdd} v(xdut.xopen.parkcb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
+ v(xdut.xopen.xstart.q) v(xdut.xopen.xstart.qb) v(xdut.xopen.xstart.relg) v(xdut.xopen.xstart.z) v(xdut.xopen.park)
tran 50n 60u

* START STATE
* A failed operating point becomes a transient one without a word, and one
* found at zero current holds z high and re-arms. Either would make this an
* ordinary start, so the data is written only when the first point has the
* latch balanced, park armed and z low, and a run without it fails in its
* measurements. relg_start_v shows whether the reset holds at the balance point.
let supply = v(vdd)[0]
let q_start_v = v(xdut.xopen.xstart.q)[0]
let qb_start_v = v(xdut.xopen.xstart.qb)[0]
let relg_start_v = v(xdut.xopen.xstart.relg)[0]
let z_start_v = v(xdut.xopen.xstart.z)[0]
let park_start_v = v(xdut.xopen.park)[0]
let reset_held = relg_start_v/supply
print q_start_v qb_start_v relg_start_v z_start_v park_start_v reset_held
* Comparisons are written lt and gt, because < and > redirect a control line.
let balanced = abs(q_start_v - 0.4*supply) lt 0.01 and abs(qb_start_v - 0.4*supply) lt 0.01
let kicked = park_start_v gt supply/2 and z_start_v lt supply/2
if balanced and kicked
  wrdata start_latch.dat v(vref)
  wrdata start_latch_band.dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
else
  echo "start_latch: the run does not begin with the latch balanced, park armed and z low"
end

* LATCH RESOLUTION
* Time until q and qb are half the supply apart, and the side taken: 1 for
* released (q low), 0 for armed again.
let split = abs(v(xdut.xopen.xstart.qb) - v(xdut.xopen.xstart.q))/v(vdd)
meas tran resolve when split=0.5 cross=1
let latch_resolve_ns = resolve*1e9
meas tran q_end avg v(xdut.xopen.xstart.q) from=55u to=60u
let latch_released = q_end lt supply/2
print latch_resolve_ns latch_released
.endc
.end
