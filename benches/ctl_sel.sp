* gb_ctl and gb_sel block bench
.include ../build/netlist/gb_ctl.spice
.include ../build/netlist/gb_sel.spice
.option num_threads=1

* SUPPLIES
vctl vdd_ctl 0 {vdd}
vsel vdd_sel 0 {vdd}
vrep vdd_rep 0 {vdd}

* CONTROL INPUTS
ven en_drv 0 pwl(0 0 2u 0 2.1u {vdd})
ren en_drv en_in 10k
vrange range_drv 0 pwl(0 0 10u 0 10.1u {vdd} 100u {vdd} 100.1u 0)
rrange range_drv range_in 10k

* DEVICES UNDER TEST
xctl vdd_ctl 0 en_in range_in en enb rng rngb gb_ctl
xsel vdd_sel 0 vtop vtap rng rngb vref gb_sel

* LOADS
cen en 0 0.5p
cenb enb 0 0.5p
vtop_src top_src 0 0.9
rtop top_src vtop 700k
vtap_src tap_src 0 0.6
rtap tap_src vtap 700k
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvref vref 0 2p

* test current into vref, one step in each range
iprobe 0 vref pwl(0 0 50u 0 50.1u 10n 90u 10n 90.1u 0 140u 0 140.1u 10n)

* THRESHOLD REPLICAS
* The nfet is referred to the 0.6 V level and the pfet to the 0.9 V level, the worst
* source for each while VREF moves between the two.
vrep_lo rep_lo 0 0.6
xrepn vtn vtn rep_lo 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
irepn 0 vtn {100n*2/0.15}
vrep_hi rep_hi 0 0.9
xrepp vtp vtp rep_hi vdd_rep sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
irepp vtp 0 {100n*4/0.15}

* gate drive beyond threshold, positive while a gate is on
btop drive_top 0 v = max(v(rng) - v(vtn), v(vtp) - v(rngb))
btap drive_tap 0 v = max(v(rngb) - v(vtn), v(vtp) - v(rng))

.control
set num_threads=1
* Both switches are off for only tens of ns around each RANGE edge, so the
* step is held to 2 ns to place those crossings.
tran 1n 180u 0 2n

* MEASURES
let idd_off = 1
let idd_on = 1
let idd_sel = 1
let top_on = -1
let tap_off = -1
let top_off = -1
let tap_on = -1
let top_settled = -1
let top_probed = -1
let top_drop = 1
let top_drop_probed = 1
let tap_settled = -1
let tap_probed = -1
let tap_drop = 1
let tap_drop_probed = 1
meas tran idd_off avg i(vctl) from=1u to=1.9u
meas tran idd_on avg i(vctl) from=8u to=9.9u
meas tran idd_sel avg i(vsel) from=8u to=9.9u
meas tran top_on when v(drive_top)=0 rise=1
meas tran tap_off when v(drive_tap)=0 fall=1
meas tran top_off when v(drive_top)=0 fall=1
meas tran tap_on when v(drive_tap)=0 rise=1
let across_top = v(vref) - v(vtop)
let across_tap = v(vref) - v(vtap)
meas tran top_settled avg v(vref) from=48u to=50u
meas tran top_drop avg across_top from=48u to=50u
meas tran top_drop_probed avg across_top from=88u to=90u
meas tran tap_settled avg v(vref) from=138u to=140u
meas tran tap_drop avg across_tap from=138u to=140u
meas tran tap_drop_probed avg across_tap from=178u to=180u

* both gates on at once, anywhere in the run
let both = (v(drive_top) gt 0) and (v(drive_tap) gt 0)
let both_time = integ(both)
let both_on = both_time[length(both_time) - 1]

* FIGURES
let failed = 0
if idd_off > 0
  let failed = 1
end
if idd_on > 0
  let failed = 1
end
if idd_sel > 0
  let failed = 1
end
if top_on < 0
  let failed = 1
end
if tap_off < 0
  let failed = 1
end
if top_off < 0
  let failed = 1
end
if tap_on < 0
  let failed = 1
end
if top_settled < 0
  let failed = 1
end
if tap_settled < 0
  let failed = 1
end

* drops start at 1 V, which no closed switch reaches
if top_drop > 0.5
  let failed = 1
end
if top_drop_probed > 0.5
  let failed = 1
end
if tap_drop > 0.5
  let failed = 1
end
if tap_drop_probed > 0.5
  let failed = 1
end
if failed > 0
  echo "ctl_sel: a measure failed"
  quit 1
end

let ctl_idd_off_na = -idd_off * 1e9
let ctl_idd_on_na = -idd_on * 1e9
let ctl_idd_na = ctl_idd_off_na
if ctl_idd_on_na > ctl_idd_na
  let ctl_idd_na = ctl_idd_on_na
end
let sel_idd_na = -idd_sel * 1e9
let overlap_rise = tap_off - top_on
let overlap_fall = top_off - tap_on
let sel_overlap_ns = overlap_rise * 1e9
if overlap_fall > overlap_rise
  let sel_overlap_ns = overlap_fall * 1e9
end
if both_on > 0
  let sel_overlap_ns = both_on * 1e9
end
let vref_top_err_mv = (top_settled - 0.9) * 1e3
let vref_tap_err_mv = (tap_settled - 0.6) * 1e3
let ron_top_kohm = (top_drop_probed - top_drop) / 10n / 1e3
let ron_tap_kohm = (tap_drop_probed - tap_drop) / 10n / 1e3
print ctl_idd_na ctl_idd_off_na ctl_idd_on_na sel_idd_na
print sel_overlap_ns
print vref_top_err_mv vref_tap_err_mv
print ron_top_kohm ron_tap_kohm
.endc
.end
