* core_dfdi: oscillation frequency of the complementary core on the spiral model's tank at two tail currents
* chitank.bench.core_dfdi fills the .lib, .include and .param lines. To run it by hand from this folder,
* write the tt tank first, from the project's root:
* build/venv/bin/python -m chitank.bench.core_dfdi --tank build/vco/spice/core_dfdi_tank.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/vco/spice/vco_tail.spice
.include ../../../build/primitives/spice/pair_nfet_lvt_w5_l0p15_nf32_d1_abba.spice
.include ../../../build/primitives/spice/pair_pfet_lvt_w5_l0p35_nf40_d1_abba.spice
.include ../../../build/primitives/spice/mim_bank_b3_w10p8_l10p8_sw5_nf20_rl6p8.spice
.include ../../../build/primitives/spice/varactor_w1_l0p18_nf290.spice
.include ../../../build/vco/spice/core_dfdi_tank.spice

* supply and the mirror's input, low and nominal
.param vdd=1.8
.param isink_lo=112.5u isink_hi=125u

* counts
* The tail node settles with a time constant of some 50 cycles, slower than the 1% envelope test over
* 20 cycles can see, so we settle 100 cycles before the first window.
.param settle_cycles=100 window_cycles=20 extend_cycles=50 extensions=3

* run length and step
* f_guess sets only the run's length and time step. It must lie a few percent below the oscillation,
* or the last counted crossing falls outside the run and its measure fails.
.param f_guess=2.0g margin_cycles=4 steps_per_cycle=100

* start and judgement
.param vcm_ic=0.6 vpp_floor=0.01 steady_rel=0.01

.csparam isink_lo={isink_lo}
.csparam isink_hi={isink_hi}
.csparam settle_cycles={settle_cycles}
.csparam window_cycles={window_cycles}
.csparam extend_cycles={extend_cycles}
.csparam extensions={extensions}
.csparam f_guess={f_guess}
.csparam margin_cycles={margin_cycles}
.csparam steps_per_cycle={steps_per_cycle}
.csparam vpp_floor={vpp_floor}
.csparam steady_rel={steady_rel}

* tail
vsup vdd 0 {vdd}
iin in 0 dc {isink_hi}
xtail vdd in tail vco_tail
vitail tail tailp 0

* core
xpairp outp outn tailp tailp pair_pfet_lvt_w5_l0p35_nf40_d1_abba
xpairn outp outn 0 0 pair_nfet_lvt_w5_l0p15_nf32_d1_abba

* tank: spiral, bank at code 4, varactor at VTUNE 0, load
xspiral outp outn 0 spiral_octagon_n3_w20_s2_d280_pgs_pi
xbank outp outn 0 b0 b1 b2 mim_bank_b3_w10p8_l10p8_sw5_nf20_rl6p8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
xvar outp outn vtune 0 varactor_w1_l0p18_nf290
vtune vtune 0 0
cloadp outp 0 50f
cloadn outn 0 50f

.ic v(outp)={vcm_ic+0.5} v(outn)={vcm_ic-0.5}

.control
set num_threads=1
save outp outn vitail#branch

let run = 0
while run lt 2
  if run eq 0
    let isink = isink_lo
  else
    let isink = isink_hi
  end
  alter iin dc = $&isink

  * state: 0 steady, 1 growing, -1 dying, -2 dead (swing below vpp_floor)
  let settle = settle_cycles
  let tries = 0
  let state = 2
  let f = 0
  let itail = 0
  let vpp = 0
  let settled = settle
  while state ne 0 and tries le extensions
    let last = settle + 2 * window_cycles
    let tstop = (last + margin_cycles) / f_guess
    let tstep = 1 / (f_guess * steps_per_cycle)
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(outp) - v(outn)

    * dead run: no crossings to count
    let tdead = settle / f_guess
    meas tran vpp_end pp vd from=$&tdead to=$&tstop
    if vpp_end lt vpp_floor
      let const.state = -2
      let const.vpp = vpp_end
      let const.settled = settle
      break
    end

    * two windows of counted rising crossings
    let rise_b = settle + window_cycles
    meas tran ta when vd=0 rise=$&settle
    meas tran tb when vd=0 rise=$&rise_b
    meas tran tc when vd=0 rise=$&last
    meas tran vpp_a pp vd from=$&ta to=$&tb
    meas tran vpp_b pp vd from=$&tb to=$&tc
    meas tran itail avg i(vitail) from=$&tb to=$&tc
    let ratio = vpp_b / vpp_a
    let const.state = 0
    if ratio gt 1 + steady_rel
      let const.state = 1
    end
    if ratio lt 1 - steady_rel
      let const.state = -1
    end
    let const.f = window_cycles / (tc - tb)
    let const.vpp = vpp_b
    let const.itail = itail
    let const.settled = settle
    destroy all
    let settle = settle + extend_cycles
    let tries = tries + 1
  end
  destroy all

  * results of this tail current
  if run eq 0
    let f_lo_ghz = f / 1e9
    let itail_lo_ma = itail * 1e3
    let vpp_lo_v = vpp
    let state_lo = state
    let settle_lo = settled
  else
    let f_hi_ghz = f / 1e9
    let itail_hi_ma = itail * 1e3
    let vpp_hi_v = vpp
    let state_hi = state
    let settle_hi = settled
  end
  let run = run + 1
end

echo "core_state lo $&state_lo $&settle_lo"
echo "core_state hi $&state_hi $&settle_hi"

* figures only from two steady runs
if state_lo eq 0 and state_hi eq 0
  echo "f_lo_ghz = $&f_lo_ghz"
  echo "f_hi_ghz = $&f_hi_ghz"
  echo "itail_lo_ma = $&itail_lo_ma"
  echo "itail_hi_ma = $&itail_hi_ma"
  echo "vpp_lo_v = $&vpp_lo_v"
  echo "vpp_hi_v = $&vpp_hi_v"
  let dfdi_mhz_per_ma = (f_hi_ghz - f_lo_ghz) * 1e3 / (itail_hi_ma - itail_lo_ma)
  echo "dfdi_mhz_per_ma = $&dfdi_mhz_per_ma"
end
quit
.endc
.end
