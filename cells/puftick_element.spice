.subckt puftick_element in_p in_n out_p out_n vbp vbn vdd vss
* starved inverter, in_n to out_p
xsp1 sp1 vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; with the main pair, 67 ps extracted at ss_cold and vdd - 0.25 V
xp1 out_p in_n sp1 vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 ; outdrives the drawn tap wiring, shared drain halves its junction
xn1 out_p in_n sn1 vss sg13_lv_nmos w=2.1u l=0.13u ng=2 ; with xp1, the next tap's gate load
xsn1 sn1 vbn vss vss sg13_lv_nmos w=12.4u l=0.13u ng=4 ; 1.6 um2, more than the 1.3 um2 that kept mismatch near 1.2 ps

* starved inverter, in_p to out_n
xsp2 sp2 vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xp2 out_n in_p sp2 vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
xn2 out_n in_p sn2 vss sg13_lv_nmos w=2.1u l=0.13u ng=2
xsn2 sn2 vbn vss vss sg13_lv_nmos w=12.4u l=0.13u ng=4

* cross-coupled pair
* Each keeper draws from the other inverter's starved source. Fed from the rails, it
* outruns the starving current below about 0.45 V and the element stops switching.
xcp1 out_p out_n sp2 vdd sg13_lv_pmos w=0.15u l=0.13u
xcn1 out_p out_n sn2 vss sg13_lv_nmos w=0.15u l=0.13u
xcp2 out_n out_p sp1 vdd sg13_lv_pmos w=0.15u l=0.13u
xcn2 out_n out_p sn1 vss sg13_lv_nmos w=0.15u l=0.13u
.ends
