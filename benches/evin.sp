puftick evin: event to row clock and flag, re-arm, power-down

vdd vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5

* event pin through 50 ohm, 100 ps edges
vev ev_source 0 pwl(0 0 4n 0 4.1n {vdd} 11n {vdd} 11.1n 0 14n 0 14.1n {vdd} 17.5n {vdd} 17.6n 0 18.5n 0 18.6n {vdd} 21n {vdd} 21.1n 0 22n 0 22.1n {vdd})
rev ev_source ev 50

* re-arm and power-down from logic cells
vrearm rearm_source 0 pwl(0 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0 17n 0 17.1n {vdd} 19n {vdd} 19.1n 0)
xrearm1 rearm_b rearm_source vdd 0 sg13g2_inv_1
xrearm2 rearm rearm_b vdd 0 sg13g2_inv_1
vpd pd_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 23.5n 0 23.6n {vdd})
xpd1 pd_b pd_source vdd 0 sg13g2_inv_1
xpd2 pd pd_b vdd 0 sg13g2_inv_1

vdut vdd dut_vdd 0
xdut ev rearm pd row_clk flag dut_vdd 0 puftick_evin
xlogic flag_load flag vdd 0 sg13g2_inv_1

* row clock spine, 160 um of Metal2 0.3 um wide driven from the middle
* 10 um segments of 3.4 ohm and 1.2 fF (0.103 ohm/sq, about 0.12 fF/um with neighbours)
vhigh high 0 {vdd}
ra0 row_clk spine_a0 3.4
ca0 spine_a0 0 1.2f
ra1 spine_a0 spine_a1 3.4
ca1 spine_a1 0 1.2f
ra2 spine_a1 spine_a2 3.4
ca2 spine_a2 0 1.2f
ra3 spine_a2 spine_a3 3.4
ca3 spine_a3 0 1.2f
ra4 spine_a3 spine_a4 3.4
ca4 spine_a4 0 1.2f
ra5 spine_a4 spine_a5 3.4
ca5 spine_a5 0 1.2f
ra6 spine_a5 spine_a6 3.4
ca6 spine_a6 0 1.2f
ra7 spine_a6 spine_a7 3.4
ca7 spine_a7 0 1.2f
rb0 row_clk spine_b0 3.4
cb0 spine_b0 0 1.2f
rb1 spine_b0 spine_b1 3.4
cb1 spine_b1 0 1.2f
rb2 spine_b1 spine_b2 3.4
cb2 spine_b2 0 1.2f
rb3 spine_b2 spine_b3 3.4
cb3 spine_b3 0 1.2f
rb4 spine_b3 spine_b4 3.4
cb4 spine_b4 0 1.2f
rb5 spine_b4 spine_b5 3.4
cb5 spine_b5 0 1.2f
rb6 spine_b5 spine_b6 3.4
cb6 spine_b6 0 1.2f
rb7 spine_b6 spine_b7 3.4
cb7 spine_b7 0 1.2f

* the 32 latches of the row, two on each spine node
xlatch0 high 0 spine_a0 q0 vdd 0 puftick_latch
xlatch1 0 high spine_a0 q1 vdd 0 puftick_latch
xlatch2 high 0 spine_a1 q2 vdd 0 puftick_latch
xlatch3 0 high spine_a1 q3 vdd 0 puftick_latch
xlatch4 high 0 spine_a2 q4 vdd 0 puftick_latch
xlatch5 0 high spine_a2 q5 vdd 0 puftick_latch
xlatch6 high 0 spine_a3 q6 vdd 0 puftick_latch
xlatch7 0 high spine_a3 q7 vdd 0 puftick_latch
xlatch8 high 0 spine_a4 q8 vdd 0 puftick_latch
xlatch9 0 high spine_a4 q9 vdd 0 puftick_latch
xlatch10 high 0 spine_a5 q10 vdd 0 puftick_latch
xlatch11 0 high spine_a5 q11 vdd 0 puftick_latch
xlatch12 high 0 spine_a6 q12 vdd 0 puftick_latch
xlatch13 0 high spine_a6 q13 vdd 0 puftick_latch
xlatch14 high 0 spine_a7 q14 vdd 0 puftick_latch
xlatch15 0 high spine_a7 q15 vdd 0 puftick_latch
xlatch16 high 0 spine_b0 q16 vdd 0 puftick_latch
xlatch17 0 high spine_b0 q17 vdd 0 puftick_latch
xlatch18 high 0 spine_b1 q18 vdd 0 puftick_latch
xlatch19 0 high spine_b1 q19 vdd 0 puftick_latch
xlatch20 high 0 spine_b2 q20 vdd 0 puftick_latch
xlatch21 0 high spine_b2 q21 vdd 0 puftick_latch
xlatch22 high 0 spine_b3 q22 vdd 0 puftick_latch
xlatch23 0 high spine_b3 q23 vdd 0 puftick_latch
xlatch24 high 0 spine_b4 q24 vdd 0 puftick_latch
xlatch25 0 high spine_b4 q25 vdd 0 puftick_latch
xlatch26 high 0 spine_b5 q26 vdd 0 puftick_latch
xlatch27 0 high spine_b5 q27 vdd 0 puftick_latch
xlatch28 high 0 spine_b6 q28 vdd 0 puftick_latch
xlatch29 0 high spine_b6 q29 vdd 0 puftick_latch
xlatch30 high 0 spine_b7 q30 vdd 0 puftick_latch
xlatch31 0 high spine_b7 q31 vdd 0 puftick_latch

.control
set num_threads=1
save v(vdd_pin) v(ev) v(xdut.out_b) v(xdut.arm) v(xdut.fire) v(rearm) v(pd) v(row_clk) v(flag) v(spine_a0) v(spine_a7) v(spine_b7) v(q0) v(q14) i(vdut)
tran 2p 40n 0 20p
let half = 0.5*v(vdd_pin)[0]

* pd: row clock low, supply current
meas tran pd_clk max v(row_clk) from=0.5n to=2n
meas tran pd_current avg i(vdut) from=1n to=2n

* first event
meas tran ev1 when v(ev)=$&half rise=1
meas tran flag1 when v(flag)=$&half rise=1
meas tran mid1 when v(spine_a0)=$&half rise=1
meas tran end1 when v(spine_a7)=$&half rise=1
meas tran endb1 when v(spine_b7)=$&half rise=1

* re-arm with the pin still high
meas tran rearm1 when v(rearm)=$&half rise=1
meas tran clear1 when v(spine_a7)=$&half fall=1
meas tran qclear1 when v(q0)=$&half fall=1
meas tran held_low max v(row_clk) from=9.5n to=14n

* second event after the pin went low
meas tran ev2 when v(ev)=$&half rise=2
meas tran flag2 when v(flag)=$&half rise=2
meas tran mid2 when v(spine_a0)=$&half rise=2
meas tran end2 when v(spine_a7)=$&half rise=2

* an edge while rearm is high fires nothing
meas tran rearm_clk max v(row_clk) from=18.3n to=21.5n

* pd during a held event
meas tran ev3 when v(ev)=$&half rise=4
meas tran flag3 when v(flag)=$&half rise=3
meas tran pd_fall when v(row_clk)=$&half fall=3
meas tran pd_rise when v(pd)=$&half rise=1
meas tran pd_end max v(row_clk) from=24.5n to=40n
meas tran pd_current_end avg i(vdut) from=39n to=40n

let evin_delay_ps = (flag1 - ev1)*1e12
let evin_delay2_ps = (flag2 - ev2)*1e12
let evin_delay3_ps = (flag3 - ev3)*1e12
let row_clk_delay_ps = (end1 - ev1)*1e12
let skew_a = abs(end1 - mid1)
let skew_b = abs(endb1 - mid1)
let row_clk_skew_ps = max(skew_a, skew_b)*1e12
let flag_to_row_clk_ps = (end1 - flag1)*1e12
let evin_clear_ps = (clear1 - rearm1)*1e12
let evin_precharge_ps = (qclear1 - rearm1)*1e12
let evin_rearm_fire_v = held_low
let evin_rearm_hold_v = rearm_clk
let evin_pd_clear_ps = (pd_fall - pd_rise)*1e12
let evin_pd_row_clk_v = max(pd_clk, pd_end)
let evin_pd_current_na = max(abs(pd_current), abs(pd_current_end))*1e9
echo "evin_delay_ps = $&evin_delay_ps"
echo "evin_delay2_ps = $&evin_delay2_ps"
echo "evin_delay3_ps = $&evin_delay3_ps"
echo "evin_row_clk_delay_ps = $&row_clk_delay_ps"
echo "row_clk_skew_ps = $&row_clk_skew_ps"
echo "evin_flag_to_row_clk_ps = $&flag_to_row_clk_ps"
echo "evin_clear_ps = $&evin_clear_ps"
echo "evin_precharge_ps = $&evin_precharge_ps"
echo "evin_rearm_refire_v = $&evin_rearm_fire_v"
echo "evin_rearm_hold_v = $&evin_rearm_hold_v"
echo "evin_pd_clear_ps = $&evin_pd_clear_ps"
echo "evin_pd_row_clk_v = $&evin_pd_row_clk_v"
echo "evin_pd_current_na = $&evin_pd_current_na"
.endc
.end
