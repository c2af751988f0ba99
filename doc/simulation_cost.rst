Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs in
the whole CI run of commit b08a799 (`bash .ci/run` on a clean clone with an empty HOME and the locked
files beside it) on 2026-12-21, with eight or more runs sharing the machine's eight cores, so each is
close to that run's CPU time. From its 56th minute nine more dll runs of a check outside CI shared the
machine, which lengthened the tdc and power runs then in progress. The dll, tdc, power and pd benches
simulate the extracted array; the block benches simulate schematic cells.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - time
     - limit
   * - dll, four corners
     - 136.5 ns from pd release, the jitter decks and the model
     - 18.6 to 20.9 min
     - 40 min
   * - dll, eight mismatch samples at tt
     - a line-only search, then 69 ns from an awake start, no jitter decks or model
     - 10.7 to 12.0 min
     - 40 min
   * - tdc, four corners
     - from pd release to the last code after ready, the extracted array and the logic in d_cosim, then the model
     - 36.1 to 42.5 min (ff_cold the longest)
     - 70 min
   * - power, tt
     - 170 ns of the macro and, beside it, 140 ns of the routed logic as 6,994 transistors
     - 39.0 min
     - 70 min
   * - pd, tt and ff_cold at 105 C
     - 20 ns, then the routed logic in reset
     - 2.8 to 3.0 min
     - 30 min
   * - line, four corners
     - fast and slowest control, lock search, held rows
     - 2.7 to 3.8 min
     - 30 min
   * - pump, four corners
     - pfd and pump at lock, three feedback skews, then the model on an ideal line
     - 0.8 to 2.4 min
     - 5 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 0.2 to 1.4 min
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.2 to 1.9 min each
     - 30 min
   * - logic and flow
     - the logic bench and reset test in Icarus, and the reports of make flow
     - a few seconds
     - 30 and 5 min

The power bench runs its two decks side by side, so it holds two cores for the length of the longer.

Before sign-off, CI runs the tests and draws the layouts while make flow builds the routed logic on
every core, and the macro's configuration starts once that flow is done, 5.0 minutes into the run. The
array's configuration starts at once and passed its DRC, LVS, extraction, its row and its layout fault
within the first 15 minutes. In the macro's configuration the four dll corners and four samples took the
eight workers first, the other four samples followed at 16.5 minutes, and the tdc runs started as the
dll corners ended, at 23.6 to 25.9 minutes. The tdc run at ff_cold ended at 68 minutes and the power run
at 66. The three planted faults of the macro then took 5.5 minutes (four line runs for the element
fault, four pump runs for the charge pump fault and the logic bench for the coarse select). The whole
run took 73.9 minutes of wall time against the 75-minute budget, about 480 CPU minutes by the table
above. Its longest chain is the dll corner runs followed by the tdc run at ff_cold and the faults.
