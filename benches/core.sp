gb_core alone, loop closed at og, settled vtop

.option num_threads=1

* SUPPLY AND CONTROLS
* EN is high from the start. park is held high until 20 us, as while the
* start-up circuit kicks the core, and then released.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd})
ren en_src en 10k
venb enb_src 0 0
renb enb_src enb 10k
vpark park_src 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
rpark park_src park 10k
vparkb parkb_src 0 pwl(0 0 20u 0 20.1u {vdd})
rparkb parkb_src parkb 10k

* BIAS
* Diodes of the kit's devices fed through resistors stand in for gb_cbias:
* an nfet like its vbn diode and a pfet like its cascode-gate diode.
rbn vdd vbn 4.5meg
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
rcp vcp 0 3meg

* START
* While parked, a 0.6 uA sink into a pfet diode of a mirror leg's size sets
* pg near its operating level, and the OTA takes over at 20 us. A bare 2 uA
* pull with the OTA running drove vtop to the rail, after which the
* extracted core fell back into its low-current state at tt.
ikick pg 0 pwl(0 0 10u 0 10.1u 0.6u 20u 0.6u 20.1u 0)
xkd pg pg kds vdd sky130_fd_pr__pfet_01v8 W=30 L=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xks kds parkb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcore vdd 0 en enb park parkb pg pg vcp vbn va vtop vtap vb e2 co gb_core

.control
set num_threads=1
save v(vtop) v(va) v(vb) v(pg)
tran 100n 150u uic
meas tran vtop_early avg v(vtop) from=120u to=130u
meas tran vtop_late avg v(vtop) from=140u to=150u
meas tran va_v avg v(va) from=140u to=150u
meas tran vb_v avg v(vb) from=140u to=150u
meas tran pg_v avg v(pg) from=140u to=150u

* FIGURES
* vtop is judged against 0.9 V, its design value. Its drift between the
* windows at 120 and 140 us shows that the run has settled.
let vtop_v = vtop_late
let vtop_err_pct = (vtop_late/0.9 - 1)*100
let vtop_drift_mv = (vtop_late - vtop_early)*1e3
print vtop_v vtop_err_pct vtop_drift_mv va_v vb_v pg_v
.endc
.end
