.subckt puftick_latch in_p in_n clk q vdd vss
* input pair
* Sources sit on vss and the clock switches sit above the pair, so an input
* device sees the same source and drain potentials precharged and held, which
* keeps the tap load steady while a row holds its decision.
xip dp in_p vss vss sg13_lv_nmos w=0.4u l=0.13u $ small for tap load, 0.65 ff a side
xin dn in_n vss vss sg13_lv_nmos w=0.4u l=0.13u $ matches xip

* clock switches
xcp sp clk dp vss sg13_lv_nmos w=0.6u l=0.13u $ wider than the pair so the pair sets the current
xcn sn clk dn vss sg13_lv_nmos w=0.6u l=0.13u $ matches xcp

* regeneration
xnp xp xn sp vss sg13_lv_nmos w=0.6u l=0.13u $ as the clock switch, keeps the stack short
xnn xn xp sn vss sg13_lv_nmos w=0.6u l=0.13u $ matches xnp
xpp xp xn vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ holds the losing side for 12 ns at ss hot
xpn xn xp vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ matches xpp

* precharge
xrp xp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharges within 0.5 ns at ss, light clock load
xrn xn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ matches xrp

* output, high when in_p won
xo q xp vdd vss sg13g2_inv_1 $ min, light load on xp
.ends
