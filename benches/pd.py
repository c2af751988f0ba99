"""pd bench: the whole macro asleep with the reference running, mean supply current, with the routed logic's
leakage in reset as transistors."""

from puftick_sim import (LOGIC_PORTS, Run, SimError, figure, logic_deck, logic_netlist_file, macro_deck, main_guard,
                         mean_power, read_raw, reference_source, run_ngspice)

WINDOW = (10e-9, 20e-9)

# the logic held in reset with its clock stopped low, as in power-down
LOGIC_WINDOW = (1.5e-9, 2e-9)


def deck(run, vvp):
    vdd = run.vdd
    stimulus = [
        f"vsupply supply 0 {vdd}",
        reference_source(vdd),
        f"vpd pd_source 0 {vdd}",
        "vstart start_source 0 0",
        "vstop stop_source 0 0",
    ]
    return macro_deck(run, "pd", vvp, stimulus, "v(vdd) i(vsupply)", WINDOW[1])


def logic_leakage(run, netlist):
    """Mean supply current of the routed logic in reset, inputs low but pd."""
    sources = [f"v_{port} {port} 0 {run.vdd if port == 'pd' else 0}" for port in LOGIC_PORTS]
    saved = "i(vlogic) v(ready) v(valid)"
    run_ngspice(run, "logic_pd", logic_deck(run, netlist, "logic_pd", sources, LOGIC_WINDOW[1], saved))
    wave = read_raw(run.path("logic_pd.raw"))
    time = wave["time"]
    for name in ("v(ready)", "v(valid)"):
        if max(wave[name][-10:]) > 0.1 * run.vdd:
            raise SimError(f"{name} is not low in reset")
    current = [-i for i in wave["i(vlogic)"]]
    return mean_power(time, [1.0] * len(time), current, LOGIC_WINDOW)


def main():
    run = Run()
    vvp = run.compile_logic()
    run_ngspice(run, "pd", deck(run, vvp))
    wave = read_raw(run.path("pd.raw"))
    current = [-i for i in wave["i(vsupply)"]]
    ones = [1.0] * len(current)
    analog = mean_power(wave["time"], ones, current, WINDOW)
    figure("pd_analog_ua", analog * 1e6)

    logic = logic_leakage(run, logic_netlist_file(run))
    figure("pd_logic_ua", logic * 1e6)
    figure("pd_current_ua", (analog + logic) * 1e6)


if __name__ == "__main__":
    main_guard(main)
