.subckt puftick_core clk_ref start stop pd clk_logic flag_start flag_stop lock_a lock_b
+ therm_start0 therm_start1 therm_start2 therm_start3 therm_start4 therm_start5 therm_start6 therm_start7 therm_start8 therm_start9 therm_start10 therm_start11 therm_start12 therm_start13 therm_start14 therm_start15 therm_start16 therm_start17 therm_start18 therm_start19 therm_start20 therm_start21 therm_start22 therm_start23 therm_start24 therm_start25 therm_start26 therm_start27 therm_start28 therm_start29 therm_start30 therm_start31
+ therm_stop0 therm_stop1 therm_stop2 therm_stop3 therm_stop4 therm_stop5 therm_stop6 therm_stop7 therm_stop8 therm_stop9 therm_stop10 therm_stop11 therm_stop12 therm_stop13 therm_stop14 therm_stop15 therm_stop16 therm_stop17 therm_stop18 therm_stop19 therm_stop20 therm_stop21 therm_stop22 therm_stop23 therm_stop24 therm_stop25 therm_stop26 therm_stop27 therm_stop28 therm_stop29 therm_stop30 therm_stop31
+ rearm_start rearm_stop ready vdd vss

* reference
xclkin clk_ref pd ref_p ref_n clk_logic vdd vss puftick_clkin

* events
xevin_start start rearm_start pd row_start flag_start vdd vss puftick_evin
xevin_stop stop rearm_stop pd row_stop flag_stop vdd vss puftick_evin

* line and latches
xarray ref_p ref_n vbp vbn row_start row_stop refd_p refd_n fb_p fb_n
+ therm_start0 therm_start1 therm_start2 therm_start3 therm_start4 therm_start5 therm_start6 therm_start7 therm_start8 therm_start9 therm_start10 therm_start11 therm_start12 therm_start13 therm_start14 therm_start15 therm_start16 therm_start17 therm_start18 therm_start19 therm_start20 therm_start21 therm_start22 therm_start23 therm_start24 therm_start25 therm_start26 therm_start27 therm_start28 therm_start29 therm_start30 therm_start31
+ therm_stop0 therm_stop1 therm_stop2 therm_stop3 therm_stop4 therm_stop5 therm_stop6 therm_stop7 therm_stop8 therm_stop9 therm_stop10 therm_stop11 therm_stop12 therm_stop13 therm_stop14 therm_stop15 therm_stop16 therm_stop17 therm_stop18 therm_stop19 therm_stop20 therm_stop21 therm_stop22 therm_stop23 therm_stop24 therm_stop25 therm_stop26 therm_stop27 therm_stop28 therm_stop29 therm_stop30 therm_stop31
+ vdd vss puftick_array

* loop
xpfd refd_p refd_n fb_p fb_n pd ready up upb dn dnb lock_a lock_b vbp vbn vdd vss puftick_pfd
xcp up upb dn dnb pd vbn vbp vctrl vdd vss puftick_cp
xbias vctrl pd vbn vbp vdd vss puftick_bias

* logic inputs, one flip-flop pin and its wire each
cclk_logic clk_logic vss 10f
cflag_start flag_start vss 2f
cflag_stop flag_stop vss 2f
clock_a lock_a vss 2f
clock_b lock_b vss 2f
cstart0 therm_start0 vss 2f
cstop0 therm_stop0 vss 2f
cstart1 therm_start1 vss 2f
cstop1 therm_stop1 vss 2f
cstart2 therm_start2 vss 2f
cstop2 therm_stop2 vss 2f
cstart3 therm_start3 vss 2f
cstop3 therm_stop3 vss 2f
cstart4 therm_start4 vss 2f
cstop4 therm_stop4 vss 2f
cstart5 therm_start5 vss 2f
cstop5 therm_stop5 vss 2f
cstart6 therm_start6 vss 2f
cstop6 therm_stop6 vss 2f
cstart7 therm_start7 vss 2f
cstop7 therm_stop7 vss 2f
cstart8 therm_start8 vss 2f
cstop8 therm_stop8 vss 2f
cstart9 therm_start9 vss 2f
cstop9 therm_stop9 vss 2f
cstart10 therm_start10 vss 2f
cstop10 therm_stop10 vss 2f
cstart11 therm_start11 vss 2f
cstop11 therm_stop11 vss 2f
cstart12 therm_start12 vss 2f
cstop12 therm_stop12 vss 2f
cstart13 therm_start13 vss 2f
cstop13 therm_stop13 vss 2f
cstart14 therm_start14 vss 2f
cstop14 therm_stop14 vss 2f
cstart15 therm_start15 vss 2f
cstop15 therm_stop15 vss 2f
cstart16 therm_start16 vss 2f
cstop16 therm_stop16 vss 2f
cstart17 therm_start17 vss 2f
cstop17 therm_stop17 vss 2f
cstart18 therm_start18 vss 2f
cstop18 therm_stop18 vss 2f
cstart19 therm_start19 vss 2f
cstop19 therm_stop19 vss 2f
cstart20 therm_start20 vss 2f
cstop20 therm_stop20 vss 2f
cstart21 therm_start21 vss 2f
cstop21 therm_stop21 vss 2f
cstart22 therm_start22 vss 2f
cstop22 therm_stop22 vss 2f
cstart23 therm_start23 vss 2f
cstop23 therm_stop23 vss 2f
cstart24 therm_start24 vss 2f
cstop24 therm_stop24 vss 2f
cstart25 therm_start25 vss 2f
cstop25 therm_stop25 vss 2f
cstart26 therm_start26 vss 2f
cstop26 therm_stop26 vss 2f
cstart27 therm_start27 vss 2f
cstop27 therm_stop27 vss 2f
cstart28 therm_start28 vss 2f
cstop28 therm_stop28 vss 2f
cstart29 therm_start29 vss 2f
cstop29 therm_stop29 vss 2f
cstart30 therm_start30 vss 2f
cstop30 therm_stop30 vss 2f
cstart31 therm_start31 vss 2f
cstop31 therm_stop31 vss 2f
.ends
