.subckt puftick_pfd ref_p ref_n fb_p fb_n pd up upb dn dnb lock_a lock_b vbp vbn vdd vss
* reference flip-flop, clocked by ref_p, precharge held off until the first feedback edge
* precharge stack 0.3u, the reset device at 0.6u must win against it while the clock is low
xrpc rb1 ref_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrpg rb hold rb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xrnr rb reset vss vss sg13_lv_nmos w=0.6u l=0.13u
* min, pd holds a node that nothing drives
xrnd rb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.6u pull-down stack sets the clock-to-output delay, 0.6u pull-up sets the reset width
xrp3 rq_n rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn4 rq_n ref_p rs3 vss sg13_lv_nmos w=0.6u l=0.13u
xrn5 rs3 rb vss vss sg13_lv_nmos w=0.6u l=0.13u
* 2.4:1 for equal rise and fall, sized for the pump drive behind it
xrqp up_i rq_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrqn up_i rq_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* feedback flip-flop, a copy of the reference one
xfpc fb1 fb_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfpg fbb pd fb1 vdd sg13_lv_pmos w=0.3u l=0.13u
xfnr fbb reset vss vss sg13_lv_nmos w=0.6u l=0.13u
xfnd fbb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xfp3 fq_n fbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfn4 fq_n fb_p fs3 vss sg13_lv_nmos w=0.6u l=0.13u
xfn5 fs3 fbb vss vss sg13_lv_nmos w=0.6u l=0.13u
* as the reference side, so both first stages carry the same load
xfqp fq fq_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xfqn fq fq_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset when both are set, taken from the first stage to keep the overlap short
* 1.2u series pull-up, 135 ps overlap at tt
xrsp1 rs1 rq_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrsp2 reset fq_n rs1 vdd sg13_lv_pmos w=1.2u l=0.13u
xrsn1 reset rq_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xrsn2 reset fq_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* pump drive
* the pass gates stand in for one inverter delay so that each leg's two switches change together
* about 7 fF on up and upb and 9 fF on dn and dnb, the pump's steering gates and their wire
xupp upb up_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xupn upb up_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xutn up_i vdd up vss sg13_lv_nmos w=0.6u l=0.13u
xutp up_i vss up vdd sg13_lv_pmos w=1.2u l=0.13u
xdbp dnb_i fq vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdbn dnb_i fq vss vss sg13_lv_nmos w=1u l=0.13u
xdnp dn dnb_i vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnn dn dnb_i vss vss sg13_lv_nmos w=1.1u l=0.13u
xdtn dnb_i vdd dnb vss sg13_lv_nmos w=0.5u l=0.13u
xdtp dnb_i vss dnb vdd sg13_lv_pmos w=1u l=0.13u

* start-up hold, set by pd and cleared by the first feedback edge
* weak long pull-ups so that the 0.6u set and clear devices flip the pair
xhp1 hold release vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xhn1 hold release vss vss sg13_lv_nmos w=0.15u l=0.13u
xhp2 release hold vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xhn2 release hold vss vss sg13_lv_nmos w=0.15u l=0.13u
xhs release pd vss vss sg13_lv_nmos w=0.6u l=0.13u
xhr hold fq vss vss sg13_lv_nmos w=0.6u l=0.13u

* sampler a, fb latched on ref delayed by one element
xea ref_p ref_n sa_p sa_n vbp vbn vdd vss puftick_element
xla fb_p fb_n sa_p qa vdd vss puftick_latch

* decision a kept from one ref falling edge to the next, half a period clear of the latch
* 0.3u throughout, the register has half a period to settle
xa1p a1 qa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa2p a_n ref_n a1 vdd sg13_lv_pmos w=0.3u l=0.13u
xa1n a_n qa vss vss sg13_lv_nmos w=0.3u l=0.13u
xa3p a_b ref_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa2n a_b a_n a2 vss sg13_lv_nmos w=0.3u l=0.13u
xa3n a2 ref_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xa4p a_q a_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xa4n a_q ref_n a3 vss sg13_lv_nmos w=0.3u l=0.13u
xa5n a3 a_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* pd forces the output low, the register itself has no reset
xoa lock_a a_q pd vdd vss sg13g2_nor2_1

* sampler b, ref latched on fb delayed by one element
xeb fb_p fb_n sb_p sb_n vbp vbn vdd vss puftick_element
xlb ref_p ref_n sb_p qb vdd vss puftick_latch

* decision b kept from one fb falling edge to the next
xb1p b1 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb2p b_n fb_n b1 vdd sg13_lv_pmos w=0.3u l=0.13u
xb1n b_n qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3p b_b fb_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb2n b_b b_n b2 vss sg13_lv_nmos w=0.3u l=0.13u
xb3n b2 fb_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4p b_q b_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb4n b_q fb_n b3 vss sg13_lv_nmos w=0.3u l=0.13u
xb5n b3 b_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xob lock_b b_q pd vdd vss sg13g2_nor2_1
.ends
