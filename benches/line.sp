puftick line: element delay at both control ends, latches precharged and held

.param vc = {vdd - 0.25}
.param half = 1.25n
.param held = 0

* supply through its own source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xdecap vdd vss cap_cmim w=20u l=20u
vground vss 0 0

* control node, set by the bench in place of the charge pump
vcontrol vc_source 0 {vc}
rcontrol vc_source vctrl 50
xfilter vctrl vss cap_cmim w=26u l=26u
vpd pd_source 0 0
rpd pd_source pd 50
xbias vctrl pd vbn vbp vdd vss puftick_bias

* reference pair through 50 ohm, 100 ps edges
vref_p ref_p_source 0 pulse(0 {vdd} {half} 100p 100p {half - 100p} {2*half})
vref_n ref_n_source 0 pulse({vdd} 0 {half} 100p 100p {half - 100p} {2*half})
rref_p ref_p_source tap0_p 50
rref_n ref_n_source tap0_n 50

* elements, the second one measured
xelement1 tap0_p tap0_n tap1_p tap1_n vbp vbn vdd vss puftick_element
xelement2 tap1_p tap1_n tap2_p tap2_n vbp vbn vdd vss puftick_element
xelement3 tap2_p tap2_n tap3_p tap3_n vbp vbn vdd vss puftick_element
xelement4 tap3_p tap3_n tap4_p tap4_n vbp vbn vdd vss puftick_element

* start and stop latches on taps 1 to 3, one row clock
vclock clock_source 0 pulse(0 {held*vdd} 0.2n 100p 100p 1 2)
rclock clock_source clock 50
xstart1 tap1_p tap1_n clock start1 vdd vss puftick_latch
xstop1 tap1_p tap1_n clock stop1 vdd vss puftick_latch
xstart2 tap2_p tap2_n clock start2 vdd vss puftick_latch
xstop2 tap2_p tap2_n clock stop2 vdd vss puftick_latch
xstart3 tap3_p tap3_n clock start3 vdd vss puftick_latch
xstop3 tap3_p tap3_n clock stop3 vdd vss puftick_latch

* wire, 5 fF a tap side: the drawn column's runs to both latches and the hop to the next column
* less what the schematic devices carry, so that this bench's element matches the extracted array's
cwire1p tap1_p vss 5f
cwire1n tap1_n vss 5f
cwire2p tap2_p vss 5f
cwire2n tap2_n vss 5f
cwire3p tap3_p vss 5f
cwire3n tap3_n vss 5f

* tap 4 load in place of a fifth element, its latches and wire
xload4p tap4_p vss cap_cmim w=3u l=3u
xload4n tap4_n vss cap_cmim w=3u l=3u

.control
set num_threads=1
save v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n)

* fast control at 400 MHz, second edges after one settled period
tran 2p 5.6n
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=2
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=2
meas tran fall_in when v(tap1_p)=v(tap1_n) fall=2
meas tran fall_out when v(tap2_p)=v(tap2_n) fall=2
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2*1e12
set fast_precharged = "$&d"

alterparam held = 1
reset
tran 2p 5.6n
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=2
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=2
meas tran fall_in when v(tap1_p)=v(tap1_n) fall=2
meas tran fall_out when v(tap2_p)=v(tap2_n) fall=2
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2*1e12
set fast_held = "$&d"

* lock point, control for a 78.125 ps element by secant steps on the inverse delay
* The starting points are the cp bench's, which keep the chain switching at every corner.
* The inverse delay bends over at high control, so an unlimited first step from there
* reached 0.39 V at tt, where the element takes longer than half a period. Steps are held
* to 50 mV.
* The search keeps its vectors in a plot of its own, because every tran makes a new current plot.
setplot new
set keep = $curplot
let n = 0
let va = 0
let vb = 0
let ga = 0
let gb = 0
let vnext = 0
let dnew = 0
while n lt 9
  if n = 0
    let vnext = 0.76
  end
  if n = 1
    let vnext = 0.66
  end
  if n gt 1
    let vnext = vb
    if abs(gb - ga) gt 1e6
      let vnext = vb - gb*(vb - va)/(gb - ga)
    end
    if vnext lt vb - 0.05
      let vnext = vb - 0.05
    end
    if vnext gt vb + 0.05
      let vnext = vb + 0.05
    end
  end
  set vcs = "$&vnext"
  alterparam vc = $vcs
  alterparam held = 0
  reset
  tran 2p 5.6n
  meas tran rise_in when v(tap1_p)=v(tap1_n) rise=2
  meas tran rise_out when v(tap2_p)=v(tap2_n) rise=2
  meas tran fall_in when v(tap1_p)=v(tap1_n) fall=2
  meas tran fall_out when v(tap2_p)=v(tap2_n) fall=2
  let {$keep}.dnew = ((rise_out - rise_in) + (fall_out - fall_in))/2
  setplot $keep
  let va = vb
  let ga = gb
  let vb = vnext
  let gb = 1/dnew - 1/78.125e-12
  let n = n + 1
end
let d = dnew*1e12
set lock_precharged = "$&d"
set lock_vc = "$&vb"

alterparam held = 1
reset
tran 2p 5.6n
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=2
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=2
meas tran fall_in when v(tap1_p)=v(tap1_n) fall=2
meas tran fall_out when v(tap2_p)=v(tap2_n) fall=2
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2*1e12
set lock_held = "$&d"

* slowest control
* The delay here runs from about 2 ns (fast, cold) to about 400 ns (slow, cold), so a
* coarse run finds it and the measured runs take their period and step from it. Steps
* over 1 ns stopped the slow cold run with timestep too small when a held latch flipped.
alterparam vc = 0.3
alterparam half = 1u
alterparam held = 0
reset
tran 2n 3u
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=1
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=1
let coarse = rise_out - rise_in
let slow_half = 8*coarse
let slow_step = min(coarse/100, 1e-9)
let slow_stop = 19*coarse
set slow_half = "$&slow_half"
set slow_step = "$&slow_step"
set slow_stop = "$&slow_stop"

alterparam half = $slow_half
reset
tran $slow_step $slow_stop
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=1
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=1
meas tran fall_in when v(tap1_p)=v(tap1_n) fall=1
meas tran fall_out when v(tap2_p)=v(tap2_n) fall=1
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2*1e12
set slow_precharged = "$&d"

alterparam held = 1
reset
tran $slow_step $slow_stop
meas tran rise_in when v(tap1_p)=v(tap1_n) rise=1
meas tran rise_out when v(tap2_p)=v(tap2_n) rise=1
meas tran fall_in when v(tap1_p)=v(tap1_n) fall=1
meas tran fall_out when v(tap2_p)=v(tap2_n) fall=1
let d = ((rise_out - rise_in) + (fall_out - fall_in))/2*1e12
set slow_held = "$&d"

let shift_fast = abs($fast_held/$fast_precharged - 1)*100
let shift_slow = abs($slow_held/$slow_precharged - 1)*100
let shift = max(shift_fast, shift_slow)
let shift_lock = abs($lock_held/$lock_precharged - 1)*100
echo "delay_min_ps = $fast_precharged"
echo "delay_max_ps = $slow_precharged"
echo "delay_min_held_ps = $fast_held"
echo "delay_max_held_ps = $slow_held"
echo "held_shift_pct = $&shift"
echo "lock_control_v = $lock_vc"
echo "delay_lock_ps = $lock_precharged"
echo "delay_lock_held_ps = $lock_held"
echo "held_shift_lock_pct = $&shift_lock"
.endc

.end
