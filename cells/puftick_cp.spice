.subckt puftick_cp up upb dn dnb pd vbn vbp vctrl vdd vss
* reference from the replica gate
* 0.65u on vbp, about 5 uA at tt and 8 uA at ss, tracks the line slope better than the replica current itself
xpr rd vbp vdd vdd sg13_lv_pmos w=0.65u l=0.13u
xpe nbias pd rd vdd sg13_lv_pmos w=1u l=0.13u
* 8u long mirrors, the drain of xn2 sits near 0.85 V at ff_cold and longer devices keep up within 5% of dn
xnf nbias nbias vss vss sg13_lv_nmos w=2u l=8u ng=2
* 1.97u centres the up and dn mismatch at lock over the corners
xn2 pbias nbias vss vss sg13_lv_nmos w=1.97u l=8u ng=2
xpf pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* sources, four times the reference
* 32u keeps the up source saturated at ss_cold, where it has 0.29 V
xpu pu pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xnd nd nbias vss vss sg13_lv_nmos w=8u l=8u ng=8

* steering
xsu1 vctrl upb pu vdd sg13_lv_pmos w=3u l=0.13u ng=2
xsu2 dump up pu vdd sg13_lv_pmos w=3u l=0.13u ng=2
* 4u, the dn switch has little gate drive at ss_cold
xsd1 vctrl dn nd vss sg13_lv_nmos w=4u l=0.13u ng=4
xsd2 dump dnb nd vss sg13_lv_nmos w=4u l=0.13u ng=4

* dump held at vctrl
* A quarter-scale copy of the replica branch sits near vctrl without feedback. Its fixed pull-up
* is short of a quarter, and the trim below adds the rest.
xpd dd vbp vdd vdd sg13_lv_pmos w=1.3u l=0.13u ; 2u would be a quarter of the replica pull-up
xpde dump pd dd vdd sg13_lv_pmos w=0.5u l=0.13u ; power-down switch, about a quarter of the replica's
xndt dump vdd dm vss sg13_lv_nmos w=0.6u l=0.13u ; four times a quarter of the replica's main nmos, sinks the up current in acquisition
xndump dm dump vss vss sg13_lv_nmos w=1.25u l=0.13u ; quarter of the replica's starving nmos
* 55 fF holds the dump node while the two legs switch one stage apart
xcd dump vss cap_cmim w=6u l=6u

* trim of the dump node
* The pair steers a bounded current, so a trim run to its end during acquisition moves the dump
* node no further than the copy's own error. Taken straight to dump, it keeps its headroom at ss_cold.
xpte te pd vdd vdd sg13_lv_pmos w=4u l=0.13u ; power-down switch, wide to leave the pair its headroom
xpt tl vbp te vdd sg13_lv_pmos w=1.8u l=0.13u ; steers up to 1.8u worth of pull-up, the corners take 0.1u to 0.8u at lock
xpta dump hold tl vdd sg13_lv_pmos w=8u l=0.5u ; wide, near weak inversion, so a small swing of hold steers the whole tail
xptb vss hm tl vdd sg13_lv_pmos w=8u l=0.5u ; balanced against hm, where hold sits when dump equals vctrl

* sense of dump against vctrl
* Two long NMOS compare dump with vctrl. Their sources sit on vss, so unlike a differential pair they
* need no tail headroom at ss_cold.
xha hold vctrl vss vss sg13_lv_nmos w=1u l=16u ; 16 um2 keeps the offset near 1.4 mV, 1.5 uA at tt
xhb hm dump vss vss sg13_lv_nmos w=1u l=16u ; the same as xha
xhpa hold hm vdd vdd sg13_lv_pmos w=4u l=2u ; 8 um2 mirror, hm stays above 0.45 V at ss_cold
xhpb hm hm vdd vdd sg13_lv_pmos w=4u l=2u ; the same as xhpa
* 120 fF sets the trim's dominant pole, unity gain at 2 to 6 MHz and 80 degrees of margin
xch hold vss cap_cmim w=5u l=5u

* loop filter
* The sense device's 0.13 pF on vctrl stands in for the old 150 fF capacitor beside about 1.07 pF of
* starving gates.
.ends
