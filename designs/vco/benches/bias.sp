* bias: the bias and the tail mirror at DC; the tail held at VSD 0.3 V, then VDD 30 mV low, VDDB stepped, VDDB off
* signoff supplies .param vdd and the corner; by hand, add .param vdd=1.8 here
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_bias.spice
.include ../../../build/vco/spice/vco_tail.spice

vsupb vddb 0 {vdd}
vsup vdd 0 {vdd}
vtail tail 0 {vdd-0.3}
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail

.control
set num_threads=1

* nominal
op
let t = i(vtail)
set itail = $&t
let t = -i(vsup)
set ivdd = $&t
let t = -i(vsupb)
set ivddb = $&t
let t = v(vdd)
set vdd0 = $&t

* VDD 30 mV below VDDB, the tail node where the core holds it
let t = $vdd0 - 0.03
alter vsup dc = $&t
op
let t = i(vtail)
set itail_low = $&t
alter vsup dc = $vdd0

* VDDB 50 mV either side
let t = $vdd0 + 0.05
alter vsupb dc = $&t
op
let t = i(vtail)
set itail_hi = $&t
let t = $vdd0 - 0.05
alter vsupb dc = $&t
op
let t = i(vtail)
set itail_lo = $&t

* VDDB off
alter vsupb dc = 0
op
let t = i(vtail)
set itail_off = $&t

let itail_ma = $itail * 1e3
let ivdd_ma = $ivdd * 1e3
let idiode_ma = ($ivdd - $itail) * 1e3
let ivddb_ua = $ivddb * 1e6
let ratio = $itail / ($ivdd - $itail)
let vdd_drop_pct = 100 * abs($itail_low / $itail - 1)
let vddb_pct_per_v = 100 * abs($itail_hi - $itail_lo) / (0.1 * $itail)
let off_pct = 100 * abs($itail_off) / $itail
echo "itail_ma = $&itail_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "idiode_ma = $&idiode_ma"
echo "ivddb_ua = $&ivddb_ua"
echo "ratio = $&ratio"
echo "vdd_drop_pct = $&vdd_drop_pct"
echo "vddb_pct_per_v = $&vddb_pct_per_v"
echo "off_pct = $&off_pct"
quit
.endc
.end
