* provisional first cut, sizes to be set by the latch bench
.subckt puftick_latch in_p in_n clk q vdd vss
* tail and input pair
xt tail clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xip xa in_p tail vss sg13_lv_nmos w=0.3u l=0.13u
xin xb in_n tail vss sg13_lv_nmos w=0.3u l=0.13u
* regeneration
xla xa xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb xb xa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna xa xb tail vss sg13_lv_nmos w=0.3u l=0.13u
xnb xb xa tail vss sg13_lv_nmos w=0.3u l=0.13u
* precharge
xra xa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrb xb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* output, high when in_p won
xo q xa vdd vss sg13g2_inv_1
.ends
