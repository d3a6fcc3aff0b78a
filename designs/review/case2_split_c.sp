* case2_split_c: where the spiral's shunt capacitance sits moves the tank's resonance (issue 6 case 2)
* Review study deck with ideal elements (R, L, C), not a signed-off block: no kit model,
* no extraction. Tank: 4.8 nH in 4 equal series sections (1.2 nH, 1.75 ohm each, no mutual
* between sections), 0.88 pF differential, drawn as 1.76 pF from each output to ground (as
* the varactors sit to VTUNE, an ac ground). Spiral-to-shield capacitance 0.35 pF:
*  (a) all on one end (P), as Magic extracts it onto net A;
*  (b) over the 5 section nodes, weights 1/8 1/4 1/4 1/4 1/8 (half weight at the two ends);
*  (c) none, the ideal tank;
*  (d) as (b) over 16 sections, the finer reference for (b).
* Each tank is driven by a floating 1 A ac source from N to P, so V(P)-V(N) reads Zdiff in ohm.

.param lsec_nh = 1.2
.param rsec_ohm = 1.75
.param cse_pf = 1.76
.param csp_pf = 0.35

.subckt tank p n
l1 p x1 {lsec_nh*1n}
r1 x1 m1 {rsec_ohm}
l2 m1 x2 {lsec_nh*1n}
r2 x2 m2 {rsec_ohm}
l3 m2 x3 {lsec_nh*1n}
r3 x3 m3 {rsec_ohm}
l4 m3 x4 {lsec_nh*1n}
r4 x4 n {rsec_ohm}
cp p 0 {cse_pf*1p}
cn n 0 {cse_pf*1p}
* dc path for every node; 1 Gohm changes no ac figure here
rdp p 0 1e9
rdn n 0 1e9
.ends

* (a) lumped on one end
xa pa na tank
ia na pa dc 0 ac 1
ca pa 0 {csp_pf*1p}

* (b) spread over the section nodes of a second copy, written out to reach its inner nodes
lb1 pb xb1 {lsec_nh*1n}
rb1 xb1 mb1 {rsec_ohm}
lb2 mb1 xb2 {lsec_nh*1n}
rb2 xb2 mb2 {rsec_ohm}
lb3 mb2 xb3 {lsec_nh*1n}
rb3 xb3 mb3 {rsec_ohm}
lb4 mb3 xb4 {lsec_nh*1n}
rb4 xb4 nb {rsec_ohm}
cbp pb 0 {cse_pf*1p}
cbn nb 0 {cse_pf*1p}
rbp pb 0 1e9
rbn nb 0 1e9
ib nb pb dc 0 ac 1
cb0 pb 0 {csp_pf*1p/8}
cb1 mb1 0 {csp_pf*1p/4}
cb2 mb2 0 {csp_pf*1p/4}
cb3 mb3 0 {csp_pf*1p/4}
cb4 nb 0 {csp_pf*1p/8}

* (d) as (b) with 16 sections (0.3 nH, 0.4375 ohm each), to show what 4 sections leave out
* weights 1/32 at the ends, 1/16 at the 15 inner nodes
ld1 pd xd1 {lsec_nh*1n/4}
rd1 xd1 md1 {rsec_ohm/4}
ld2 md1 xd2 {lsec_nh*1n/4}
rd2 xd2 md2 {rsec_ohm/4}
ld3 md2 xd3 {lsec_nh*1n/4}
rd3 xd3 md3 {rsec_ohm/4}
ld4 md3 xd4 {lsec_nh*1n/4}
rd4 xd4 md4 {rsec_ohm/4}
ld5 md4 xd5 {lsec_nh*1n/4}
rd5 xd5 md5 {rsec_ohm/4}
ld6 md5 xd6 {lsec_nh*1n/4}
rd6 xd6 md6 {rsec_ohm/4}
ld7 md6 xd7 {lsec_nh*1n/4}
rd7 xd7 md7 {rsec_ohm/4}
ld8 md7 xd8 {lsec_nh*1n/4}
rd8 xd8 md8 {rsec_ohm/4}
ld9 md8 xd9 {lsec_nh*1n/4}
rd9 xd9 md9 {rsec_ohm/4}
ld10 md9 xd10 {lsec_nh*1n/4}
rd10 xd10 md10 {rsec_ohm/4}
ld11 md10 xd11 {lsec_nh*1n/4}
rd11 xd11 md11 {rsec_ohm/4}
ld12 md11 xd12 {lsec_nh*1n/4}
rd12 xd12 md12 {rsec_ohm/4}
ld13 md12 xd13 {lsec_nh*1n/4}
rd13 xd13 md13 {rsec_ohm/4}
ld14 md13 xd14 {lsec_nh*1n/4}
rd14 xd14 md14 {rsec_ohm/4}
ld15 md14 xd15 {lsec_nh*1n/4}
rd15 xd15 md15 {rsec_ohm/4}
ld16 md15 xd16 {lsec_nh*1n/4}
rd16 xd16 nd {rsec_ohm/4}
cdp pd 0 {cse_pf*1p}
cdn nd 0 {cse_pf*1p}
rdpd pd 0 1e9
rdnd nd 0 1e9
id nd pd dc 0 ac 1
cd0 pd 0 {csp_pf*1p/32}
cd1 md1 0 {csp_pf*1p/16}
cd2 md2 0 {csp_pf*1p/16}
cd3 md3 0 {csp_pf*1p/16}
cd4 md4 0 {csp_pf*1p/16}
cd5 md5 0 {csp_pf*1p/16}
cd6 md6 0 {csp_pf*1p/16}
cd7 md7 0 {csp_pf*1p/16}
cd8 md8 0 {csp_pf*1p/16}
cd9 md9 0 {csp_pf*1p/16}
cd10 md10 0 {csp_pf*1p/16}
cd11 md11 0 {csp_pf*1p/16}
cd12 md12 0 {csp_pf*1p/16}
cd13 md13 0 {csp_pf*1p/16}
cd14 md14 0 {csp_pf*1p/16}
cd15 md15 0 {csp_pf*1p/16}
cd16 nd 0 {csp_pf*1p/32}

* (c) no spiral capacitance
xc pc nc tank
ic nc pc dc 0 ac 1

.control
set noaskquit
ac lin 40001 2.2e9 2.7e9
let za = mag(v(pa)-v(na))
let zb = mag(v(pb)-v(nb))
let zc = mag(v(pc)-v(nc))
let zd = mag(v(pd)-v(nd))
let dza = deriv(za)
let dzb = deriv(zb)
let dzc = deriv(zc)
let dzd = deriv(zd)
meas ac fa_hz when dza=0 fall=1
meas ac fb_hz when dzb=0 fall=1
meas ac fc_hz when dzc=0 fall=1
meas ac fd_hz when dzd=0 fall=1
let f_lumped_ghz = fa_hz/1e9
let f_spread_ghz = fb_hz/1e9
let f_ideal_ghz = fc_hz/1e9
let f_spread16_ghz = fd_hz/1e9
print f_lumped_ghz
print f_spread_ghz
print f_ideal_ghz
print f_spread16_ghz
let shift_lumped_vs_spread_mhz = (fa_hz - fb_hz)/1e6
let shift_lumped_vs_spread_pct = 100*(fa_hz/fb_hz - 1)
let shift_spread_vs_ideal_mhz = (fb_hz - fc_hz)/1e6
let shift_lumped_vs_ideal_mhz = (fa_hz - fc_hz)/1e6
print shift_lumped_vs_spread_mhz
print shift_lumped_vs_spread_pct
print shift_spread_vs_ideal_mhz
print shift_lumped_vs_ideal_mhz
let shift_spread4_vs_spread16_mhz = (fb_hz - fd_hz)/1e6
print shift_spread4_vs_spread16_mhz
* capacitance across the tank that each placement acts as: C = 1/((2 pi f)^2 L) - 0.88 pF
let cact_lumped_ff = 1e15*(1/((2*pi*fa_hz)^2*4.8e-9) - 1/((2*pi*fc_hz)^2*4.8e-9))
let cact_spread_ff = 1e15*(1/((2*pi*fb_hz)^2*4.8e-9) - 1/((2*pi*fc_hz)^2*4.8e-9))
print cact_lumped_ff
print cact_spread_ff
let cact_spread16_ff = 1e15*(1/((2*pi*fd_hz)^2*4.8e-9) - 1/((2*pi*fc_hz)^2*4.8e-9))
print cact_spread16_ff
* balance: |V(P)|/|V(N)| near each resonance (1 is balanced)
meas ac vpa find vm(pa) at=fa_hz
meas ac vna find vm(na) at=fa_hz
meas ac vpb find vm(pb) at=fb_hz
meas ac vnb find vm(nb) at=fb_hz
let balance_lumped = vpa/vna
let balance_spread = vpb/vnb
print balance_lumped
print balance_spread
quit
.endc
.end
