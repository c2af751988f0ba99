Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs in
the whole CI run of commit 509cbba (`bash .ci/run` on a clean clone with an empty HOME and the locked
files beside it) on 2026-12-21, with eight or more runs sharing the machine's eight cores, so each is
close to that run's CPU time. Nothing outside CI ran on the machine during it. The dll, tdc, power and
pd benches simulate the extracted array; the block benches simulate schematic cells. The dll, tdc and
power runs were about 30% shorter than in the whole CI run of 6b15927 on the same schedule, and the
block runs took about as long.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - time
     - limit
   * - dll, four corners
     - 136.5 ns from pd release, the jitter decks and the model
     - 14.5 to 15.5 min
     - 40 min
   * - dll, eight mismatch samples at tt
     - a line-only search, then 69 ns from an awake start, no jitter decks or model
     - 6.4 to 9.0 min (8.8 to 9.0 for the first four, beside the flow and the tests)
     - 40 min
   * - tdc, four corners
     - from pd release to the last code after ready, the extracted array and the logic in d_cosim, then the model
     - 25.5 to 28.6 min (ff_cold the longest)
     - 70 min
   * - power, tt
     - 170 ns of the macro (21.1 min) and, beside it, 140 ns of the routed logic as 6,934 transistors (26.9 min)
     - 26.9 min on two cores
     - 70 min
   * - pd, tt and ff_cold at 105 C
     - 20 ns, then the routed logic in reset
     - 2.1 min each
     - 30 min
   * - line, four corners
     - fast and slowest control, lock search, held rows
     - 1.8 to 2.5 min
     - 30 min
   * - pump, four corners
     - pfd and pump at lock, three feedback skews, then the model on an ideal line
     - 1.6 to 1.8 min
     - 5 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 0.9 to 1.0 min
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.2 to 1.5 min each
     - 30 min
   * - logic and flow
     - the logic bench and reset test in Icarus, and the reports of make flow
     - a few seconds
     - 30 and 5 min

CI draws the layouts first (a few seconds) and then starts both configurations at once, beside the tests
(about 2 minutes) and make flow (6.0 minutes beside the runs), whose routed logic the macro's power, pd
and flow benches first read 15.6 minutes into the run. The array's configuration passed its DRC, LVS,
extraction, its row and its layout fault within its first 6.3 minutes. In the macro's configuration the
four dll corners and four samples took the eight workers first, the other four samples followed at 9.0
to 9.2 minutes, and the tdc runs started as the dll corners ended, at 14.7 to 15.6 minutes. The tdc run
at ff_cold ended at 44.2 minutes and the power run at 42.5. The three planted faults of the macro then
took 3.8 minutes (four line runs for the element fault, four pump runs for the charge pump fault, the
logic bench for the coarse select). The whole run took 48.0 minutes of wall time against the 75-minute
budget. Counted as the runs' elapsed times, the macro's runs took about 315 CPU minutes and its faults
about 15, and with the array's configuration, the flow and the tests the run took about 355 CPU minutes
against the 500 of the budget. Its longest chain is the dll corner runs followed by the tdc run at
ff_cold and the element fault's line runs.

In the whole CI run of commit 6b15927 the same schedule took 70.1 minutes of wall time and about 470
CPU minutes, with the dll corners at 20.2 to 21.9 minutes and the tdc runs at 36.3 to 41.4. The limits
above are set on those longer runs.
