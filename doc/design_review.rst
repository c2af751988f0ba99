Design review
=============

The plan was reviewed before design work by reading and hand calculation against the specification.
Each finding below keeps its failing case, its severity, the fix taken into the design and the bench
or test that covers it. The status column says whether that bench or test exists and has been run.
Figures quoted in the status column come from the runs listed in the results table of the README.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - About 45 flip-flops on the 400 MHz clock draw 0.45 to 0.6 mW, so the macro would draw about
       1.7 mW, while a power bench with the logic in d_cosim draws nothing for it and passes.
     - blocks active power, false pass
     - Every register but the counters and the first synchroniser stages sits behind a latch-based
       clock gate. The power bench adds the synthesised logic as transistors and prints both parts.
     - power, tt
     - built. Only the counters and the two first synchroniser stages run on the free clock. The
       power bench runs the routed logic as transistors in every run, beside its analog deck. The
       row is not met (design notes, size and power of the routed logic, and analog power).
   * - R2
     - With a fixed interval the quantisation error is sqrt(f(1 - f)) LSB rms, 39.1 ps at f = 0.5,
       so the worst of 16 intervals depended on the intervals chosen.
     - blocks precision
     - Each interval is dithered over one LSB as well as the start phase, so quantisation alone
       gives 31.9 ps. INL on both edges is budgeted at 22 ps.
     - model precision measurement and its test
     - not built (model pending)
   * - R3
     - 1,573 devices made the tdc run 41 CPU minutes, past the 30-minute limit of one run.
     - blocks CI
     - Dummy columns carry no latches, lock samplers sit in the pfd, latches have 12 devices or
       fewer. Lock within 100 ns, tdc 298 ns, dll 130 ns, KLU solver.
     - CPU time of each bench, recorded in doc/simulation_cost.rst
     - run
   * - R4
     - A planted element fault in the array schematic moves nothing once the array is extracted.
     - blocks CI
     - Circuit faults go into blocks simulated as written: the element's starving NMOS at minimum
       width (line) and the charge pump's DN mirror at twice the UP (dll).
     - the two circuit faults
     - not built (faults pending)
   * - R5
     - The wrap bin carries the whole static phase error. At 23 ps it reads -0.29 LSB and with
       mismatch and skew reaches 0.51 LSB.
     - no DNL margin
     - Phase error design target 12 ps. The wrap bin is printed on its own.
     - dll, wrap_bin_lsb beside phase_error_ps
     - run
   * - R6
     - A 2% tap load change between a row's precharged and held states moves tap 31 by 0.64 LSB
       before the loop corrects it.
     - degrades codes
     - The latch input pair is small, so the held state changes the tap load by 0.8% at most.
     - line, held_shift_pct (row held_shift); tdc, a stop 5 ns after a start near tap 31
     - run. At the lock point (row held_shift_lock) the shift is 0.23 to 0.33% with the resized
       element. held_shift_pct, the worst of the fastest and slowest controls, is 0.58 to 1.07% at
       0.30 V, where an element takes 3.4 ns or more and the loop never runs, and is pending.
   * - R7
     - Lock samplers fired by the line-input edge centred their window on their own clock delay, so
       a locked line read out of window and ready never rose.
     - blocks wake
     - Two identical samplers cross-sample the pfd's own inputs, each behind one replica element.
     - pfd bench, lock window on both sides (rows lock_window_early and lock_window_late)
     - run on the pfd at every corner. The dll bench prints window_margin_ps, but the lock transient
       crosses only the edge on the side it approaches from, so the figure is a lower bound and has
       no row.
   * - R8
     - A level blank of the pfd's reference input passed a rising edge at release, so the pfd
       compared edge k with edge k and drove the delay to zero.
     - blocks wake
     - The reference flip-flop is held (D low) until the first feedback edge has set the feedback
       flip-flop.
     - pfd bench, first correction after release (row startup_hold); dll and tdc from release
     - run
   * - R9
     - No differential-pair buffer can hold the dump node over the pump's range at ss_cold.
     - threatens phase error
     - The dump node is held by a diode-connected copy of the starving NMOS fed from the replica
       current, with no feedback.
     - dll, dump_offset_mv
     - run
   * - R10
     - Nothing marked the stored start as valid, so a start before ready or a stop before any start
       gave a wrong code.
     - blocks first code
     - A start-valid bit, cleared at reset and while ready is low. A stop with no valid start gives no
       valid pulse.
     - tdc (start during acquisition, stop with no valid start), RTL test
     - run
   * - R11
     - Counter B counting on its own could differ from A by one after an asynchronous release.
     - blocks codes
     - Reset leaves through a two-stage synchroniser, and B copies A on the falling edge.
     - RTL test with pd released at 16 phases of a period
     - run

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The tdc bench runs the logic as RTL, so counter clock-to-output and clock-tree delays are
       absent, and a 0.7 ns later counter change at ss_hot would pass every row while the routed
       logic misreads the coarse count.
     - threatens codes
     - The routed logic's clock-to-counter and event-to-capture delays must be reported against tap 0
       at each corner, held within 4 LSB of the select offset, and used in the tdc bench.
     - flow and tdc with routed delays
     - run. The flow bench prints both delays at the slow and fast corners and holds their
       difference within 4 LSB of the design's counter lag (row alignment). The tdc, power and pd
       benches hand the clock to the logic one counter lag late, and PHASE_A is that lag in LSB.
   * - S2
     - The DNL figure leaves out the latches' input offset, which moves each code edge. The latch
       bench measured a decision offset of 2.8 ps rms on a rising tap at tt (eight seeds), more than
       the 1.6 ps the case assumed.
     - understates DNL
     - Each latch's decision-time offset, measured under mismatch with the real tap edge, is added
       to its bin edge.
     - dll, dnl_lsb; latch, latch_flip_rise_ps over eight samples (row latch_offset)
     - run. The flip point's systematic part is the same for every latch and moves every code edge
       alike. Its random part (2.0 ps rms in the latch bench) is drawn as 3.0 ps rms for each latch
       in the dll mismatch runs and added to its code edge, a statistical term.
   * - S3
     - The pd bench runs the logic through d_cosim and so leaves out its leakage.
     - understates pd current
     - The pd bench adds the supply current of the logic's transistor netlist, held in reset with its
       clock stopped, at the same corner.
     - pd
     - run. The pd bench adds the routed logic's leakage at its own corner and temperature.

Findings on the first cut
-------------------------

The first cut's whole CI run, read as a design review on the schematic, gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - Static phase error -25.3 ps at ff_cold and 6.5 to 25.2 ps over the tt mismatch samples,
       following the dump offset (1.3 to 24.7 mV) of an open-loop diode of 1.25/0.13 um.
     - blocks phase error and DNL over mismatch
     - Target 12 ps at every corner and sample. Three feedback holds of the dump node were built
       and run (design notes, holding the dump node). None met the target without breaking the loop
       gain or lock, so the open-loop diode stays. The pump is now 1.5 times its first width, for
       loop gain beside the resized element (design notes, loop gain on the drawn array).
     - dll at every corner, rows phase_error and phase_error_mismatch; cp, row cp_match
     - run on the extracted array with 5 ps steps (F7): 16.0, 3.0, 17.0 and 27.3 ps at tt, ss_hot,
       ss_cold and ff_cold, 34.1 ps fast at 1.32 V and 105 C, 9.8 to 29.0 ps over the eight tt
       samples; pending, the pfd and pump's own offset, two recorded attempts on it (design notes,
       static phase error with fine steps)
   * - F2
     - The wrap bin is the worst bin at every corner, because element 0 is 7 to 9 ps slower than
       the others, and the latch offset is not in the figure.
     - DNL margin
     - Element 0 and the pfd's reference dummy each take a tap edge from a dummy of their own with a
       tap's load. The latch offset enters the DNL in the mismatch runs.
     - dll, dnl_lsb, dnl_inner_lsb, element0_excess_ps
     - run on the extracted array. Every bin other than the wrap bin is within 0.034 LSB before
       mismatch, and element 0 is within -1.2 to +0.2 ps of the others; the wrap bin follows the
       phase error of F1.
   * - F3
     - One code 2 LSB off at ss_hot, four of ten at tt 1 LSB off.
     - blocks codes and function at ss_hot
     - Cause found in the record (design notes, codes at ss_hot): the bench's zero and the line's
       INL from the wrap bin. The zero is now the converter's own code edge.
     - tdc at every corner
     - run
   * - F4
     - held_shift is judged at 0.30 V of control, where the loop never runs.
     - wrong operating point
     - A row at the lock point, held_shift_lock, with the line bench's own search for 78.125 ps.
     - line, held_shift_lock_pct
     - run
   * - F5
     - At ss_hot the ten measured cycles started while the error was still 36 ps.
     - DNL and phase error partly measure settling
     - The measured cycles start after the dump node's tail. On the extracted array with the
       resized pump the slowest lock (ss_hot) is within 5 ps at 86 ns, so the record is 140 ns with
       cycles from 107 ns.
     - dll, settle_ps, lock_ns
     - run
   * - F6
     - CI took 286 CPU minutes and 51.6 minutes, and the tdc run at ff_cold 39 of its 45 minutes,
       before the extracted array adds about 40%.
     - CI time-out
     - The tdc schedule hangs seven intervals on one start and ends at 261 ns instead of 298. The two
       configurations run side by side.
     - CPU of every run, doc/simulation_cost.rst
     - run, not met: 77.3 minutes of wall time and 467 CPU minutes with the extracted array, the tdc
       run at ff_cold 52.3 minutes (limit now 90); within the 120 minutes of CI, past the 45 aimed at
   * - F7
     - The dll bench read 17.7 ps of phase error at ff_cold with 20 ps steps, 27.3 ps with 5 ps.
     - hides phase error
     - 5 ps steps, rows phase_error_hot and dnl_hot at 1.32 V and 105 C.
     - dll
     - run, not met after three recorded attempts, pending; the CI run of 73d803e took 91 minutes

Review of the array layout plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L1
     - Unshielded tap pairs add about 1.8 fF of coupling that counts twice, and the element at the
       fastest control would take about 79 ps at ss_cold while the line bench keeps passing.
     - tune_fast fails on the drawn array
     - A vss wire between the two sides of every tap pair. The array configuration's row is the
       extracted element delay at the fastest control at the slow corners. The drawn wiring still
       put 6.0 to 7.3 fF on each tap side (85.2 ps at ss_cold), so the element's main pair and
       starving devices were widened (design notes, tap wiring of the drawn array).
     - array, element_delay_ps (row element_delay_fast)
     - run, met: 65.6 ps at ss_hot and 67.3 ps at ss_cold extracted, 8.0 and 6.7 fF on the tap sides
   * - L2
     - refd and fb leave the array 220 um apart, about 120 ps of skew that no simulated netlist holds.
     - phase error and ready
     - refd and fb are routed inside the array as a matched pair to one exit.
     - array extraction (refd 33.3 fF, fb 33.5 fF on the p side); dll on the extracted array
     - run: the dll, tdc, power and pd benches simulate the extracted array
   * - L3
     - An extracted netlist with a device for each finger makes the dll and tdc runs about 40% longer.
     - CI time-out
     - The tdc schedule was cut before extraction, and the dll record from 165 to 140 ns after it.
       The extraction has 1,780 devices against 1,204 in the schematic.
     - CPU of every run
     - run: dll at ff_cold 14.4 to 16.4 minutes beside few runs; in CI the tdc at ff_cold 52.3
       minutes against 35.9 before (doc/simulation_cost.rst)
   * - L4
     - A wrap bin of 0.3 LSB before mismatch leaves 3 ps for the phase error to move between samples.
     - dnl_mismatch
     - Every bin within 0.2 LSB before mismatch and 12 ps of phase error on every sample.
     - dll over the eight samples
     - run, not met while F1 is open: the wrap bin is 0.07 to 0.25 LSB over the corners (ss_cold
       0.25, ff_cold 0.22) and dnl_mismatch 0.40 at worst, within its 0.5 LSB row

Findings on the landed logic
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - In the logic bench a stop 7.25 ns before ready gave code 664 against its 35, and starts
       before ready were coded.
     - first code
     - Each event qualified with ready at its flag's first sample.
     - logic, ready_edge
     - run, met
