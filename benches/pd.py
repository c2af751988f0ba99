"""pd bench: the whole macro asleep with the reference running, mean supply current."""

from power import mean_power
from puftick_sim import Run, figure, macro_deck, main_guard, read_raw, reference_source, run_ngspice
from tdc import PHASE_A

WINDOW = (10e-9, 20e-9)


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


def main():
    run = Run()
    vvp = run.compile_logic(PHASE_A)
    run_ngspice(run, "pd", deck(run, vvp))
    wave = read_raw(run.path("pd.raw"))
    current = [-i for i in wave["i(vsupply)"]]
    ones = [1.0] * len(current)
    figure("pd_current_ua", mean_power(wave["time"], ones, current, WINDOW) * 1e6)


if __name__ == "__main__":
    main_guard(main)
