.subckt puftick_bias vctrl pd vbn vbp vdd vss
xpd_p pd_n pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd_n pd_n pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica of one starved pull-up and pull-down at half the element
* The diode drives the starving PMOS gates of all 36 columns, two a column. At an eighth
* of the element it settled in 14 ns, a second pole that made the loop ring by 1 LSB.
xrsp rsp vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; half the element's, as the replica that settled vbp in about 3.5 ns before the resize
xrp vbp pd rsp vdd sg13_lv_pmos w=1.75u l=0.13u ; main pmos of the element scaled, on while awake
xrn vbp pd_n rsn vss sg13_lv_nmos w=1.05u l=0.13u ; main nmos of the element scaled, on while awake
xrsn rsn vctrl vss vss sg13_lv_nmos w=6.2u l=0.13u ng=2 ; starving nmos scaled, gate on vctrl

* power-down
* vbp low and vctrl at vdd, the replica cut at its top
xvbp_off vbp pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpreset vctrl pd_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* wire in effect, the starving gates' charge goes straight to the loop filter
xvbn vctrl vbn vss rsil w=1u l=1u
.ends
