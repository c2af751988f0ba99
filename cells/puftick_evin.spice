.subckt puftick_evin ev rearm pd row_clk flag vdd vss
* receiver and clear
xreceive ev_b ev vdd vss sg13g2_inv_1 $ min, feeds only the arm latch
xclear clear_b rearm pd vdd vss sg13g2_nor2_1 $ min, drives the clear of both latches

* arm latch, set while ev is low and not cleared
* A pin still high at re-arm leaves the arm latch clear, so only a later
* rising edge can fire the channel.
xan1 arm_b clear_b an vss sg13_lv_nmos w=0.3u l=0.13u $ off the event path, small
xan2 an ev_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ off the event path, small
xan3 an arm vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
xap1 arm_b clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clear, not timed
xap2 arm_b ev_b ap vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xap3 ap arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xai arm arm_b vdd vss sg13g2_inv_1 $ min, off the event path

* event latch, set by ev while armed
* ev sits at the top of the stack, nearest out_b, because it arrives last
* and the nodes below it are already discharged.
xen1 out_b ev ey vss sg13_lv_nmos w=1.2u l=0.13u $ event path, wide for a three-high stack
xen2 ey arm ex vss sg13_lv_nmos w=1.2u l=0.13u $ as xen1
xen3 out_b fire ex vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
xen4 ex clear_b vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xen1
xep1 out_b clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clear path, 0.5 ns to row_clk low at ss
xep2 out_b fire ez vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper
xep3 ez ev vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper
xep4 ez arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ keeper

* row clock and flag drivers
* The flag taps the same node as the row clock driver so the two move together.
xd1 fire out_b vdd vss sg13g2_inv_1 $ min, light load on out_b
xd2 fire_b fire vdd vss sg13g2_inv_2 $ taper, drives the inv_8 and flag
xd3 row_clk fire_b vdd vss sg13g2_inv_8 $ 32 latch clocks and spine, 0.6 ps skew
xflag flag fire_b vdd vss sg13g2_inv_1 $ min, one logic input
.ends
