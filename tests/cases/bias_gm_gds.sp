* bias_gm_gds: gm, gds and Id of the tail's output devices at the bias bench's nominal point (test case deck)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/vco/spice/vco_bias.spice
.include ../../build/vco/spice/vco_tail.spice

.csparam vddb_point={vdd}
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
xbias vddb isink 0 vco_bias
xtail vdd isink tail vco_tail
vtail tail pairs 0
xpp out out pairs pairs sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=80
xpn out out 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=64

.control
set num_threads=1
save all @m.xtail.xmt.msky130_fd_pr__pfet_01v8[id] @m.xtail.xmt.msky130_fd_pr__pfet_01v8[gds]
save @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[gds] @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[gm]
save @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[gds] @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[id]
let t = vddb_point
dc vsupb 0 $&t 0.01
let n = length(i(vtail)) - 1
let mt_id = @m.xtail.xmt.msky130_fd_pr__pfet_01v8[id][n]
let mt_gds = @m.xtail.xmt.msky130_fd_pr__pfet_01v8[gds][n]
let mn4_gds = @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[gds][n]
let mn4c_gm = @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[gm][n]
let mn4c_gds = @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[gds][n]
let mn4c_id = @m.xbias.xmn4c.msky130_fd_pr__nfet_01v8[id][n]
echo "mt_id = $&mt_id"
echo "mt_gds = $&mt_gds"
echo "mn4_gds = $&mn4_gds"
echo "mn4c_gm = $&mn4c_gm"
echo "mn4c_gds = $&mn4c_gds"
echo "mn4c_id = $&mn4c_id"
quit
.endc
.end
