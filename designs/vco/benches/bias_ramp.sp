* bias_ramp: every node discharged, VDDB ramped from 0 V in 1 ms with no kick; the tail against its DC value
* signoff supplies .param vdd and the corner; by hand, add .param vdd=1.8 here
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_bias.spice
.include ../../../build/vco/spice/vco_tail.spice

vsupb vddb 0 dc {vdd} pwl(0 0 1m {vdd})
vsup vdd 0 {vdd}
vtail tail 0 {vdd-0.3}
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail

.control
set num_threads=1

* the DC value: the source's dc, VDDB at its full value
op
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
