* geoband top level, hand-written

* LOOP BROUGHT OUT
* og is the OTA output and pg the mirror gate. The loop-gain testbench breaks the
* loop between them, so the product netlist carries no probe.
.subckt geoband_open vdd vss en range vref og pg
xctl vdd vss en range en_i enb rng rngb gb_ctl
xcore vdd vss en_i enb parkc parkcb pg og vcp vbn va vtop vtap vb e2 co gb_core
xbias vdd vss en_i enb pg hold vcp vbn gb_cbias
xstart vdd vss en_i enb pg vb e2 va vtop park parkb hold parkc parkcb gb_startup
xsel vdd vss vtop vtap rng rngb vref gb_sel
.ends geoband_open

* PRODUCT
.subckt geoband vdd vss en range vref
xopen vdd vss en range vref pg pg geoband_open
.ends geoband
