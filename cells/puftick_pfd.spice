.subckt puftick_pfd ref_p ref_n fb_p fb_n pd ready up upb dn dnb lock_a lock_b vbp vbn vdd vss
* reference flip-flop, clocked by ref_p, precharge held off until the first feedback edge
xrpc rb1 ref_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; precharge stack, weaker than xrnr
xrpg rb hold rb1 vdd sg13_lv_pmos w=0.3u l=0.13u ; as xrpc
xrnr rb reset vss vss sg13_lv_nmos w=0.6u l=0.13u ; beats the precharge while the clock is low
xrnd rb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; min, pd holds a node that nothing drives
xrp3 rq_n rb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; pull-up, sets the reset width, 0.9u keeps it near 120 ps at tt behind xrq
xrn4 rq_n ref_p rs3 vss sg13_lv_nmos w=0.6u l=0.13u ; pull-down stack, sets the clock-to-output delay
xrn5 rs3 rb vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xrn4
xrqp up_i rq_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 2.4x the nmos, equal rise and fall
xrqn up_i rq_n vss vss sg13_lv_nmos w=1u l=0.13u ; carries up through the pass gate, which at 0.5u peaked at 0.94 V

* feedback flip-flop, a copy of the reference one
xfpc fb1 fb_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xrpc
xfpg fbb pd fb1 vdd sg13_lv_pmos w=0.3u l=0.13u ; as xrpg
xfnr fbb reset vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xrnr
xfnd fbb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; as xrnd
xfp3 fq_n fbb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ; as xrp3
xfn4 fq_n fb_p fs3 vss sg13_lv_nmos w=0.6u l=0.13u ; as xrn4
xfn5 fs3 fbb vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xrn5
xfqp fq fq_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; as xrqp, equal first-stage loads
xfqn fq fq_n vss vss sg13_lv_nmos w=1u l=0.13u ; as xrqn

* reset when both are set, taken from the first stage to keep the overlap short
* 1.2u series pull-up, 135 ps overlap at tt
xrsp1 rs1 rq_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; two high, sets the overlap
xrsp2 reset fq_n rs1 vdd sg13_lv_pmos w=1.2u l=0.13u ; as xrsp1
xrsn1 reset rq_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; ends the reset, small
xrsn2 reset fq_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xrsn1

* pump drive
* the pass gates stand in for one inverter delay so that each leg's two switches change together
* about 7 fF on up and upb and 9 fF on dn and dnb, the pump's steering gates and their wire
xupp upb up_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; drives upb
xupn upb up_i vss vss sg13_lv_nmos w=0.8u l=0.13u ; its fall starts the upb pulse, 0.8u makes it as wide as up
xutn up_i vdd up vss sg13_lv_nmos w=1u l=0.13u ; pass gate, matches the upb inverter delay and takes up to the rail
xutp up_i vss up vdd sg13_lv_pmos w=2u l=0.13u ; pmos half, twice the nmos
xdbp dnb_i fq vdd vdd sg13_lv_pmos w=2.4u l=0.13u ; 2.4x the nmos, equal rise and fall
xdbn dnb_i fq vss vss sg13_lv_nmos w=1.15u l=0.13u ; its fall starts dn and dnb, 1.15u makes both as wide as up and upb
xdnp dn dnb_i vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives dn, which carries more than upb
xdnn dn dnb_i vss vss sg13_lv_nmos w=1.1u l=0.13u ; drives dn with xdnp
xdtn dnb_i vdd dnb vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate, matches the dn inverter delay
xdtp dnb_i vss dnb vdd sg13_lv_pmos w=1u l=0.13u ; pmos half, twice the nmos

* start-up hold, set by pd and cleared by the first feedback edge
xhp1 hold release vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; weak and long so xhr wins
xhn1 hold release vss vss sg13_lv_nmos w=0.15u l=0.13u ; min, keeps hold low after release
xhp2 release hold vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; weak and long so xhs wins
xhn2 release hold vss vss sg13_lv_nmos w=0.15u l=0.13u ; min, keeps release low until fq
xhs release pd vss vss sg13_lv_nmos w=0.6u l=0.13u ; set device, overpowers xhp2
xhr hold fq vss vss sg13_lv_nmos w=0.6u l=0.13u ; clear device, overpowers xhp1

* sampler stop
* Nothing reads the samplers once ready has risen, and ready falls only at pd. The replica
* elements keep their inputs, so refd and fb keep their loads, but lose their starving bias.
xstop_p ready_n ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; min, drives four gates
xstop_n ready_n ready vss vss sg13_lv_nmos w=0.15u l=0.13u ; min
xtbn_n vbn ready_n vbn_s vss sg13_lv_nmos w=0.3u l=0.13u ; passes a dc level into starving gates
xtbn_p vbn ready vbn_s vdd sg13_lv_pmos w=0.3u l=0.13u ; passes vbn near vdd - 0.25 V
xtbp_n vbp ready_n vbp_s vss sg13_lv_nmos w=0.3u l=0.13u ; as xtbn_n
xtbp_p vbp ready vbp_s vdd sg13_lv_pmos w=0.3u l=0.13u ; as xtbn_p
xcbn vbn_s ready vss vss sg13_lv_nmos w=0.3u l=0.13u ; turns the replicas' starving nmos off
xcbp vbp_s ready_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; turns the replicas' starving pmos off
* The latch clocks sit low, so both latches stay precharged and draw nothing.
xcsa sa_p ready vss vss sg13_lv_nmos w=0.3u l=0.13u ; the replica's pull-up is already off
xcsb sb_p ready vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xcsa

* sampler a, fb latched on ref delayed by one element
xea ref_p ref_n sa_p sa_n vbp_s vbn_s vdd vss puftick_element ; replica of a line element
xla fb_p fb_n sa_p qa vdd vss puftick_latch ; same latch as the rows

* decision a kept from one ref falling edge to the next, half a period clear of the latch
* A precharged latch gives q low, which would toggle a_b every period, so ready holds a_n low.
xa0p a0 ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; cuts the pull-up once stopped, wide to keep the stack as before
xa1p a1 qa a0 vdd sg13_lv_pmos w=0.3u l=0.13u ; small, half a period to settle
xa0n a_n ready vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds a_n low once stopped, so a_b and a_q hold
xa2p a_n ref_n a1 vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa1p
xa1n a_n qa vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1p
xa3p a_b ref_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa1p
xa2n a_b a_n a2 vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1p
xa3n a2 ref_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1p
xa4p a_q a_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa1p
xa4n a_q ref_n a3 vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1p
xa5n a3 a_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1p
* pd forces the output low, the register itself has no reset
xoa lock_a a_q pd vdd vss sg13g2_nor2_1 ; min, drives one logic input

* sampler b, ref latched on fb delayed by one element
xeb fb_p fb_n sb_p sb_n vbp_s vbn_s vdd vss puftick_element ; as xea
xlb ref_p ref_n sb_p qb vdd vss puftick_latch ; as xla

* decision b kept from one fb falling edge to the next
xb0p b0 ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as xa0p
xb1p b1 qb b0 vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa1p
xb0n b_n ready vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa0n
xb2p b_n fb_n b1 vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa2p
xb1n b_n qb vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa1n
xb3p b_b fb_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa3p
xb2n b_b b_n b2 vss sg13_lv_nmos w=0.3u l=0.13u ; as xa2n
xb3n b2 fb_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa3n
xb4p b_q b_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as xa4p
xb4n b_q fb_n b3 vss sg13_lv_nmos w=0.3u l=0.13u ; as xa4n
xb5n b3 b_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xa5n
xob lock_b b_q pd vdd vss sg13g2_nor2_1 ; as xoa
.ends
