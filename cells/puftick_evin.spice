.subckt puftick_evin ev rearm pd row_clk flag vdd vss
* receiver and clear
xreceive ev_b ev vdd vss sg13g2_inv_1
xclear clear_b rearm pd vdd vss sg13g2_nor2_1

* arm latch, set while ev is low and not cleared
* A pin still high at re-arm leaves the arm latch clear, so only a later
* rising edge can fire the channel.
xan1 arm_b clear_b an vss sg13_lv_nmos w=0.3u l=0.13u
xan2 an ev_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xan3 an arm vss vss sg13_lv_nmos w=0.3u l=0.13u
xap1 arm_b clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xap2 arm_b ev_b ap vdd sg13_lv_pmos w=0.3u l=0.13u
xap3 ap arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xai arm arm_b vdd vss sg13g2_inv_1

* event latch, set by ev while armed
* ev sits at the top of the stack, nearest out_b, because it arrives last
* and the nodes below it are already discharged.
xen1 out_b ev ey vss sg13_lv_nmos w=1.2u l=0.13u
xen2 ey arm ex vss sg13_lv_nmos w=1.2u l=0.13u
xen3 out_b fire ex vss sg13_lv_nmos w=0.3u l=0.13u
xen4 ex clear_b vss vss sg13_lv_nmos w=1.2u l=0.13u
xep1 out_b clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xep2 out_b fire ez vdd sg13_lv_pmos w=0.5u l=0.13u
xep3 ez ev vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xep4 ez arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* row clock and flag drivers
xd1 fire out_b vdd vss sg13g2_inv_1
xd2 fire_b fire vdd vss sg13g2_inv_2
xd3 row_clk fire_b vdd vss sg13g2_inv_8
xflag flag fire_b vdd vss sg13g2_inv_1
.ends
