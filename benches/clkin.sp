puftick clkin: gate, power-down release phases, line drive and logic clock

vdd vdd_pin 0 {vdd}
vdut vdd_pin vdd_dut 0
vbn vbn 0 0.8
vbp vbp 0 0.45

* reference through 50 ohm, 100 ps edges, 400 MHz
vref ref_source 0 pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)
rref ref_source clk_ref 50

* power-down from a logic cell, released at four phases of the reference:
* mid high, mid low, just before a rising edge and just after a falling edge
vpd pd_source 0 pwl(0 {vdd} 6.05n {vdd} 6.15n 0 12n 0 12.1n {vdd} 17.3n {vdd} 17.4n 0 23.4n 0 23.5n {vdd} 27.85n {vdd} 27.95n 0 34n 0 34.1n {vdd} 39.25n {vdd} 39.35n 0 45.5n 0 45.6n {vdd})
xpd1 pd_b pd_source vdd_pin 0 sg13g2_inv_1
xpd2 pd pd_b vdd_pin 0 sg13g2_inv_1

xdut clk_ref pd ref_p ref_n clk_logic vdd_dut 0 puftick_clkin

* line input: element 0 and the start dummy, 20 fF of wire on each side
xelement0 ref_p ref_n tap0_p tap0_n vbp vbn vdd_pin 0 puftick_element
xdummy ref_p ref_n dummy_p dummy_n vbp vbn vdd_pin 0 puftick_element
cwire_p ref_p 0 20f
cwire_n ref_n 0 20f
* next stage of each element as an estimate
ctap0_p tap0_p 0 5f
ctap0_n tap0_n 0 5f
cdummy_p dummy_p 0 5f
cdummy_n dummy_n 0 5f

* logic clock tree input
xtree tree clk_logic vdd_pin 0 sg13g2_inv_4

.control
set num_threads=1
save v(vdd_pin) v(clk_ref) v(pd) v(ref_p) v(ref_n) v(clk_logic) i(vdut)
tran 2p 70n 0 10p
let half = 0.5*v(vdd_pin)[0]
let low = 0.2*v(vdd_pin)[0]
let high = 0.8*v(vdd_pin)[0]

* running: delay, crossing skew, edges, power
meas tran tr_ref when v(clk_ref)=$&half rise=1 from=30.9n
meas tran tr_p when v(ref_p)=$&half rise=1 from=$&tr_ref
meas tran tr_n when v(ref_n)=$&half fall=1 from=$&tr_ref
meas tran tf_ref when v(clk_ref)=$&half fall=1 from=$&tr_ref
meas tran tf_p when v(ref_p)=$&half fall=1 from=$&tf_ref
meas tran tf_n when v(ref_n)=$&half rise=1 from=$&tf_ref
meas tran tr_logic when v(clk_logic)=$&half rise=1 from=$&tr_ref
meas tran r20 when v(ref_p)=$&low rise=1 from=$&tr_ref
meas tran r80 when v(ref_p)=$&high rise=1 from=$&tr_ref
meas tran f80 when v(ref_p)=$&high fall=1 from=$&tf_ref
meas tran f20 when v(ref_p)=$&low fall=1 from=$&tf_ref
meas tran n20 when v(ref_n)=$&low rise=1 from=$&tf_ref
meas tran n80 when v(ref_n)=$&high rise=1 from=$&tf_ref
meas tran running avg i(vdut) from=30.5n to=33n

* power-down: outputs parked, current with the gate closed, from the start and 20 ns after entry
meas tran pd_settling avg i(vdut) from=1n to=6n
meas tran pd_p max v(ref_p) from=1n to=6n
meas tran pd_n min v(ref_n) from=1n to=6n
meas tran pd_logic max v(clk_logic) from=1n to=6n
meas tran pd_current_late avg i(vdut) from=65n to=70n

let clkin_delay_ps = (tr_p - tr_ref)*1e12
let clkin_logic_delay_ps = (tr_logic - tr_ref)*1e12
let skew_rise = (tr_p - tr_n)*1e12
let skew_fall = (tf_p - tf_n)*1e12
let clkin_skew_ps = max(abs(skew_rise), abs(skew_fall))
let clkin_rise_ps = (r80 - r20)*1e12
let clkin_fall_ps = (f20 - f80)*1e12
let clkin_n_rise_ps = (n80 - n20)*1e12
let clkin_power_mw = abs(running)*v(vdd_pin)[0]*1e3
let clkin_pd_current_na = abs(pd_current_late)*1e9
let clkin_pd_settling_na = abs(pd_settling)*1e9
let clkin_pd_ref_p_v = pd_p
let clkin_pd_ref_n_v = pd_n
let clkin_pd_logic_v = pd_logic

* release at four phases: the first ref_p pulse must be whole
let glitches = 0
let shortest = 1
let k = 1
while k < 5
  meas tran release when v(pd)=$&half fall=$&k
  meas tran first_rise when v(ref_p)=$&half rise=1 from=$&release
  meas tran first_fall when v(ref_p)=$&half fall=1 from=$&first_rise
  meas tran first_low when v(ref_p)=$&low rise=1 from=$&release
  let width = first_fall - first_rise
  if width < shortest
    let shortest = width
  end
  if width < 1.1e-9
    let glitches = glitches + 1
  end
  if first_rise - first_low > 0.2e-9
    let glitches = glitches + 1
  end
  let k = k + 1
end
let clkin_first_pulse_ps = shortest*1e12

echo "clkin_delay_ps = $&clkin_delay_ps"
echo "clkin_logic_delay_ps = $&clkin_logic_delay_ps"
echo "clkin_skew_ps = $&clkin_skew_ps"
echo "clkin_rise_ps = $&clkin_rise_ps"
echo "clkin_fall_ps = $&clkin_fall_ps"
echo "clkin_n_rise_ps = $&clkin_n_rise_ps"
echo "clkin_power_mw = $&clkin_power_mw"
echo "clkin_pd_current_na = $&clkin_pd_current_na"
echo "clkin_pd_settling_na = $&clkin_pd_settling_na"
echo "clkin_pd_ref_p_v = $&clkin_pd_ref_p_v"
echo "clkin_pd_ref_n_v = $&clkin_pd_ref_n_v"
echo "clkin_pd_logic_v = $&clkin_pd_logic_v"
echo "clkin_pd_glitches = $&glitches"
echo "clkin_first_pulse_ps = $&clkin_first_pulse_ps"
.endc
.end
