pfd bench
.param vc={vdd-0.2}
vdd vdd 0 {vdd}

* control held by a source, replica for vbp
vvc vcs 0 {vc}
rvc vcs vctrl 1
xrn vbp vctrl 0 0 sg13_lv_nmos w=1u l=0.13u
xrp vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference and feedback through 50 ohm and one element each
vrp srp 0 pulse(0 {vdd} 2.95n 100p 100p 1.15n 2.5n)
vrn srn 0 pulse({vdd} 0 2.95n 100p 100p 1.15n 2.5n)
rrp srp drp 50
rrn srn drn 50
xdr drp drn ref_p ref_n vbp vctrl vdd 0 puftick_element

* feedback edges: two cycles 0.8 ns after the reference (start-up hold), then each compared
* with the next reference edge at 50 to 225 ps late, 50 to 225 ps early, four at zero, +-5 and +-15 ps
vfp sfp 0 pwl(
+ 0.0000n 0 3.7500n 0 3.8500n {vdd} 5.0000n {vdd} 5.1000n 0 6.2500n 0 6.3500n {vdd}
+ 7.5000n {vdd} 7.6000n 0 10.5000n 0 10.6000n {vdd} 11.7500n {vdd} 11.8500n 0 13.0250n 0
+ 13.1250n {vdd} 14.2750n {vdd} 14.3750n 0 15.5500n 0 15.6500n {vdd} 16.8000n {vdd} 16.9000n 0
+ 18.0750n 0 18.1750n {vdd} 19.3250n {vdd} 19.4250n 0 20.6000n 0 20.7000n {vdd} 21.8500n {vdd}
+ 21.9500n 0 23.1250n 0 23.2250n {vdd} 24.3750n {vdd} 24.4750n 0 25.6500n 0 25.7500n {vdd}
+ 26.9000n {vdd} 27.0000n 0 28.1750n 0 28.2750n {vdd} 29.4250n {vdd} 29.5250n 0 30.4000n 0
+ 30.5000n {vdd} 31.6500n {vdd} 31.7500n 0 32.8750n 0 32.9750n {vdd} 34.1250n {vdd} 34.2250n 0
+ 35.3500n 0 35.4500n {vdd} 36.6000n {vdd} 36.7000n 0 37.8250n 0 37.9250n {vdd} 39.0750n {vdd}
+ 39.1750n 0 40.3000n 0 40.4000n {vdd} 41.5500n {vdd} 41.6500n 0 42.7750n 0 42.8750n {vdd}
+ 44.0250n {vdd} 44.1250n 0 45.2500n 0 45.3500n {vdd} 46.5000n {vdd} 46.6000n 0 47.7250n 0
+ 47.8250n {vdd} 48.9750n {vdd} 49.0750n 0 50.4500n 0 50.5500n {vdd} 51.7000n {vdd} 51.8000n 0
+ 52.9500n 0 53.0500n {vdd} 54.2000n {vdd} 54.3000n 0 55.4500n 0 55.5500n {vdd} 56.7000n {vdd}
+ 56.8000n 0 57.9500n 0 58.0500n {vdd} 59.2000n {vdd} 59.3000n 0 60.4550n 0 60.5550n {vdd}
+ 61.7050n {vdd} 61.8050n 0 62.9450n 0 63.0450n {vdd} 64.1950n {vdd} 64.2950n 0 65.4650n 0
+ 65.5650n {vdd} 66.7150n {vdd} 66.8150n 0 67.9350n 0 68.0350n {vdd} 69.1850n {vdd} 69.2850n 0)
vfn sfn 0 pwl(
+ 0.0000n {vdd} 3.7500n {vdd} 3.8500n 0 5.0000n 0 5.1000n {vdd} 6.2500n {vdd} 6.3500n 0
+ 7.5000n 0 7.6000n {vdd} 10.5000n {vdd} 10.6000n 0 11.7500n 0 11.8500n {vdd} 13.0250n {vdd}
+ 13.1250n 0 14.2750n 0 14.3750n {vdd} 15.5500n {vdd} 15.6500n 0 16.8000n 0 16.9000n {vdd}
+ 18.0750n {vdd} 18.1750n 0 19.3250n 0 19.4250n {vdd} 20.6000n {vdd} 20.7000n 0 21.8500n 0
+ 21.9500n {vdd} 23.1250n {vdd} 23.2250n 0 24.3750n 0 24.4750n {vdd} 25.6500n {vdd} 25.7500n 0
+ 26.9000n 0 27.0000n {vdd} 28.1750n {vdd} 28.2750n 0 29.4250n 0 29.5250n {vdd} 30.4000n {vdd}
+ 30.5000n 0 31.6500n 0 31.7500n {vdd} 32.8750n {vdd} 32.9750n 0 34.1250n 0 34.2250n {vdd}
+ 35.3500n {vdd} 35.4500n 0 36.6000n 0 36.7000n {vdd} 37.8250n {vdd} 37.9250n 0 39.0750n 0
+ 39.1750n {vdd} 40.3000n {vdd} 40.4000n 0 41.5500n 0 41.6500n {vdd} 42.7750n {vdd} 42.8750n 0
+ 44.0250n 0 44.1250n {vdd} 45.2500n {vdd} 45.3500n 0 46.5000n 0 46.6000n {vdd} 47.7250n {vdd}
+ 47.8250n 0 48.9750n 0 49.0750n {vdd} 50.4500n {vdd} 50.5500n 0 51.7000n 0 51.8000n {vdd}
+ 52.9500n {vdd} 53.0500n 0 54.2000n 0 54.3000n {vdd} 55.4500n {vdd} 55.5500n 0 56.7000n 0
+ 56.8000n {vdd} 57.9500n {vdd} 58.0500n 0 59.2000n 0 59.3000n {vdd} 60.4550n {vdd} 60.5550n 0
+ 61.7050n 0 61.8050n {vdd} 62.9450n {vdd} 63.0450n 0 64.1950n 0 64.2950n {vdd} 65.4650n {vdd}
+ 65.5650n 0 66.7150n 0 66.8150n {vdd} 67.9350n {vdd} 68.0350n 0 69.1850n 0 69.2850n {vdd})
rfp sfp dfp 50
rfn sfn dfn 50
xdf dfp dfn fb_p fb_n vbp vctrl vdd 0 puftick_element

* power-down released at 2 ns
vpd spd 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
rpd spd pd 50

* detector on its own supply for the power-down current
vddp vddp 0 {vdd}
xpfd ref_p ref_n fb_p fb_n pd up upb dn dnb lock_a lock_b vbp vctrl vddp 0 puftick_pfd
xcp up upb dn dnb pd vctrl vbp vctrl vdd 0 puftick_cp

* pump inputs, 1 fF wire each between adjacent blocks
cup up 0 1f
cupb upb 0 1f
cdn dn 0 1f
cdnb dnb 0 1f

* lock outputs into logic inputs, 2 fF wire each
xla lta lock_a vdd 0 sg13g2_inv_1
xlb ltb lock_b vdd 0 sg13g2_inv_1
cla lock_a 0 2f
clb lock_b 0 2f

.control
set num_threads=1
save v(ref_p) v(xpfd.sa_p) v(up) v(upb) v(dn) v(lock_a) v(lock_b) i(vvc)

let n = 0
let va = 0
let vb = 0
let ga = 0
let gb = 0
let db = 0
let vnext = 0
let vtop = 1.2
let vlock = 0
let elem = 0
* control for a 78.125 ps element, false position on the inverse delay
let n = 0
while n lt 8
  if n = 0
    let vnext = 0.7
  end
  if n = 1
    let vnext = vtop - 0.25
  end
  if n gt 1
    let vnext = vb - gb*(vb - va)/(gb - ga)
  end
  set vcs = "$&vnext"
  alterparam vc = $vcs
  reset
  tran 20p 5.5n
  let vtop = v(vdd)[0]
  let half = vtop/2
  meas tran tr trig v(ref_p) val=$&half rise=1 targ v(xpfd.sa_p) val=$&half rise=1
  meas tran tf trig v(ref_p) val=$&half fall=1 targ v(xpfd.sa_p) val=$&half fall=1
  let dnew = (tr+tf)/2
  let gnew = 1/dnew - 1/78.125e-12
  if n = 0
    let va = vnext
    let ga = gnew
  end
  if n = 1
    let vb = vnext
    let gb = gnew
    let db = dnew
    if gb lt 0
      let n = 100
    end
  end
  if n gt 1
    if n lt 100
      if gnew*gb lt 0
        let va = vb
        let ga = gb
      else
        let ga = ga/2
      end
      let vb = vnext
      let gb = gnew
      let db = dnew
    end
  end
  let n = n + 1
end
let vlock = vb
let elem = db*1e12
set vcs = "$&vlock"
alterparam vc = $vcs
reset
tran 20p 70.80n
let vdv = v(vdd)[0]
let half = vdv/2

* power-down current of the detector before release
meas tran ipd avg i(vddp) from=1.0n to=1.9n
let ipdn = -ipd*1e9

* start-up hold: the first pulse after release must be dn
meas tran tdn1 when v(dn)=$&half rise=1
meas tran tdn1f when v(dn)=$&half fall=1
meas tran tup1 when v(up)=$&half rise=1
let dnw = tdn1f - tdn1
let hold_ok = (tdn1 lt tup1) & (dnw gt 1e-9)
let tdn1ns = tdn1*1e9

* net pump charge per cycle around zero skew
meas tran q0 integ i(vvc) from=57.400n to=59.900n
meas tran qp5 integ i(vvc) from=59.900n to=62.400n
meas tran qm5 integ i(vvc) from=62.400n to=64.900n
meas tran qp15 integ i(vvc) from=64.900n to=67.400n
meas tran qm15 integ i(vvc) from=67.400n to=69.900n
let gain = (qp15 - qm15)/30e-12
let small = (qp5 - qm5)/10e-12
let ratio = small/gain
let dz = 10*(1 - ratio)
if dz lt 0
  let dz = 0
end
let offset = -q0/gain*1e12

* overlap of up and dn at zero skew
meas tran ow trig v(upb) val=$&half fall=22 targ v(upb) val=$&half rise=22
meas tran dw trig v(dn) val=$&half rise=22 targ v(dn) val=$&half fall=22

* lock window edges, both samplers in window after each skewed cycle
meas tran la0 find v(lock_a) at=12.500n
meas tran ma0 find v(lock_b) at=12.500n
meas tran la1 find v(lock_a) at=15.000n
meas tran ma1 find v(lock_b) at=15.000n
meas tran la2 find v(lock_a) at=17.500n
meas tran ma2 find v(lock_b) at=17.500n
meas tran la3 find v(lock_a) at=20.000n
meas tran ma3 find v(lock_b) at=20.000n
meas tran la4 find v(lock_a) at=22.500n
meas tran ma4 find v(lock_b) at=22.500n
meas tran la5 find v(lock_a) at=25.000n
meas tran ma5 find v(lock_b) at=25.000n
meas tran la6 find v(lock_a) at=27.500n
meas tran ma6 find v(lock_b) at=27.500n
meas tran la7 find v(lock_a) at=30.000n
meas tran ma7 find v(lock_b) at=30.000n
meas tran lb0 find v(lock_b) at=32.500n
meas tran mb0 find v(lock_a) at=32.500n
meas tran lb1 find v(lock_b) at=35.000n
meas tran mb1 find v(lock_a) at=35.000n
meas tran lb2 find v(lock_b) at=37.500n
meas tran mb2 find v(lock_a) at=37.500n
meas tran lb3 find v(lock_b) at=40.000n
meas tran mb3 find v(lock_a) at=40.000n
meas tran lb4 find v(lock_b) at=42.500n
meas tran mb4 find v(lock_a) at=42.500n
meas tran lb5 find v(lock_b) at=45.000n
meas tran mb5 find v(lock_a) at=45.000n
meas tran lb6 find v(lock_b) at=47.500n
meas tran mb6 find v(lock_a) at=47.500n
meas tran lb7 find v(lock_b) at=50.000n
meas tran mb7 find v(lock_a) at=50.000n
let vth = vdv/2
let late = 0
let early = 0
if la0 gt vth & ma0 gt vth
  let late = 62.5
end
if la1 gt vth & ma1 gt vth
  let late = 87.5
end
if la2 gt vth & ma2 gt vth
  let late = 112.5
end
if la3 gt vth & ma3 gt vth
  let late = 137.5
end
if la4 gt vth & ma4 gt vth
  let late = 162.5
end
if la5 gt vth & ma5 gt vth
  let late = 187.5
end
if la6 gt vth & ma6 gt vth
  let late = 212.5
end
if la7 gt vth & ma7 gt vth
  let late = 237.5
end
if lb0 gt vth & mb0 gt vth
  let early = 62.5
end
if lb1 gt vth & mb1 gt vth
  let early = 87.5
end
if lb2 gt vth & mb2 gt vth
  let early = 112.5
end
if lb3 gt vth & mb3 gt vth
  let early = 137.5
end
if lb4 gt vth & mb4 gt vth
  let early = 162.5
end
if lb5 gt vth & mb5 gt vth
  let early = 187.5
end
if lb6 gt vth & mb6 gt vth
  let early = 212.5
end
if lb7 gt vth & mb7 gt vth
  let early = 237.5
end

* lock levels over the in-window cycles
meas tran amin min v(lock_a) from=60.00n to=70.00n
meas tran bmin min v(lock_b) from=60.00n to=70.00n
let hold_pct = 100*((amin gt 0.8*vdv) & (bmin gt 0.8*vdv))

let icp = gain*1e6
let ovl = ow*1e12
let dnl = dw*1e12
echo "pfd_vctrl_v = $&vlock"
echo "pfd_element_ps = $&elem"
echo "pfd_hold_ok = $&hold_ok"
echo "pfd_first_dn_ns = $&tdn1ns"
echo "pfd_icp_ua = $&icp"
echo "pfd_dead_zone_ps = $&dz"
echo "pfd_small_gain_ratio = $&ratio"
echo "pfd_cp_offset_ps = $&offset"
echo "pfd_up_width_ps = $&ovl"
echo "pfd_dn_width_ps = $&dnl"
echo "lock_window_early_ps = $&early"
echo "lock_window_late_ps = $&late"
echo "lock_hold_pct = $&hold_pct"
echo "pfd_pd_current_na = $&ipdn"
.endc
.end
