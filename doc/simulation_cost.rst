Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The dll bench steps at most 5 ps and the other
transient benches at most 20 ps or less. The times below are the elapsed times of single runs in the
whole CI run of commit 73d803e (`bash .ci/run` on a clean clone with an empty HOME and the locked files
beside it) on 2026-12-22, with eight or more runs sharing the machine's eight cores, so each is close
to that run's CPU time. Nothing outside CI ran on the machine during it. The dll, tdc, power and pd
benches simulate the extracted array; the block benches simulate schematic cells.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - time
     - limit
   * - dll, four corners
     - 136.5 ns from pd release, the jitter decks and the model
     - 38.5 to 40.6 min
     - 65 min
   * - dll, ff_cold at 105 C
     - as a corner
     - 34.4 min
     - 65 min
   * - dll, eight mismatch samples at tt
     - a line-only search, then 69 ns from an awake start, no jitter decks or model
     - 16.4 to 23.7 min (21.5 to 23.7 for the first four, beside the flow and the tests)
     - 65 min
   * - tdc, four corners
     - from pd release to the last code after ready, the extracted array and the logic in d_cosim, then the model
     - 28.2 to 30.9 min (ff_cold the longest)
     - 70 min
   * - power, tt
     - 170 ns of the macro and, beside it, 140 ns of the routed logic as 6,934 transistors
     - 30.0 min on two cores
     - 70 min
   * - pd, tt and ff_cold at 105 C
     - 20 ns, then the routed logic in reset
     - 2.1 to 2.2 min each
     - 30 min
   * - line, four corners
     - fast and slowest control, lock search, held rows
     - 1.8 to 2.7 min
     - 30 min
   * - pump, four corners
     - pfd and pump at lock, three feedback skews, then the model on an ideal line
     - 1.8 to 2.1 min
     - 5 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 0.9 to 1.0 min
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.2 to 1.6 min each
     - 30 min
   * - logic and flow
     - the logic bench and reset test in Icarus, and the reports of make flow
     - a few seconds
     - 30 and 5 min

CI draws the layouts first (a few seconds) and then starts both configurations at once, beside the tests
(about 2 minutes) and make flow. In the macro's configuration the four dll corners and four samples took
the eight workers first, the other four samples followed at 21.5 to 23.7 minutes, and the tdc, power and
pd runs started as the dll corners ended, at 38.5 to 41.4 minutes. The dll run at ff_cold and 105 C, the
last row of the configuration, started only at 51.2 minutes, after the block benches, and ended at 85.7,
where the tdc runs had ended by 70.0. The three planted faults then took 5.3 minutes. The whole run took
91.2 minutes of wall time, past the 75-minute budget and within the 120 minutes of CI. Counted as the
runs' elapsed times, the macro's runs took about 575 CPU minutes and its faults about 15, and with the
array's configuration, the flow and the tests the run took about 610 CPU minutes, past the 500 of the
budget. The 5 ps step roughly doubled each dll run: in the whole CI run of 509cbba, with 20 ps steps,
the dll corners took 14.5 to 15.5 minutes, the samples 6.4 to 9.0, and the run 48.0 minutes and about
355 CPU minutes. Its longest chain is now the dll corner runs, the block benches and the dll run at
105 C.
