Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs
taken from the run folders of one whole CI run on 2026-12-20, with eight runs sharing the machine's eight
cores, so each is close to that run's CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - line
     - six transients of a few ns
     - 27 s
     - 26 s
     - 48 s
     - 29 s
   * - dll
     - 130 ns, about 1,350 devices
     - 6.6 min
     - 6.2 min
     - 6.3 min
     - 7.0 min
   * - dll, eight mismatch samples at tt
     - 130 ns each
     - 6.2 to 6.5 min each
     -
     -
     -
   * - tdc
     - 298 ns, about 1,470 devices and the logic in d_cosim
     - 27.4 min
     - 19.5 min
     - 22.6 min
     - 29.6 min
   * - power
     - 212 ns
     - 19.9 min
     -
     -
     -
   * - pd
     - 20 ns, at 27 C and at 105 C
     - 44 s
     -
     -
     - 43 s (105 C)

The plan budgets 12 minutes for the dll bench and 27 minutes for the tdc bench at tt. An earlier tdc
run of 318 ns with the Sparse solver took 42 CPU minutes at tt, past the 30-minute ceiling, so the
stimulus was cut to 298 ns (the eight intervals now fall into groups spanning 79.3 ns and 42.8 ns, and
the two supply-step codes follow at once) and the solver changed to KLU, which took the dll bench from
7.5 to 5.2 CPU minutes with identical time points. No devices were cut. The pfd, cp and latch
benches are design benches with no row, so signoff does not run them in CI; each takes about a minute
at one corner.

The whole CI run, tests included, took 36.8 minutes of wall time and 205 CPU minutes on eight cores, and
39.5 minutes when repeated.
The tdc bench at ff_cold, the slowest single run at 29.6 minutes, sets the wall time.
