.subckt puftick_cp up upb dn dnb pd vbn vbp vctrl vdd vss
* reference from the replica gate
* The reference tracks the line slope better than the replica current itself.
* The mirrors carry an eighth of the sources' current at their densities, with the sources' finger widths,
* which saves 10 uA at tt with Icp unchanged.
xpr rd vbp vdd vdd sg13_lv_pmos w=0.58u l=0.13u ; an eighth of Icp at lock, 0.58u for the narrow device's own loss
xpe nbias pd rd vdd sg13_lv_pmos w=0.75u l=0.13u ; switch, as xpr scaled
* the drain of xn2 sits near 0.85 V at ff_cold and long devices keep up within 5% of dn
xnf nbias nbias vss vss sg13_lv_nmos w=1.5u l=8u ; diode, one finger of xnd
xn2 pbias nbias vss vss sg13_lv_nmos w=1.4775u l=8u ; centres up against dn at lock over the corners
xpf pbias pbias vdd vdd sg13_lv_pmos w=6u l=1u ; diode, one finger of xpu

* sources, eight times the reference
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
* a copy of the replica pull-up feeds a diode near the starving device, at half the current that it had
xpd dd vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; about 13 uA at tt, enough to hold dump while both legs switch
xpde dump pd dd vdd sg13_lv_pmos w=0.75u l=0.13u ; switch, as xpd scaled
xndump dump dump vss vss sg13_lv_nmos w=0.95u l=0.13u ; centres dump on vctrl at lock and at 0.6 V, at the halved current
* 80 fF holds the dump node while the two legs switch one stage apart
xcd dump vss cap_cmim w=7.35u l=7.35u

* loop filter
* 150 fF beside about 1.5 pF of starving gates and their straps
xc vctrl vss cap_cmim w=10u l=10u
.ends
