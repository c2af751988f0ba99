.subckt puftick_bias vctrl pd vbn vbp vdd vss
xpd_p pd_n pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd_n pd_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica of one starved pull-up and pull-down at an eighth of the element
* 15 uA at lock at tt
xrsp rsp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u
xrp vbp pd rsp vdd sg13_lv_pmos w=0.25u l=0.13u
xrn vbp pd_n rsn vss sg13_lv_nmos w=0.15u l=0.13u
xrsn rsn vctrl vss vss sg13_lv_nmos w=1.25u l=0.13u

* power-down
* vbp low and vctrl at vdd, the replica cut at its top
xvbp_off vbp pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpreset vctrl pd_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* wire in effect, the starving gates' charge goes straight to the loop filter
xvbn vctrl vbn vss rsil w=1u l=1u
.ends
