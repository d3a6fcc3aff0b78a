* case6_dc_r: resistance from A to B at DC of the extracted square spiral n 3, w 10, s 2, dout 250 um (issue 6 case 6)
* Review study deck, not a signed-off block: it reads the netlist that `signoff run
* signoff/primitives.toml` extracted (parasitics "c", the config's default), with the kit's
* tt models, and prints the DC resistance that the netlist holds between the ports.
* Run from the repository's root after `make primitives` and that sign-off run.
* The same cell with parasitics = "rc" writes no netlist: Magic's extresist ends on signal 11.

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/signoff/primitives/netlists/spiral_square_n3_w10_s2_d250.spice

x1 a 0 spiral_square_n3_w10_s2_d250
* 1 mA into A, B grounded: V(a) in mV is R in ohm
i1 0 a dc 1m

.control
set noaskquit
op
let r_ab_dc_mohm = v(a)/1e-3*1e3
print r_ab_dc_mohm
quit
.endc
.end
