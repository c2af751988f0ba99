"""pump bench: the static phase error that the pfd and charge pump leave at lock, and the model's INL on an
ideal line that carries it."""

import sys

import model
from puftick_sim import PERIOD, Run, SimError, figure, main_guard, run_ngspice

# feedback skews either side of zero for the charge's slope, in ps
SKEW = 20.0

# The circuit starts awake from its operating point, so the dump node starts settled. Released
# from power-down instead, it had not settled in three cycles. From the sixth cycle on the charge
# per cycle stays within 0.2% of its later value (tt).
SETTLE_CYCLES = 6
AVERAGED_CYCLES = 3

# the INL's code density, a fifth of the dll bench's hits at each of its four phases
DENSITY_HITS = 20


def deck(run):
    vdd = run.vdd
    period_ns = PERIOD * 1e9
    settle_ns = 0.95 + SETTLE_CYCLES * period_ns
    end_ns = settle_ns + AVERAGED_CYCLES * period_ns
    return "\n".join([
        "* puftick pump bench",
        run.includes(),
        ".param vc=0.7 sk=0",
        f"vdd vdd 0 {vdd}",
        "",
        "* control held by a source, whose current is the pump's net current",
        "vvc vcs 0 {vc}",
        "rvc vcs vctrl 1",
        "vpd pd 0 0",
        "xbias vctrl pd vbn vbp vdd 0 puftick_bias",
        "",
        "* reference and feedback through three elements each, as the pfd bench shapes them",
        f"vrp srp 0 pulse(0 {vdd} 0.95n 100p 100p 1.15n {period_ns}n)",
        f"vrn srn 0 pulse({vdd} 0 0.95n 100p 100p 1.15n {period_ns}n)",
        f"vfp sfp 0 pulse(0 {vdd} {{0.95n+sk}} 100p 100p 1.15n {period_ns}n)",
        f"vfn sfn 0 pulse({vdd} 0 {{0.95n+sk}} 100p 100p 1.15n {period_ns}n)",
        *[line for side in ("r", "f") for line in shaping(side)],
        "crp ref_p 0 3f",
        "crn ref_n 0 3f",
        "cfp fb_p 0 3f",
        "cfn fb_n 0 3f",
        "",
        "* locked and converting, so the lock samplers are stopped",
        f"vready ready 0 {vdd}",
        "xpfd ref_p ref_n fb_p fb_n pd ready up upb dn dnb lock_a lock_b vbp vbn vdd 0 puftick_pfd",
        "xcp up upb dn dnb pd vbn vbp vctrl vdd 0 puftick_cp",
        "cup up 0 1f",
        "cupb upb 0 1f",
        "cdn dn 0 1f",
        "cdnb dnb 0 1f",
        "* lock outputs into logic inputs",
        "xla lta lock_a vdd 0 sg13g2_inv_1",
        "xlb ltb lock_b vdd 0 sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        "save v(r2p) v(ref_p) i(vvc)",
        "* every vector the loops use is made here, ahead of the first run's plot",
        *[f"let {name} = 0" for name in ("n", "va", "vb", "ga", "gb", "vnext", "vlock", "half", "dnew", "gnew", "k",
                                         "skv", "perc")],
        "let skews = vector(3)",
        *lock_search(),
        "",
        "* net pump charge per cycle at three feedback skews",
        f"let skews[0] = -{SKEW}e-12",
        "let skews[1] = 0",
        f"let skews[2] = {SKEW}e-12",
        "while k lt 3",
        "  let skv = skews[k]",
        "  alterparam sk = $&skv",
        "  reset",
        f"  tran 10p {end_ns:.3f}n",
        f"  meas tran charge integ i(vvc) from={settle_ns:.3f}n to={end_ns:.3f}n",
        f"  let perc = charge/{AVERAGED_CYCLES}*1e15",
        "  echo \"charge_fc $&k $&perc\"",
        "  let k = k + 1",
        "end",
        "echo \"pump_vctrl_v = $&vlock\"",
        ".endc",
        ".end",
        "",
    ])


def shaping(side):
    name = "ref" if side == "r" else "fb"
    return [
        f"r{side}p s{side}p d{side}p 50",
        f"r{side}n s{side}n d{side}n 50",
        f"x{side}1 d{side}p d{side}n {side}1p {side}1n vbp vbn vdd 0 puftick_element",
        f"x{side}2 {side}1p {side}1n {side}2p {side}2n vbp vbn vdd 0 puftick_element",
        f"x{side}3 {side}2p {side}2n {name}_p {name}_n vbp vbn vdd 0 puftick_element",
        f"c{side}1p {side}1p 0 4f",
        f"c{side}1n {side}1n 0 4f",
        f"c{side}2p {side}2p 0 4f",
        f"c{side}2n {side}2n 0 4f",
    ]


def lock_search():
    """Control for a 78.125 ps element, secant steps on the third reference element's inverse delay,
    started and held as in the pfd bench."""
    return [
        "* control for a 78.125 ps element",
        "while n lt 7",
        "  if n = 0",
        "    let vnext = 0.76",
        "  end",
        "  if n = 1",
        "    let vnext = 0.66",
        "  end",
        "  if n gt 1",
        "    let vnext = vb",
        "    if abs(gb - ga) gt 1e6",
        "      let vnext = vb - gb*(vb - va)/(gb - ga)",
        "    end",
        "    if vnext lt vb - 0.06",
        "      let vnext = vb - 0.06",
        "    end",
        "    if vnext gt vb + 0.06",
        "      let vnext = vb + 0.06",
        "    end",
        "  end",
        "  alterparam vc = $&vnext",
        "  reset",
        "  tran 20p 2.8n",
        "  let half = v(vdd)[0]/2",
        "  meas tran tr trig v(r2p) val=$&half rise=1 targ v(ref_p) val=$&half rise=1",
        "  meas tran tf trig v(r2p) val=$&half fall=1 targ v(ref_p) val=$&half fall=1",
        "  let dnew = (tr + tf)/2",
        "  let gnew = 1/dnew - 1/78.125e-12",
        "  let va = vb",
        "  let ga = gb",
        "  let vb = vnext",
        "  let gb = gnew",
        "  let n = n + 1",
        "end",
        "let vlock = vb",
        "alterparam vc = $&vlock",
    ]


def read_charges(log):
    """Net charge per cycle into the control (fC, positive raises it) at each skew, from the deck's log.
    The holding source takes what the pump pushes into the control as current into its positive pin."""
    charges = {}
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == "charge_fc":
                try:
                    charges[int(float(words[1]))] = float(words[2])
                except ValueError:
                    raise SimError(f"unread charge line: {line.strip()}")
    if sorted(charges) != [0, 1, 2]:
        raise SimError(f"charges at skews {sorted(charges)}, three expected, see {log}")
    return [charges[k] for k in range(3)]


def static_phase_error(charges, skew=SKEW):
    """Feedback skew in ps at which the net charge per cycle is zero, from the charges at -skew, 0 and
    +skew: the settled loop's phase error, positive with the line long."""
    slope = (charges[2] - charges[0]) / (2 * skew)
    # a later feedback edge means a longer line, which the pump must answer by raising the control
    if not slope > 0:
        raise SimError(f"the net charge does not rise with feedback skew ({charges} fC)")
    return -charges[1] / slope


def main():
    run = Run()
    log = run_ngspice(run, "pump", deck(run))
    charges = read_charges(log)
    for name, value in zip(("early", "zero", "late"), charges):
        figure(f"pump_charge_{name}_fc", value)
    error = static_phase_error(charges)
    figure("pump_phase_error_ps", error)

    parameters = model.ideal_line(error)
    inl, dnl, _, record = model.linearity_and_precision(run.directory, parameters, hits=DENSITY_HITS, intervals=[])
    figure("pump_inl_lsb", abs(inl))
    figure("pump_dnl_lsb", abs(dnl))
    print(f"model run: {len(record.codes)} codes, {record.cpu_seconds:.1f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main)
