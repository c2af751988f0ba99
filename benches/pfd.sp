pfd bench
.param vc=0.7 vf={vdd} vw=0 sk=0 rt=1u
vdd vdd 0 {vdd}

* control held by a source
vvc vcs 0 {vc}
rvc vcs vctrl 1

* bias kept on from the start so that the elements run at the lock delay from the first edge
vpdb pdb 0 0
xbias vctrl pdb vbn vbp vdd 0 puftick_bias

* reference through 50 ohm and three elements
* The third element sees settled edges and a load close to a line tap's, so it runs near the line's delay.
* 4 fF on each node before the detector stands for a tap's two latch inputs and its wire, 3 fF on the detector's inputs for the wire from the line's end.
vrp srp 0 pulse(0 {vdd} 0.95n 100p 100p 1.15n 2.5n)
vrn srn 0 pulse({vdd} 0 0.95n 100p 100p 1.15n 2.5n)
rrp srp drp 50
rrn srn drn 50
xdr1 drp drn r1p r1n vbp vbn vdd 0 puftick_element
xdr2 r1p r1n r2p r2n vbp vbn vdd 0 puftick_element
xdr r2p r2n ref_p ref_n vbp vbn vdd 0 puftick_element
cr1p r1p 0 4f
cr1n r1n 0 4f
cr2p r2p 0 4f
cr2n r2n 0 4f
crp ref_p 0 3f
crn ref_n 0 3f

* feedback through 50 ohm and three elements, from two sources in series
* The pattern (amplitude vf) has two cycles 0.8 ns after the reference for the start-up hold, one cycle left out,
* four at zero skew, then +5, -5, +15 and -15 ps. The pulse (amplitude vw) repeats at a fixed skew sk for the window.
vfp sfp fpw pwl(
+ 0.0000n 0 1.7500n 0 1.8500n {vf} 3.0000n {vf} 3.1000n 0 4.2500n 0 4.3500n {vf}
+ 5.5000n {vf} 5.6000n 0 8.4500n 0 8.5500n {vf} 9.7000n {vf} 9.8000n 0 10.9500n 0
+ 11.0500n {vf} 12.2000n {vf} 12.3000n 0 13.4500n 0 13.5500n {vf} 14.7000n {vf} 14.8000n 0
+ 15.9500n 0 16.0500n {vf} 17.2000n {vf} 17.3000n 0 18.4550n 0 18.5550n {vf} 19.7050n {vf}
+ 19.8050n 0 20.9450n 0 21.0450n {vf} 22.1950n {vf} 22.2950n 0 23.4650n 0 23.5650n {vf}
+ 24.7150n {vf} 24.8150n 0 25.9350n 0 26.0350n {vf} 27.1850n {vf} 27.2850n 0)
vfq fpw 0 pulse(0 {vw} {0.95n+sk} 100p 100p 1.15n 2.5n)
vfn sfn fnw pwl(
+ 0.0000n {vf} 1.7500n {vf} 1.8500n 0 3.0000n 0 3.1000n {vf} 4.2500n {vf} 4.3500n 0
+ 5.5000n 0 5.6000n {vf} 8.4500n {vf} 8.5500n 0 9.7000n 0 9.8000n {vf} 10.9500n {vf}
+ 11.0500n 0 12.2000n 0 12.3000n {vf} 13.4500n {vf} 13.5500n 0 14.7000n 0 14.8000n {vf}
+ 15.9500n {vf} 16.0500n 0 17.2000n 0 17.3000n {vf} 18.4550n {vf} 18.5550n 0 19.7050n 0
+ 19.8050n {vf} 20.9450n {vf} 21.0450n 0 22.1950n 0 22.2950n {vf} 23.4650n {vf} 23.5650n 0
+ 24.7150n 0 24.8150n {vf} 25.9350n {vf} 26.0350n 0 27.1850n 0 27.2850n {vf})
vfm fnw 0 pulse({vw} 0 {0.95n+sk} 100p 100p 1.15n 2.5n)
rfp sfp dfp 50
rfn sfn dfn 50
xdf1 dfp dfn f1p f1n vbp vbn vdd 0 puftick_element
xdf2 f1p f1n f2p f2n vbp vbn vdd 0 puftick_element
xdf f2p f2n fb_p fb_n vbp vbn vdd 0 puftick_element
cf1p f1p 0 4f
cf1n f1n 0 4f
cf2p f2p 0 4f
cf2n f2n 0 4f
cfp fb_p 0 3f
cfn fb_n 0 3f

* power-down released at 0.5 ns
vpd spd 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0)
rpd spd pd 50

* ready, low until the last run
vready ready 0 pwl(0 0 {rt} 0 {rt+100p} {vdd})

* detector on its own supply for the power-down current
vddp vddp 0 {vdd}
xpfd ref_p ref_n fb_p fb_n pd ready up upb dn dnb lock_a lock_b vbp vbn vddp 0 puftick_pfd
xcp up upb dn dnb pd vbn vbp vctrl vdd 0 puftick_cp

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
save v(r2p) v(ref_p) v(fb_p) v(xpfd.sa_p) v(up) v(upb) v(dn) v(dnb) v(lock_a) v(lock_b) i(vddp)

let n = 0
let va = 0
let vb = 0
let ga = 0
let gb = 0
let db = 0
let sampler = 0
let vnext = 0
let vtop = 1.2
let half = 0.6
let vlock = 0
let elem = 0
let lo = 0
let hi = 0
let mid = 0
let side = 0
let inside = 0
let zero_in = 1
let late = 0
let early = 0
let sampler_ps = 0
let edge = vector(2)

* control for a 78.125 ps element, secant steps on the inverse delay of the third reference element
* Both starting points keep the elements switching at every corner, as in the cp bench. The inverse delay
* flattens at high control, so a step is held within 60 mV to keep the elements from stalling.
alterparam vf = 0
alterparam vw = 0
while n lt 7
  if n = 0
    let vnext = 0.76
  end
  if n = 1
    let vnext = 0.66
  end
  if n gt 1
    let vnext = vb
    if abs(gb - ga) gt 1e6
      let vnext = vb - gb*(vb - va)/(gb - ga)
    end
    if vnext lt vb - 0.06
      let vnext = vb - 0.06
    end
    if vnext gt vb + 0.06
      let vnext = vb + 0.06
    end
  end
  set vcs = "$&vnext"
  alterparam vc = $vcs
  reset
  tran 20p 2.8n
  let vtop = v(vdd)[0]
  let half = vtop/2
  meas tran tr trig v(r2p) val=$&half rise=1 targ v(ref_p) val=$&half rise=1
  meas tran tf trig v(r2p) val=$&half fall=1 targ v(ref_p) val=$&half fall=1
  meas tran sr trig v(ref_p) val=$&half rise=1 targ v(xpfd.sa_p) val=$&half rise=1
  meas tran sf trig v(ref_p) val=$&half fall=1 targ v(xpfd.sa_p) val=$&half fall=1
  let dnew = (tr+tf)/2
  let sampler = (sr+sf)/2
  let gnew = 1/dnew - 1/78.125e-12
  let va = vb
  let ga = gb
  let vb = vnext
  let gb = gnew
  let db = dnew
  let n = n + 1
end
let vlock = vb
let elem = db*1e12
let sampler_ps = sampler*1e12
set vcs = "$&vlock"
alterparam vc = $vcs

* lock window, bisection on each side between zero and 400 ps
* A skew is in window when both lock outputs are high after the first period.
alterparam vf = 0
alterparam vw = $&vtop
let side = 0
while side lt 2
  let lo = 0
  let hi = 400
  let n = 0
  if side = 1
    let n = 1
    if zero_in = 0
      let n = 100
    end
  end
  while n lt 8
    if n = 0
      let mid = 0
    end
    if n = 1
      let mid = 400
    end
    if n gt 1
      let mid = (lo + hi)/2
    end
    let sk = mid*1e-12
    if side = 1
      let sk = -mid*1e-12
    end
    set skv = "$&sk"
    alterparam sk = $skv
    reset
    tran 20p 3.65n
    meas tran wa find v(lock_a) at=3.6n
    meas tran wb find v(lock_b) at=3.6n
    let inside = (wa gt half) & (wb gt half)
    if n = 0
      if inside = 0
        let zero_in = 0
        let n = 100
      end
    end
    if n = 1
      if inside = 1
        let lo = 400
        let n = 100
      end
    end
    if n gt 1
      if n lt 100
        if inside = 1
          let lo = mid
        else
          let hi = mid
        end
      end
    end
    let n = n + 1
  end
  let edge[side] = lo
  let side = side + 1
end
let late = edge[0]
let early = edge[1]

* start-up hold and pulse widths on the pattern
alterparam vf = $&vtop
alterparam vw = 0
alterparam sk = 0
reset
tran 20p 28n
let vdv = v(vdd)[0]
let half = vdv/2

* power-down current of the detector before release
meas tran ipd avg i(vddp) from=0.1n to=0.4n
let ipdn = -ipd*1e9

* start-up hold: the first pulse after release must be dn
meas tran tdn1 when v(dn)=$&half rise=1
meas tran tdn1f when v(dn)=$&half fall=1
meas tran tup1 when v(up)=$&half rise=1
let dnw = tdn1f - tdn1
let hold_ok = (tdn1 lt tup1) & (dnw gt 1e-9)
let tdn1ns = tdn1*1e9

* pulse widths and edges at zero skew
meas tran wupb trig v(upb) val=$&half fall=1 td=15.5n targ v(upb) val=$&half rise=1 td=15.5n
meas tran wup trig v(up) val=$&half rise=1 td=15.5n targ v(up) val=$&half fall=1 td=15.5n
meas tran wdn trig v(dn) val=$&half rise=1 td=15.5n targ v(dn) val=$&half fall=1 td=15.5n
meas tran wdnb trig v(dnb) val=$&half fall=1 td=15.5n targ v(dnb) val=$&half rise=1 td=15.5n
meas tran sup trig v(ref_p) val=$&half rise=1 td=15.5n targ v(up) val=$&half rise=1 td=15.5n
meas tran sdn trig v(fb_p) val=$&half rise=1 td=15.5n targ v(dn) val=$&half rise=1 td=15.5n
meas tran upmax max v(up) from=15.5n to=17.5n
meas tran dnmax max v(dn) from=15.5n to=17.5n
meas tran upbmin min v(upb) from=15.5n to=17.5n
meas tran dnbmin min v(dnb) from=15.5n to=17.5n

* lock levels over the zero and small skew cycles
meas tran amin min v(lock_a) from=10.5n to=28n
meas tran bmin min v(lock_b) from=10.5n to=28n
let hold_pct = 100*((amin gt 0.8*vdv) & (bmin gt 0.8*vdv))

let up_w = wup*1e12
let upb_w = wupb*1e12
let dn_w = wdn*1e12
let dnb_w = wdnb*1e12
let width_mismatch = 0.5*(up_w + upb_w - dn_w - dnb_w)
let up_delay = sup*1e12
let dn_delay = sdn*1e12
echo "pfd_vctrl_v = $&vlock"
echo "pfd_element_ps = $&elem"
echo "pfd_sampler_element_ps = $&sampler_ps"
echo "pfd_hold_ok = $&hold_ok"
echo "pfd_first_dn_ns = $&tdn1ns"
echo "pfd_up_width_ps = $&up_w"
echo "pfd_upb_width_ps = $&upb_w"
echo "pfd_dn_width_ps = $&dn_w"
echo "pfd_dnb_width_ps = $&dnb_w"
echo "pfd_width_mismatch_ps = $&width_mismatch"
echo "pfd_up_delay_ps = $&up_delay"
echo "pfd_dn_delay_ps = $&dn_delay"
echo "pfd_up_peak_v = $&upmax"
echo "pfd_dn_peak_v = $&dnmax"
echo "pfd_upb_dip_v = $&upbmin"
echo "pfd_dnb_dip_v = $&dnbmin"
echo "lock_window_early_ps = $&early"
echo "lock_window_late_ps = $&late"
echo "lock_hold_pct = $&hold_pct"
echo "pfd_pd_current_na = $&ipdn"

* samplers stopped by ready at 6 ns, the pair at zero skew
alterparam vf = 0
alterparam vw = $&vdv
alterparam rt = 6n
reset
tran 20p 16n
meas tran irun avg i(vddp) from=3.5n to=6n
meas tran istop avg i(vddp) from=13.5n to=16n
let running_ua = -irun*1e6
let stopped_ua = -istop*1e6
echo "pfd_running_ua = $&running_ua"
echo "pfd_stopped_ua = $&stopped_ua"
.endc
.end
