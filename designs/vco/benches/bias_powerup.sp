* bias_powerup: VDD and VDDB ramped from 0 V in 10 ns; the tail's largest deviation from its DC value after 200 ns
* signoff supplies .param vdd and the corner; by hand, add .param vdd=1.8 here
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_bias.spice
.include ../../../build/vco/spice/vco_tail.spice

vsupb vddb 0 dc {vdd} pwl(0 0 10n {vdd})
vsup vdd 0 dc {vdd} pwl(0 0 10n {vdd})
vtail tail 0 dc {vdd-0.3} pwl(0 0 10n {vdd-0.3})
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail

.control
set num_threads=1

* the DC value
op
let t = i(vtail)
set idc = $&t

* the ramp from 0 V, every node at 0 V
tran 0.1n 1u uic
meas tran imax max i(vtail) from=200n to=1u
meas tran imin min i(vtail) from=200n to=1u
meas tran i200 find i(vtail) at=200n
let itail_dc_ma = $idc * 1e3
let itail_200ns_ma = i200 * 1e3
let dev_pct = 100 * max(abs(imax / $idc - 1), abs(imin / $idc - 1))
echo "itail_dc_ma = $&itail_dc_ma"
echo "itail_200ns_ma = $&itail_200ns_ma"
echo "dev_pct = $&dev_pct"
quit
.endc
.end
