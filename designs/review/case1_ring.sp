* case1_ring: met1 guard ring round the tile as a shorted turn round the spiral (issue 6 case 1)
* Review study deck with ideal elements (R, L, K), not a signed-off block: no kit model,
* no extraction. Spiral: 4.8 nH with 7 ohm (square n 3, w 12, s 2, dout 300 um, the
* issue's example); ring: 450 um square of 5 um met1, 1.8 nH with 45 ohm; mutual 0.6 nH,
* so K = 0.6/sqrt(4.8*1.8). Each spiral is driven by 1 A ac, so V(port) reads Z in ohm.
* Ring cases: open (gap, 1 Tohm), closed (met1 all round), and closed through a p+ bridge
* under a met1 and li gap: 45 ohm + rbridge, 1330 ohm = 8 squares of p+ at 166 ohm/sq
* (the kit's res-low rdp; contacts not counted, which errs towards more coupling).

.param ls_nh = 4.8
.param rs_ohm = 7
.param lr_nh = 1.8
.param rr_ohm = 45
.param m_nh = 0.6
.param k_sr = {m_nh/sqrt(ls_nh*lr_nh)}
.param rbridge_ohm = 1330

* ring open (one gap in every layer): no shorted turn
i_o 0 p_o dc 0 ac 1
rs_o p_o m_o {rs_ohm}
ls_o m_o 0 {ls_nh*1n}
lr_o r_o 0 {lr_nh*1n}
rr_o r_o g_o {rr_ohm}
rg_o g_o 0 1e12
k_o ls_o lr_o {k_sr}

* ring closed in met1 all round: the guard ring as planned
i_c 0 p_c dc 0 ac 1
rs_c p_c m_c {rs_ohm}
ls_c m_c 0 {ls_nh*1n}
lr_c r_c 0 {lr_nh*1n}
rr_c r_c 0 {rr_ohm}
k_c ls_c lr_c {k_sr}

* met1 and li broken by one gap, the p+ diffusion closed under it: rbridge in the loop
i_b 0 p_b dc 0 ac 1
rs_b p_b m_b {rs_ohm}
ls_b m_b 0 {ls_nh*1n}
lr_b r_b 0 {lr_nh*1n}
rr_b r_b g_b {rr_ohm}
rg_b g_b 0 {rbridge_ohm}
k_b ls_b lr_b {k_sr}

.control
set noaskquit
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let r_open = real(v(p_o))
let r_closed = real(v(p_c))
let r_bridged = real(v(p_b))
let l_open = imag(v(p_o))/w
let l_closed = imag(v(p_c))/w
let q_open = imag(v(p_o))/real(v(p_o))
let q_closed = imag(v(p_c))/real(v(p_c))
let q_bridged = imag(v(p_b))/real(v(p_b))
* parallel-equivalent resistance of the spiral; loop gain scales with it where the spiral sets Rp
let rp_open = (mag(v(p_o))^2)/real(v(p_o))
let rp_closed = (mag(v(p_c))^2)/real(v(p_c))
let rp_bridged = (mag(v(p_b))^2)/real(v(p_b))
* the same K as .param k_sr (ngspice reads no .param from .control)
let k_spiral_ring = 0.6/sqrt(4.8*1.8)
print k_spiral_ring
print r_open
print r_closed
print r_bridged
let r_added_closed_ohm = r_closed - r_open
let r_added_bridged_ohm = r_bridged - r_open
print r_added_closed_ohm
print r_added_bridged_ohm
let l_open_nh = l_open*1e9
let l_closed_nh = l_closed*1e9
print l_open_nh
print l_closed_nh
print q_open
print q_closed
print q_bridged
let q_change_closed_pct = 100*(q_closed/q_open - 1)
let q_change_bridged_pct = 100*(q_bridged/q_open - 1)
print q_change_closed_pct
print q_change_bridged_pct
let rp_change_closed_pct = 100*(rp_closed/rp_open - 1)
let rp_change_bridged_pct = 100*(rp_bridged/rp_open - 1)
print rp_change_closed_pct
print rp_change_bridged_pct
let gain_2p1_closed = 2.1*rp_closed/rp_open
print gain_2p1_closed
quit
.endc
.end
