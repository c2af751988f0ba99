.subckt puftick_cp up upb dn dnb pd vbn vbp vctrl vdd vss
* reference from the replica current
* 0.2u against the 2u replica diode, icp is a tenth of one starving current
xpr rd vbp vdd vdd sg13_lv_pmos w=0.2u l=0.13u
xpe nbias pd rd vdd sg13_lv_pmos w=0.6u l=0.13u
* long mirrors, 1u fingers on both sides of each ratio
xnf nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
xn2 pbias nbias vss vss sg13_lv_nmos w=1u l=2u
xpf pbias pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=2

* sources
* w/l 6 keeps the up source saturated up to vdd - 0.25 V at tt
xpu pu pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=4
xnd nd nbias vss vss sg13_lv_nmos w=2u l=2u ng=2

* steering
xsu1 vctrl upb pu vdd sg13_lv_pmos w=0.6u l=0.13u
xsu2 dump up pu vdd sg13_lv_pmos w=0.6u l=0.13u
xsd1 vctrl dn nd vss sg13_lv_nmos w=0.3u l=0.13u
xsd2 dump dnb nd vss sg13_lv_nmos w=0.3u l=0.13u

* dump held at vctrl
* 0.15u by 0.22u diode on 0.35 of the replica current, within 5 mV of vctrl from 0.7 to 0.83 V at tt
xpd dd vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xpde dump pd dd vdd sg13_lv_pmos w=0.6u l=0.13u
xndump dump dump vss vss sg13_lv_nmos w=0.15u l=0.22u
* 55 fF holds the dump node while the two legs switch one stage apart
xcd dump vss cap_cmim w=6u l=6u

* loop filter
* 410 fF, loop gain 0.16 at tt and 0.44 at ff_cold with this line
xc vctrl vss cap_cmim w=16.5u l=16.5u
.ends
