* bias_ramp: every node discharged, VDDB ramped from 0 V in 1 ms with no kick; the tail against its DC value
* signoff supplies .param vdd and the corner; by hand, add .param vdd=1.8 here
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_bias.spice
.include ../../../build/vco/spice/vco_tail.spice

vsupb vddb 0 dc {vdd} pwl(0 0 1m {vdd})
vsup vdd 0 {vdd}
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail
vtail tail pairs 0

* the pairs at their DC point and op's start, as in bias.sp
xpp out out pairs pairs sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=80
xpn out out 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=64
.nodeset v(xbias.e1)=0.75 v(xbias.x)=0.75 v(xbias.e8)=0.7 v(xbias.g)={vdd-0.7} v(xbias.p)={vdd-0.7}
.nodeset v(xbias.s)=0.25 v(xbias.d)=0.65 v(xbias.vb)=1 v(xbias.na)=0.7 v(xbias.su)=0 v(xbias.sd)={vdd}
.nodeset v(isink)={vdd-1.1} v(tail)={vdd-0.5} v(pairs)={vdd-0.5} v(out)=0.65 v(xbias.n4)=0.3
.options itl1=500

* the transient starts every node at 0 V: with uic, signoff's ngspice (ngbehavior hsa)
* would start the nodes above at their nodesets
.ic v(xbias.e1)=0 v(xbias.x)=0 v(xbias.e8)=0 v(xbias.g)=0 v(xbias.p)=0
.ic v(xbias.s)=0 v(xbias.d)=0 v(xbias.vb)=0 v(xbias.na)=0 v(xbias.su)=0 v(xbias.sd)=0
.ic v(isink)=0 v(tail)=0 v(pairs)=0 v(out)=0 v(xbias.n4)=0

.control
set num_threads=1
set filetype=ascii

* the DC value
op
write op_nominal.txt
let t = i(vtail)
set idc = $&t

* the ramp from 0 V, every node at 0 V
tran 1u 1.2m uic
meas tran iend avg i(vtail) from=1.15m to=1.2m
let itail_dc_ma = $idc * 1e3
let itail_end_ma = iend * 1e3
let err_pct = 100 * abs(iend / $idc - 1)
echo "itail_dc_ma = $&itail_dc_ma"
echo "itail_end_ma = $&itail_end_ma"
echo "err_pct = $&err_pct"
quit
.endc
.end
