* provisional first cut, sizes to be set by the line bench
.subckt puftick_element in_p in_n out_p out_n vbp vbn vdd vss
* starved inverter, in_n to out_p
xsp1 sp1 vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
xp1 out_p in_n sp1 vdd sg13_lv_pmos w=1u l=0.13u
xn1 out_p in_n sn1 vss sg13_lv_nmos w=0.5u l=0.13u
xsn1 sn1 vbn vss vss sg13_lv_nmos w=1u l=0.13u
* starved inverter, in_p to out_n
xsp2 sp2 vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 out_n in_p sp2 vdd sg13_lv_pmos w=1u l=0.13u
xn2 out_n in_p sn2 vss sg13_lv_nmos w=0.5u l=0.13u
xsn2 sn2 vbn vss vss sg13_lv_nmos w=1u l=0.13u
* cross-coupled pair
xcp1 out_p out_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcn1 out_p out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xcp2 out_n out_p vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcn2 out_n out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
