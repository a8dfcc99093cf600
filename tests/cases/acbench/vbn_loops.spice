* Two linear loops of behavioural sources, broken by the loop bench at og/pg and at vbn.
* og joined to pg: Zm = Ro / (1 + s Ro (Co + Cpg)), Ro 1 Meg, Co 2 pF, Cpg 20 pF.
* vbn: gb from pg into Rb || Cb (10 uS, 100 k, 1 pF), loaded by Cs 2 pF under the
* sink gs (60 uS on og) and Cst 1 pF in the start-up, so Zv = Rb / (1 + s Rb 4 pF).
* T_main = (g1 - gs gb Zv) Zm and T_vbn = -gs gb Zv Zm / (1 + g1 Zm), g1 100 uS.

.subckt gb_cbias vdd vss en enb pg hold vcp vbn
rtop vdd mid 1meg
rbottom mid vss 1meg
gbias vss vbn mid pg 10u
rb vbn vss 100k
cb vbn vss 1p
renb enb vss 1meg
rhold hold vss 1meg
rvcp vcp vss 1meg
.ends gb_cbias

.subckt core_model vdd vss pg og vbn
rtop vdd mid 1meg
rbottom mid vss 1meg
gota vss og mid pg 100u
gsink og vss vbn vss 60u
ro og vss 1meg
co og vss 2p
cpg pg vss 20p
cs vbn vss 2p
.ends core_model

.subckt startup_model vss vbn
cst vbn vss 1p
.ends startup_model

.subckt geoband_open vdd vss en range vref og pg
xstart vss vbn startup_model
xbias vdd vss en enb pg hold vcp vbn gb_cbias
xcore vdd vss pg og
+ vbn core_model
evref vref vss pg vss 1
.ends geoband_open
