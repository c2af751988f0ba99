.subckt puftick clk_ref start stop pd ready valid over code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdd vss

xcore clk_ref start stop pd clk_logic flag_start flag_stop lock_a lock_b
+ therm_start0 therm_start1 therm_start2 therm_start3 therm_start4 therm_start5 therm_start6 therm_start7 therm_start8 therm_start9 therm_start10 therm_start11 therm_start12 therm_start13 therm_start14 therm_start15 therm_start16 therm_start17 therm_start18 therm_start19 therm_start20 therm_start21 therm_start22 therm_start23 therm_start24 therm_start25 therm_start26 therm_start27 therm_start28 therm_start29 therm_start30 therm_start31
+ therm_stop0 therm_stop1 therm_stop2 therm_stop3 therm_stop4 therm_stop5 therm_stop6 therm_stop7 therm_stop8 therm_stop9 therm_stop10 therm_stop11 therm_stop12 therm_stop13 therm_stop14 therm_stop15 therm_stop16 therm_stop17 therm_stop18 therm_stop19 therm_stop20 therm_stop21 therm_stop22 therm_stop23 therm_stop24 therm_stop25 therm_stop26 therm_stop27 therm_stop28 therm_stop29 therm_stop30 therm_stop31
+ rearm_start rearm_stop ready_logic vdd vss puftick_core

* control logic
xpd_logic pd_logic pd vdd vss sg13g2_buf_1
xlogic clk_logic pd_logic flag_start flag_stop lock_a lock_b
+ therm_start0 therm_start1 therm_start2 therm_start3 therm_start4 therm_start5 therm_start6 therm_start7 therm_start8 therm_start9 therm_start10 therm_start11 therm_start12 therm_start13 therm_start14 therm_start15 therm_start16 therm_start17 therm_start18 therm_start19 therm_start20 therm_start21 therm_start22 therm_start23 therm_start24 therm_start25 therm_start26 therm_start27 therm_start28 therm_start29 therm_start30 therm_start31
+ therm_stop0 therm_stop1 therm_stop2 therm_stop3 therm_stop4 therm_stop5 therm_stop6 therm_stop7 therm_stop8 therm_stop9 therm_stop10 therm_stop11 therm_stop12 therm_stop13 therm_stop14 therm_stop15 therm_stop16 therm_stop17 therm_stop18 therm_stop19 therm_stop20 therm_stop21 therm_stop22 therm_stop23 therm_stop24 therm_stop25 therm_stop26 therm_stop27 therm_stop28 therm_stop29 therm_stop30 therm_stop31
+ rearm_start_logic rearm_stop_logic ready_logic valid_logic over_logic
+ code_logic0 code_logic1 code_logic2 code_logic3 code_logic4 code_logic5 code_logic6 code_logic7 code_logic8 code_logic9
+ vdd vss puftick_logic

* logic outputs
xrearm_start rearm_start rearm_start_logic vdd vss sg13g2_buf_1
xrearm_stop rearm_stop rearm_stop_logic vdd vss sg13g2_buf_1
xready ready ready_logic vdd vss sg13g2_buf_2
xvalid valid valid_logic vdd vss sg13g2_buf_2
xover over over_logic vdd vss sg13g2_buf_2
xcode0 code0 code_logic0 vdd vss sg13g2_buf_2
xcode1 code1 code_logic1 vdd vss sg13g2_buf_2
xcode2 code2 code_logic2 vdd vss sg13g2_buf_2
xcode3 code3 code_logic3 vdd vss sg13g2_buf_2
xcode4 code4 code_logic4 vdd vss sg13g2_buf_2
xcode5 code5 code_logic5 vdd vss sg13g2_buf_2
xcode6 code6 code_logic6 vdd vss sg13g2_buf_2
xcode7 code7 code_logic7 vdd vss sg13g2_buf_2
xcode8 code8 code_logic8 vdd vss sg13g2_buf_2
xcode9 code9 code_logic9 vdd vss sg13g2_buf_2
.ends
