puftick latch: decision, offset, metastability, hold and tap load

.param pol=0 tclk=1n

* line tap: one element driven through 50 ohm, loaded as in the array
vsp sp 0 pulse({pol*vdd} {(1-pol)*vdd} 0.3n 100p 100p 1.15n 2.5n)
vsn sn 0 pulse({(1-pol)*vdd} {pol*vdd} 0.3n 100p 100p 1.15n 2.5n)
rsp sp inp 50
rsn sn inn 50
* bias near the lock point: vbn 0.80 V at 1.2 V, 0.84 V at 1.08 V, 0.76 V at 1.32 V,
* vbp from a replica of the starving pair
vbn vbn 0 {0.8 - 0.3*(vdd - 1.2)}
xreplica_n vbp vbn 0 0 sg13_lv_nmos w=1u l=0.13u
xreplica_p vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
vdd vdd 0 {vdd}
xdrive inp inn tap_p tap_n vbp vbn vdd 0 puftick_element
xnext tap_p tap_n next_p next_n vbp vbn vdd 0 puftick_element
xother tap_p tap_n 0 q_other vdd 0 puftick_latch

* latch under test, input current sensed
vsense_p tap_p dut_p 0
vsense_n tap_n dut_n 0
xdut dut_p dut_n clk q vdd 0 puftick_latch
xlogic q_load q vdd 0 sg13g2_inv_1

* row clock, with the other 31 latch clocks and the spine as about 100 fF
vck ck 0 pulse(0 {vdd} {tclk} 100p 100p 30n 60n)
rck ck ck_in 50
xck1 ck_b ck_in vdd 0 sg13g2_inv_2
xck2 clk ck_b vdd 0 sg13g2_inv_8
crow clk 0 100f

.control
set num_threads=1
save v(vdd) v(tap_p) v(tap_n) v(inp) v(inn) v(clk) v(q) i(vsense_p) i(vsense_n)
op
let supply = v(vdd)
setplot new
set keep = $curplot
let supply = op1.supply
let half = 0.5*supply
let cycles = 11
let k = 0
let low = 0
let high = 0
let middle = 0
let tset = 0
let tstop = 0
let qend = 0
let tcross = 0
let buffer = 0
let slope = 0
let flip_r = 0
let flip_f = 0
let decision_20 = 0
let decision_2 = 0
let decision_05 = 0
let overdrive = 0
let qmin = 0
let qend_low = 0
let qprecharge = 0
let delay_pre = 0
let delay_high = 0
let delay_low = 0
let charge_pre = 0
let charge_high = 0
let charge_low = 0

* crossing time and clock buffer delay, clock late
alterparam pol=0
alterparam tclk=1.2n
reset
tran 1p 1.6n
meas tran tc when v(tap_p)=v(tap_n) cross=1
meas tran tk when v(clk)={$keep}.half rise=1
let before = tc - 5e-12
let after = tc + 5e-12
meas tran vpb find v(tap_p) at=$&before
meas tran vnb find v(tap_n) at=$&before
meas tran vpa find v(tap_p) at=$&after
meas tran vna find v(tap_n) at=$&after
let {$keep}.tcross = tc
let {$keep}.buffer = tk - 1.2e-9
let {$keep}.slope = (vpa - vna - vpb + vnb)/10e-12
setplot $keep

* flip point, rising in_p: a later clock reads high
let low = -250e-12
let high = 50e-12
let k = 0
while k < cycles
  let middle = (low + high)/2
  let tset = tcross + middle - buffer
  alterparam tclk=$&tset
  reset
  let tstop = tset + 1.0e-9
  tran 1p $&tstop
  let {$keep}.qend = v(q)[length(v(q))-1]
  setplot $keep
  if qend > half
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let flip_r = (low + high)/2

* flip point, falling in_p: a later clock reads low
alterparam pol=1
let low = -250e-12
let high = 50e-12
let k = 0
while k < cycles
  let middle = (low + high)/2
  let tset = tcross + middle - buffer
  alterparam tclk=$&tset
  reset
  let tstop = tset + 1.0e-9
  tran 1p $&tstop
  let {$keep}.qend = v(q)[length(v(q))-1]
  setplot $keep
  if qend > half
    let low = middle
  else
    let high = middle
  end
  let k = k + 1
end
let flip_f = (low + high)/2

* decision time against overdrive past the flip point
alterparam pol=0
let overdrive = 20e-12
let tset = tcross + flip_r + overdrive - buffer
alterparam tclk=$&tset
reset
let tstop = tset + 1.2e-9
tran 1p $&tstop
meas tran tk when v(clk)={$keep}.half rise=1
meas tran tq when v(q)={$keep}.half rise=1
let {$keep}.decision_20 = tq - tk
setplot $keep

let overdrive = 2e-12
let tset = tcross + flip_r + overdrive - buffer
alterparam tclk=$&tset
reset
let tstop = tset + 1.2e-9
tran 1p $&tstop
meas tran tk when v(clk)={$keep}.half rise=1
meas tran tq when v(q)={$keep}.half rise=1
let {$keep}.decision_2 = tq - tk
setplot $keep

let overdrive = 0.5e-12
let tset = tcross + flip_r + overdrive - buffer
alterparam tclk=$&tset
reset
let tstop = tset + 1.2e-9
tran 1p $&tstop
meas tran tk when v(clk)={$keep}.half rise=1
meas tran tq when v(q)={$keep}.half rise=1
let {$keep}.decision_05 = tq - tk
setplot $keep

* hold and tap load with q high: clock in the second high phase, held 12 ns
let tset = tcross + 2.5e-9 + 0.6e-9 - buffer
alterparam tclk=$&tset
reset
let tstop = tset + 12.1e-9
tran 1p $&tstop 0 2p
meas tran tk when v(clk)={$keep}.half rise=1
let from = tk + 1.0e-9
meas tran qlow min v(q) from=$&from
let before = tk - 0.1e-9
meas tran qpre max v(q) from=0.2e-9 to=$&before
meas tran in_r1 when v(inp)=v(inn) cross=3
meas tran out_r1 when v(tap_p)=v(tap_n) cross=3
meas tran in_f1 when v(inp)=v(inn) cross=2
meas tran out_f1 when v(tap_p)=v(tap_n) cross=2
meas tran in_r2 when v(inp)=v(inn) cross=7
meas tran out_r2 when v(tap_p)=v(tap_n) cross=7
meas tran in_f2 when v(inp)=v(inn) cross=6
meas tran out_f2 when v(tap_p)=v(tap_n) cross=6
let to = in_r1 + 0.6e-9
meas tran q1 integ i(vsense_p) from=$&in_r1 to=$&to
let to = in_r2 + 0.6e-9
meas tran q2 integ i(vsense_p) from=$&in_r2 to=$&to
let {$keep}.qmin = qlow
let {$keep}.qprecharge = qpre
let {$keep}.delay_pre = (out_r1 - in_r1 + out_f1 - in_f1)/2
let {$keep}.delay_high = (out_r2 - in_r2 + out_f2 - in_f2)/2
let {$keep}.charge_pre = q1
let {$keep}.charge_high = q2
setplot $keep

* tap load with q low: clock in the second low phase, held 3.5 ns
let tset = tcross + 2.5e-9 + 1.85e-9 - buffer
alterparam tclk=$&tset
reset
let tstop = tset + 3.5e-9
tran 1p $&tstop 0 2p
meas tran in_r3 when v(inp)=v(inn) cross=7
meas tran out_r3 when v(tap_p)=v(tap_n) cross=7
meas tran in_f3 when v(inp)=v(inn) cross=6
meas tran out_f3 when v(tap_p)=v(tap_n) cross=6
let to = in_r3 + 0.6e-9
meas tran q3 integ i(vsense_p) from=$&in_r3 to=$&to
let {$keep}.qend_low = v(q)[length(v(q))-1]
let {$keep}.delay_low = (out_r3 - in_r3 + out_f3 - in_f3)/2
let {$keep}.charge_low = q3
setplot $keep

* figures
let flip_rise_ps = flip_r*1e12
let flip_fall_ps = flip_f*1e12
let skew_ps = (flip_r - flip_f)/2*1e12
let slope_mv_per_ps = slope*1e-9
let decision_ps = decision_20*1e12
let decision_2ps_ps = decision_2*1e12
let tau_ps = (decision_05 - decision_2)/ln(4)*1e12
let cin_ff = abs(charge_pre)/supply*1e15
let change_high = (charge_high - charge_pre)/charge_pre*100
let change_low = (charge_low - charge_pre)/charge_pre*100
let cin_change_pct = max(abs(change_high), abs(change_low))
let shift_high = (delay_high - delay_pre)/delay_pre*100
let shift_low = (delay_low - delay_pre)/delay_pre*100
let held_shift_pct = max(abs(shift_high), abs(shift_low))
let tap_delay_ps = delay_pre*1e12
echo "latch_flip_rise_ps = $&flip_rise_ps"
echo "latch_flip_fall_ps = $&flip_fall_ps"
echo "latch_edge_skew_ps = $&skew_ps"
echo "latch_tap_slope_mv_per_ps = $&slope_mv_per_ps"
echo "latch_decision_ps = $&decision_ps"
echo "latch_decision_2ps_ps = $&decision_2ps_ps"
echo "latch_tau_ps = $&tau_ps"
echo "latch_cin_ff = $&cin_ff"
echo "latch_cin_change_pct = $&cin_change_pct"
echo "latch_tap_delay_ps = $&tap_delay_ps"
echo "latch_held_shift_pct = $&held_shift_pct"
echo "latch_hold_high_min_v = $&qmin"
echo "latch_hold_low_v = $&qend_low"
echo "latch_precharge_q_v = $&qprecharge"
.endc
.end
