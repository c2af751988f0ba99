cp bench
.param vc={vdd-0.3} upd=0 dnd=0 upa=0 dna=0
vdd vdd 0 {vdd}

* control from a source, opened at 1 ns for the slope runs
vvc vcs 0 {vc}
sop vcs vctrl hold 0 hold_switch
vhold hold 0 pwl(0 1 0.99n 1 1n 0)
.model hold_switch sw(vt=0.5 vh=0.01 ron=1 roff=1e12)

* bias on its own supply
vddb vddb 0 {vdd}
vpd pd 0 0
xbias vctrl pd vbn vbp vddb 0 puftick_bias

* gate load of the other starving devices, 72 of each kind with the chain (68 in the array, 4 in the pfd)
xloadn 0 vbn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=64
xloadp vdd vbp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=64

* element chain for the lock control and the line slope
vip sip 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
vin sin 0 pulse({vdd} 0 0.2n 100p 100p 1.15n 2.5n)
rip sip e0p 50
rin sin e0n 50
xe1 e0p e0n e1p e1n vbp vbn vdd 0 puftick_element
xe2 e1p e1n e2p e2n vbp vbn vdd 0 puftick_element
xe3 e2p e2n e3p e3n vbp vbn vdd 0 puftick_element
xe4 e3p e3n e4p e4n vbp vbn vdd 0 puftick_element

* start and stop latches, precharged, and 3 fF of wire on the two taps around the measured element
vclock clock_source 0 0
rclock clock_source clock 50
xstart2 e2p e2n clock start2 vdd 0 puftick_latch
xstop2 e2p e2n clock stop2 vdd 0 puftick_latch
xstart3 e3p e3n clock start3 vdd 0 puftick_latch
xstop3 e3p e3n clock stop3 vdd 0 puftick_latch
cwire2p e2p 0 3f
cwire2n e2n 0 3f
cwire3p e3p 0 3f
cwire3n e3n 0 3f

* pump inputs, static levels for the operating points and one pulse for the slope runs
vup up 0 pulse({upd} {upa} 1.5n 30p 30p 1n 10n)
vupb upb 0 pulse({vdd-upd} {vdd-upa} 1.5n 30p 30p 1n 10n)
vdn dn 0 pulse({dnd} {dna} 1.5n 30p 30p 1n 10n)
vdnb dnb 0 pulse({vdd-dnd} {vdd-dna} 1.5n 30p 30p 1n 10n)
vddc vddc 0 {vdd}
xcp up upb dn dnb pd vbn vbp vctrl vddc 0 puftick_cp

* power-down copy with both legs steered to the control, which its own bias presets to vdd
vddq vddq 0 {vdd}
vddqb vddqb 0 {vdd}
xbq vq vddq vbnq vbpq vddqb 0 puftick_bias
vsense vq vqp 0
xcq vddq 0 vddq 0 vddq vbnq vbpq vqp vddq 0 puftick_cp

.control
set num_threads=1
save v(e2p) v(e3p) v(vctrl) v(vcs) v(xcp.dump) v(vq)
let n = 0
let va = 0
let vb = 0
let ga = 0
let gb = 0
let db = 0
let vnext = 0
let vtop = 1.2
let vlock = 0
let dlock = 0
let dlo = 0
let dhi = 0
let half = 0.6
let kline = 0
let sup = 0
let sdn = 0
let gain_up = 0
let gain_dn = 0
let iu = 0
let id = 0
let vx = 0
let k = 0
let pts = vector(6)
let mis = vector(6)
let off = vector(6)
let iav = vector(6)
let isup = vector(6)
let ibias = 0
let cloop = 0

* control for a 78.125 ps element, secant steps on the inverse delay
* Both starting points keep the chain switching at every corner. A search started at 0.5 V stalled
* the chain at ss_cold. At fast, hot and 1.08 V the delay is nearly flat between them, so an
* unlimited step left the range where the chain switches; steps are held to 60 mV.
let n = 0
while n lt 10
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
  tran 5p 3.2n
  let vtop = v(vdd)[0]
  let half = vtop/2
  meas tran tr trig v(e2p) val=$&half rise=1 targ v(e3p) val=$&half rise=1
  meas tran tf trig v(e2p) val=$&half fall=1 targ v(e3p) val=$&half fall=1
  let dnew = (tr+tf)/2
  let gnew = 1/dnew - 1/78.125e-12
  let va = vb
  let ga = gb
  let vb = vnext
  let gb = gnew
  let db = dnew
  let n = n + 1
end
let vlock = vb
let dlock = db

* line slope, 32 elements, from 20 mV either side
let vx = vlock - 0.02
set vcs = "$&vx"
alterparam vc = $vcs
reset
tran 5p 3.2n
let half = vtop/2
meas tran tr trig v(e2p) val=$&half rise=1 targ v(e3p) val=$&half rise=1
meas tran tf trig v(e2p) val=$&half fall=1 targ v(e3p) val=$&half fall=1
let dlo = (tr+tf)/2
let vx = vlock + 0.02
set vcs = "$&vx"
alterparam vc = $vcs
reset
tran 5p 3.2n
let half = vtop/2
meas tran tr trig v(e2p) val=$&half rise=1 targ v(e3p) val=$&half rise=1
meas tran tf trig v(e2p) val=$&half fall=1 targ v(e3p) val=$&half fall=1
let dhi = (tr+tf)/2
let kline = 32*(dlo - dhi)/0.04

* pump slope on the loop filter and the gate load, up then dn, 1 ns each
set vcs = "$&vlock"
alterparam vc = $vcs
alterparam upa = $&vtop
alterparam dna = 0
reset
tran 5p 2.6n
meas tran va1 find v(vctrl) at=1.45n
meas tran va2 find v(vctrl) at=2.55n
let sup = (va2 - va1)/1.03e-9
alterparam upa = 0
alterparam dna = $&vtop
reset
tran 5p 2.6n
meas tran vb1 find v(vctrl) at=1.45n
meas tran vb2 find v(vctrl) at=2.55n
let sdn = (vb1 - vb2)/1.03e-9
alterparam dna = 0
let gain_up = kline*sup
let gain_dn = kline*sdn

* pump currents and dump offset at static levels
let pts[0] = 0.3
let pts[1] = 0.45
let pts[2] = 0.6
let pts[3] = 0.75
let pts[4] = vtop - 0.25
let pts[5] = vlock
let k = 0
while k lt 6
  let vx = pts[k]
  set vcs = "$&vx"
  alterparam vc = $vcs
  alterparam upd = 0
  alterparam dnd = 0
  reset
  op
  let off[k] = 1000*(v(xcp.dump) - v(vcs))
  let isup[k] = -1e6*i(vddc)
  if k = 5
    let ibias = -1e6*i(vddb)
  end
  alterparam upd = $&vtop
  reset
  op
  let iu = i(vvc)
  alterparam upd = 0
  alterparam dnd = $&vtop
  reset
  op
  let id = -i(vvc)
  let mis[k] = 200*(iu - id)/(iu + id)
  let iav[k] = 1e6*(iu + id)/2
  let k = k + 1
end
alterparam dnd = 0

* power-down: supply current and current into the preset control
reset
op
let ipd = -i(vddq)*1e9
let ipre = i(vsense)*1e9
let vpre = v(vq)

let worst_mis = 0
let worst_off = 0
let k = 0
while k lt 5
  if abs(mis[k]) gt worst_mis
    let worst_mis = abs(mis[k])
  end
  if abs(off[k]) gt worst_off
    let worst_off = abs(off[k])
  end
  let k = k + 1
end
let dl = dlock*1e12
let kl = kline*1e9
let mis30 = mis[0]
let mis45 = mis[1]
let mis60 = mis[2]
let mis75 = mis[3]
let mistop = mis[4]
let mislock = mis[5]
let off30 = off[0]
let off45 = off[1]
let off60 = off[2]
let off75 = off[3]
let offtop = off[4]
let offlock = off[5]
let ilock = iav[5]
let itop = iav[4]
let isuplock = isup[5]
let itotal = isuplock + ibias
let cloop = 1e12*(ilock*1e-6)/((sup + sdn)/2)
echo "cp_vctrl_lock_v = $&vlock"
echo "cp_element_ps = $&dl"
echo "cp_kline_ns_per_v = $&kl"
echo "cp_icp_lock_ua = $&ilock"
echo "cp_icp_top_ua = $&itop"
echo "cp_supply_lock_ua = $&isuplock"
echo "cp_bias_supply_lock_ua = $&ibias"
echo "cp_total_supply_lock_ua = $&itotal"
echo "cp_loop_cap_pf = $&cloop"
echo "cp_loop_gain_up = $&gain_up"
echo "cp_loop_gain_dn = $&gain_dn"
echo "cp_mismatch_pct_030 = $&mis30"
echo "cp_mismatch_pct_045 = $&mis45"
echo "cp_mismatch_pct_060 = $&mis60"
echo "cp_mismatch_pct_075 = $&mis75"
echo "cp_mismatch_pct_top = $&mistop"
echo "cp_mismatch_pct_lock = $&mislock"
echo "cp_mismatch_pct = $&worst_mis"
echo "dump_offset_mv_030 = $&off30"
echo "dump_offset_mv_045 = $&off45"
echo "dump_offset_mv_060 = $&off60"
echo "dump_offset_mv_075 = $&off75"
echo "dump_offset_mv_top = $&offtop"
echo "dump_offset_mv_lock = $&offlock"
echo "dump_offset_mv = $&worst_off"
echo "cp_pd_supply_na = $&ipd"
echo "cp_pd_vctrl_na = $&ipre"
echo "cp_pd_vctrl_v = $&vpre"
.endc
.end
