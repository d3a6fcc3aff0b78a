* bias: the bias and the tail mirror at DC, the tail feeding a DC copy of the core's pairs
* signoff supplies .param vdd and the corner; by hand, add .param vdd=1.8 here
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_bias.spice
.include ../../../build/vco/spice/vco_tail.spice

* Each operating point is where the bias settles once both supplies have risen from
* 0 V in 2 us, not an op: res_xhigh_po's voltage coefficient turns its resistance
* negative some 10 V across, and op's gmin stepping has settled there with nodes
* hundreds of volts out.
.param dvdd=0 dvddb=0 vddb_on=1
vsup vdd 0 dc 0 pwl(0 0 2u {vdd+dvdd})
vsupb vddb 0 dc 0 pwl(0 0 2u {(vdd+dvddb)*vddb_on})
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail
vtail tail pairs 0

* the pairs at their DC point: each cross-coupled side's gate on its drain, the
* PMOS wells on their common source (pair sizes of the devices datasheet)
xpp out out pairs pairs sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=80
xpn out out 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=64

.control
set num_threads=1
set filetype=ascii

* the settled point: the last 100 ns of 4 us
tran 10n 4u 3.9u 20n uic
write op_nominal.txt
let n = length(time) - 1
let t = i(vtail)[n]
set itail = $&t
let t = -i(vsup)[n]
set ivdd = $&t
let t = -i(vsupb)[n]
set ivddb = $&t
let t = v(vdd)[n] - v(tail)[n]
set headroom = $&t

* VDD 30 mV below VDDB
alterparam dvdd=-0.03
reset
tran 10n 4u 3.9u 20n uic
write op_vdd_low.txt
let t = i(vtail)[length(time) - 1]
set itail_low = $&t

* VDDB 50 mV either side
alterparam dvdd=0
alterparam dvddb=0.05
reset
tran 10n 4u 3.9u 20n uic
write op_vddb_high.txt
let t = i(vtail)[length(time) - 1]
set itail_b_hi = $&t
alterparam dvddb=-0.05
reset
tran 10n 4u 3.9u 20n uic
write op_vddb_low.txt
let t = i(vtail)[length(time) - 1]
set itail_b_lo = $&t

* VDD and VDDB together, 50 mV either side
alterparam dvdd=0.05
alterparam dvddb=0.05
reset
tran 10n 4u 3.9u 20n uic
write op_both_high.txt
let t = i(vtail)[length(time) - 1]
set itail_hi = $&t
alterparam dvdd=-0.05
alterparam dvddb=-0.05
reset
tran 10n 4u 3.9u 20n uic
write op_both_low.txt
let t = i(vtail)[length(time) - 1]
set itail_lo = $&t

* VDDB off
alterparam dvdd=0
alterparam dvddb=0
alterparam vddb_on=0
reset
tran 10n 4u 3.9u 20n uic
write op_vddb_off.txt
let t = i(vtail)[length(time) - 1]
set itail_off = $&t

let itail_ma = $itail * 1e3
let ivdd_ma = $ivdd * 1e3
let idiode_ma = ($ivdd - $itail) * 1e3
let ivddb_ua = $ivddb * 1e6
let ratio = $itail / ($ivdd - $itail)
let headroom_v = $headroom
let vdd_drop_pct = 100 * abs($itail_low / $itail - 1)
let vddb_pct_per_v = 100 * abs($itail_b_hi - $itail_b_lo) / (0.1 * $itail)
let supply_pct_per_v = 100 * abs($itail_hi - $itail_lo) / (0.1 * $itail)
let off_pct = 100 * abs($itail_off) / $itail
echo "itail_ma = $&itail_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "idiode_ma = $&idiode_ma"
echo "ivddb_ua = $&ivddb_ua"
echo "ratio = $&ratio"
echo "headroom_v = $&headroom_v"
echo "vdd_drop_pct = $&vdd_drop_pct"
echo "vddb_pct_per_v = $&vddb_pct_per_v"
echo "supply_pct_per_v = $&supply_pct_per_v"
echo "off_pct = $&off_pct"
quit
.endc
.end
