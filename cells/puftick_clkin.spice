.subckt puftick_clkin clk_ref pd ref_p ref_n clk_logic vdd vss
xpower pd_b pd vdd vss sg13g2_inv_1

* enable, first stage, follows pd while clk_ref is high
xsn1 s_b clk_ref sn vss sg13_lv_nmos w=0.3u l=0.13u $ small, light load on clk_ref
xsn2 s_b s sn vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
xsn3 sn pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ source end, closed in power-down
xsp1 s_b pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset, not timed
xsp2 s_b clk_ref sp vdd sg13_lv_pmos w=0.3u l=0.13u $ small, light load on clk_ref
xsp3 sp s vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xsi s s_b vdd vss sg13g2_inv_1

* enable, second stage, passes the first while clk_ref is low
* The two stages open the gate just after a falling edge of clk_ref, so an
* asynchronous release has most of a low phase to settle before the first
* rising edge passes, and the first pulse into the line is whole.
xen1 en pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ closes the gate, not timed
xen2 en s_b en_n vss sg13_lv_nmos w=0.3u l=0.13u $ small
xen3 en clk_ref en_n vss sg13_lv_nmos w=0.3u l=0.13u $ small, light load on clk_ref
xen4 en_n en_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
xep1 en_p pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ source end, closed in power-down
xep2 en_s s_b en_p vdd sg13_lv_pmos w=0.5u l=0.13u $ as xep1
xep3 en clk_ref en_s vdd sg13_lv_pmos w=0.5u l=0.13u $ as xep1
xep4 en en_b en_p vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xei en_b en vdd vss sg13g2_inv_1

* clock gate
* en sits at the source end of the stack. While the gate is closed, clk_ref
* only moves charge between nodes already at vdd or already floating, so a
* running reference draws no supply charge in power-down.
xgn1 gate_b clk_ref gate_s vss sg13_lv_nmos w=1.2u l=0.13u $ two high, matches the pmos
xgn2 gate_s en vss vss sg13_lv_nmos w=1.2u l=0.13u $ as xgn1
xgp1 gate_b clk_ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the pass gate, comp and clk_logic
xgp2 gate_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds gate_b high when closed

* single to differential
* The pass gate matches the inverter on the other side, and the cross-coupled
* pair pulls the output crossings together.
xtn true vdd gate_b vss sg13_lv_nmos w=0.74u l=0.13u $ same sizes as the inv_1 on the other side
xtp true vss gate_b vdd sg13_lv_pmos w=1.12u l=0.13u $ as xtn
xcomp comp gate_b vdd vss sg13g2_inv_1
xdpn ref_p true vss vss sg13_lv_nmos w=1.4u l=0.13u $ 64 to 76 ps edges at tt into two elements and 20 ff
xdpp ref_p true vdd vdd sg13_lv_pmos w=2.3u l=0.13u $ 1.6x the nmos, output crossings at mid-rail
xdnn ref_n comp vss vss sg13_lv_nmos w=1.4u l=0.13u $ as xdpn
xdnp ref_n comp vdd vdd sg13_lv_pmos w=2.3u l=0.13u $ as xdpp
xxpn ref_p ref_n vss vss sg13_lv_nmos w=0.2u l=0.13u $ weak, aligns without slowing the edges
xxpp ref_p ref_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xxpn
xxnn ref_n ref_p vss vss sg13_lv_nmos w=0.2u l=0.13u $ as xxpn
xxnp ref_n ref_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xxpn

* logic clock
xlogic clk_logic gate_b vdd vss sg13g2_inv_2
.ends
