geoband box temperature coefficient

.include ../cells/geoband.spice
.option num_threads=1

* SUPPLY AND PINS
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_src 0 dc {vdd} pwl(0 0 10u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k

xdut vdd 0 en range vref geoband

* LOAD
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

* run temperature as a node
btemp temperature 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(temperature) v(vdd) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)

* ONE POWER-UP PER TEMPERATURE
* A dc temperature sweep is not used, because the whole circuit's dc operating
* point lands in the start-up's held state or at zero current. The step is held
* to 50 ns because with 100 ns a res_xhigh_po string once jumped to a negative
* resistance solution during a start-up transient.
let temperatures = vector(12)
let settled = vector(12)
let index = 0
let unsettled = 0

* ngspice reads a dot after a variable as part of the variable's name, so the
* band runs' extension comes from a variable (tc_band-20.dat and so on).
set dat = .dat
foreach degrees -20 -10 0 10 20 30 40 50 60 70 80 85
  option temp = $degrees
  tran 50n 100u uic
  meas tran vref_now avg v(vref) from=90u to=100u
  meas tran vref_before avg v(vref) from=80u to=90u
  if abs(vref_now - vref_before) > 1e-3*abs(vref_now)
    let const.unsettled = const.unsettled + 1
  end
  meas tran temp_now avg v(temperature) from=90u to=100u
  let const.temperatures[const.index] = temp_now
  let const.settled[const.index] = vref_now
  let const.index = const.index + 1
  wrdata tc_band$degrees$dat v(vdd) v(vref) v(xdut.xopen.vtop) v(xdut.xopen.vtap) v(xdut.xopen.va) v(xdut.xopen.vb) v(xdut.xopen.e2)
  destroy $curplot
end

* TABLE FOR THE BOX METHOD
* A point still moving by more than 0.1 % over its last 20 us is counted, so an
* unsettled start-up is named as the cause of a large box TC.
let tc_unsettled = const.unsettled
print tc_unsettled
setplot new
let temperature = const.temperatures
let vref = const.settled
setscale temperature
wrdata tc.dat vref
print temperature vref
.endc
.end
