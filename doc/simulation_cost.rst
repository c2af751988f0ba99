Simulation cost
===============

Every bench runs ngspice on one thread with the KLU solver, gear integration and the default relative
tolerance, and saves only the nodes it measures. The times below are the elapsed times of single runs,
taken from the run folders of the whole CI run of commit 8395fbb (`bash .ci/run` on a clean clone, with
the locked files beside it) on 2026-12-20, with eight or more runs sharing the machine's eight cores, so
each is close to that run's CPU time. The dll, tdc, power and pd benches simulate the extracted array;
the block benches simulate schematic cells.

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
     - 2.9 min
     - 3.1 min
     - 4.3 min
     - 3.1 min
     - 30 min
   * - dll
     - 140 ns, 1,780 extracted array devices and the other blocks, then the jitter decks and the model (about 3 CPU minutes)
     - 22.5 min
     - 22.2 min
     - 22.0 min
     - 24.3 min
     - 40 min
   * - dll, eight mismatch samples at tt
     - 140 ns each
     - 18.8 to 23.1 min each
     -
     -
     -
     - 40 min
   * - tdc
     - 261 ns, the extracted array and the logic in d_cosim, then the model
     - 50.7 min
     - 42.7 min
     - 45.4 min
     - 53.7 min
     - 90 min
   * - power
     - 212 ns, without the routed logic deck
     - 36.6 min
     -
     -
     -
     - 150 min
   * - pd
     - 20 ns, then the routed logic in reset, at 27 C and at 105 C
     - 6.3 min
     -
     -
     - 6.7 min (105 C)
     - 30 min
   * - flow
     - the kit's OpenROAD flow on the control logic, one thread
     - 15.6 min
     -
     -
     -
     - 30 min
   * - logic
     - the logic bench and reset test in Icarus
     - 3 s
     -
     -
     -
     - 30 min
   * - latch, eight mismatch samples at tt
     - decision and flip-point searches
     - 1.0 to 1.5 min each
     -
     -
     -
     - 30 min
   * - pfd, cp, evin, clkin
     - block benches
     - 0.1 to 1.3 min each
     -
     -
     -
     - 30 min

The array configuration (signoff/puftick_array.toml) started as soon as the layouts were drawn: DRC
43 s and LVS 20 s for the array and the bias block, capacitance-only extraction 20 s, the extracted
element delay at ss_hot and ss_cold 6.2 minutes, and the planted layout fault 17 s. The extraction has
1,780 transistors in the array against 1,204 in its schematic, because each finger comes out as a
device of its own.

Before sign-off, CI runs the tests and draws the layouts while make flow builds the routed logic that
the pd bench reads, on every core, and the macro's configuration starts once that flow is done. In
the run of the table the tests, layouts and flow took 10 minutes before the macro's runs started.

The model's code-density and precision record costs about 3 CPU minutes in each dll run. With the
logic's encoder written as loops over the taps, Icarus took 13 minutes for the same record (design
notes, control logic). The jitter estimate adds three small decks of about 20 s.

The routed logic as transistors (14,938 devices) costs 22 to 25 CPU seconds for each simulated
nanosecond, so the power bench's logic deck over its 162 ns would take about 65 CPU minutes. It runs
only under make logic-power.

Signoff starts the runs in the order of the rows and reruns the planted faults after them. The whole
CI run took 121.7 minutes of wall time, past the 45 minutes aimed at and past the 120 minutes that CI
allows, while a make logic-power run, two flow runs and three dll runs outside CI shared the machine
for part of it. Its longest path is a dll run (about 25 minutes), the tdc run at ff_cold (53.7 minutes,
from 25 minutes after the macro's start) and then the planted charge pump fault, which reruns the dll
bench at four corners (33 minutes for the three faults). That path must be cut before the next whole
run, by a shorter tdc record or a cheaper fault run. Every run used at most two
thirds of its limit: dll 24.3 of 40 minutes, tdc 53.7 of 90, power 36.6 of 150 and flow 15.6 of 30.
