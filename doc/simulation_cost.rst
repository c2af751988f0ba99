Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs,
taken from the run folders of the last whole CI run (`bash .ci/run` on a clean clone, with the locked
files beside it) on 2026-12-20, with eight runs sharing the machine's eight cores, so each is close to
that run's CPU time. Every figure is for the schematic array.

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
     - 2.2 min
     - 2.2 min
     - 2.8 min
     - 2.4 min
     - 30 min
   * - dll
     - 165 ns, about 1,370 devices
     - 13.1 min
     - 12.1 min
     - 12.8 min
     - 14.4 min
     - 30 min
   * - dll, eight mismatch samples at tt
     - 165 ns each
     - 12.8 to 13.5 min each
     -
     -
     -
     - 30 min
   * - tdc
     - 261 ns, about 1,490 devices and the logic in d_cosim
     - 32.9 min
     - 24.9 min
     - 28.3 min
     - 35.9 min
     - 60 min
   * - power
     - 212 ns
     - 23.0 min
     -
     -
     -
     - 45 min
   * - pd
     - 20 ns, at 27 C and at 105 C
     - 1.0 min
     -
     -
     - 1.1 min (105 C)
     - 30 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 1.1 to 1.3 min each
     -
     -
     -
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.2 to 1.5 min each
     -
     -
     -
     - 30 min

The tdc bench ends at 261 ns instead of 298, because seven of its eight intervals now hang on one start.
Its runs at tt and ff_cold still took 32.9 and 35.9 minutes, less than a third below the earlier
45-minute limit, on a machine that ran the dll bench about 1.5 times slower per simulated ns than the first whole CI
run. Its limit is 60 minutes. The dll bench grew from 130 to 165 ns so that its measured cycles start
after the pump's dump node has settled.

The array configuration (signoff/puftick_array.toml) ran beside the macro's: DRC 46 s, LVS 22 s,
capacitance-only extraction 22 s, the extracted element delay at ss_hot and ss_cold 377 s and the planted
layout fault 13 s. Its extraction has 1,780 devices against 1,204 in the schematic array, because each
finger comes out as a device of its own. The dll and tdc runs on the extracted array are not made yet,
and the plan expects them to cost about 40% more.

Signoff starts the runs in the order of the rows, so the twelve dll runs take the cores first and the
four tdc runs start after 13 minutes. The whole CI run took 50.7 minutes of wall time and 327 CPU
minutes on eight cores (48.5 and 310 in the run before it), past the 45 minutes aimed at, before the
extracted array adds its share. The planted element fault, added after that run, reruns the line bench
at the four corners, which took a further few minutes in a run of the faults check alone.
