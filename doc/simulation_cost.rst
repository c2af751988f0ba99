Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs,
taken from the run folders of the last whole CI run (`bash .ci/run` on a clean clone of commit bbc08e8,
with the locked files beside it) on 2026-12-20, with eight or more runs sharing the machine's eight
cores, so each is close to that run's CPU time. The dll, tdc, power and pd benches simulate the
extracted array; the block benches simulate schematic cells.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - line
     - fast and slowest control, lock search, held rows
     - 2.6 min
     - 2.7 min
     - 3.7 min
     - 2.8 min
     - 30 min
   * - dll
     - 140 ns, 1,780 extracted array devices and the other blocks
     - 19.4 min
     - 18.9 min
     - 19.0 min
     - 21.1 min
     - 40 min
   * - dll, eight mismatch samples at tt
     - 140 ns each
     - 16.1 to 19.5 min each
     -
     -
     -
     - 40 min
   * - tdc
     - 261 ns, the extracted array and the logic in d_cosim
     - 47.4 min
     - 38.5 min
     - 42.6 min
     - 52.3 min
     - 90 min
   * - power
     - 212 ns
     - 36.9 min
     -
     -
     -
     - 60 min (50 in that run)
   * - pd
     - 20 ns, at 27 C and at 105 C
     - 1.6 min
     -
     -
     - 1.7 min (105 C)
     - 30 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 1.2 to 1.4 min each
     -
     -
     -
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.2 to 1.7 min each
     -
     -
     -
     - 30 min

The array configuration (signoff/puftick_array.toml) ran beside the macro's: DRC 54 s and LVS 16 s for
the array and the bias block, capacitance-only extraction 16 s, the extracted element delay at ss_hot
and ss_cold 8.6 minutes each, and the planted layout fault 22 s. The extraction has 1,780 transistors in
the array against 1,204 in its schematic, because each finger comes out as a device of its own.

On the extracted array the dll run at ff_cold took 16.4 minutes against 14.4 on the schematic array, in
runs with a few others beside it; in the CI run, with every core busy, 21.1. The tdc run at ff_cold
took 52.3 minutes against 35.9 on the schematic array in the CI run before, and the power run 36.9
against 23.0. The dll record is now 140 ns instead of 165, because the loop on the resized pump locks
within 77 ns at every corner (82 ns on mismatch sample 1) and its measured cycles start at 107 ns.

Signoff starts the runs in the order of the rows, so the twelve dll runs take the cores first and the
four tdc runs start after about 20 minutes. The whole CI run took 77.3 minutes of wall time and 467 CPU
minutes on eight cores, past the 45 minutes aimed at, and within the 120 minutes that CI allows. Its
longest path is the first eight dll runs followed by the tdc run at ff_cold. The power run used 36.9 of
its 50 minutes, less than a third below them, so its limit is now 60 minutes; the tdc runs used at
most 52.3 of 90 and the dll runs 21.1 of 40.
