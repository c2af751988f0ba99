.subckt puftick_cp up upb dn dnb pd vbn vbp vctrl vdd vss
* reference from the replica gate
* 1u on vbp, about 10 uA at tt and 11 to 12 uA at ss (a quarter of the cp bench's Icp at lock), tracks the line slope better than the replica current itself
* The pump is 1.5 times its first width throughout, for loop gain beside the drawn array's starving gates.
xpr rd vbp vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe nbias pd rd vdd sg13_lv_pmos w=1.5u l=0.13u
* 8u long mirrors, the drain of xn2 sits near 0.85 V at ff_cold and longer devices keep up within 5% of dn
xnf nbias nbias vss vss sg13_lv_nmos w=3u l=8u ng=2
* 2.955u centres the up and dn mismatch at lock over the corners
xn2 pbias nbias vss vss sg13_lv_nmos w=2.955u l=8u ng=2
xpf pbias pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=2

* sources, four times the reference
* 48u keeps the up source saturated at ss_cold, where it has 0.29 V
xpu pu pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xnd nd nbias vss vss sg13_lv_nmos w=12u l=8u ng=8

* steering
xsu1 vctrl upb pu vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xsu2 dump up pu vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
* 6u, the dn switch has little gate drive at ss_cold
xsd1 vctrl dn nd vss sg13_lv_nmos w=6u l=0.13u ng=4
xsd2 dump dnb nd vss sg13_lv_nmos w=6u l=0.13u ng=4

* dump held at vctrl
* a copy of the replica pull-up feeds a copy of its starving device, 1.5 times the first holder (19 uA at tt)
xpd dd vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
xpde dump pd dd vdd sg13_lv_pmos w=1.5u l=0.13u
xndump dump dump vss vss sg13_lv_nmos w=1.86u l=0.13u
* 80 fF holds the dump node while the two legs switch one stage apart
xcd dump vss cap_cmim w=7.35u l=7.35u

* loop filter
* 150 fF beside about 1.5 pF of starving gates and their straps
xc vctrl vss cap_cmim w=10u l=10u
.ends
