puftick time-to-digital converter
=================================

puftick is a 10-bit time-to-digital converter hard macro on IHP SG13G2 sg13_lv devices. It measures
the interval from a rising edge on start to a rising edge on stop with a 78.125 ps LSB over 80 ns, and
is built for the single-photon timing channel of a wearable time-domain near-infrared oximeter. It runs
from 1.08 to 1.32 V over -40 to 105 C and is not trimmed.

A 400 MHz reference runs through a differential line of 32 identical elements. A delay-locked loop
holds the line delay at one reference period, so each element adds 78.125 ps. Each element is two
current-starved inverters driven in opposite phase with two small cross-coupled inverters that hold
the phases apart, after the interpolator of "A 32 x 128 SPAD-257 TDC Receiver IC for Pulsed TOF
Solid-State 3-D Imaging" (IEEE JSSC, 2020, section II.B). An event fires one sense-amplifier latch on
every tap, and the 32 decisions form a circular thermometer code whose rising front is the fine code.
Two 5-bit counters on opposite reference edges give the coarse code. The code is stop minus start
modulo 1024.

Block diagram
-------------

::

   clk_ref ─► clkin ──ref_p/ref_n──► array: 32 elements ──fb──► pfd ─up/dn─► cp ──vctrl──► bias
    (50 Ω)     │                      │ dummy ─refd──────────────►│            │ cap_cmim   │ vbn vbp
               └─clk_logic──► ctrl (SystemVerilog) ◄──lock_a/b────┘            └──────────► array
   start ─► evin ─row_start─► array start row (32 latches) ─therm_start[31:0]─► ctrl ──► code[9:0] valid over
   stop  ─► evin ─row_stop──► array stop row  (32 latches) ─therm_stop[31:0]──► ctrl ──► ready
   pd ──► clkin, bias, cp, pfd, evin, ctrl

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - clkin
     - reference receiver with a glitch-free power-down gate at its first stage, line driver, reference
       path to the phase detector and logic clock
   * - array
     - 32 elements, each with a start latch and a stop latch, and one dummy element at each end
   * - pfd
     - tristate phase-frequency detector with a start-up hold and two lock samplers
   * - cp
     - current-steering charge pump into a cap_cmim loop filter, with its off currents sent to a held
       dump node
   * - bias
     - replica bias that turns vctrl into the starving currents, with power-down gating and the vctrl
       preset
   * - evin
     - event receiver, event latch and row clock driver, one for each channel
   * - ctrl
     - counters, capture, coarse select, bubble-correcting encoder, subtraction, start-valid, lock
       count, ready, re-arm and clock gating, in sg13g2_stdcell

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - clk_ref
     - input
     - 400 MHz reference, CMOS levels
   * - start, stop
     - input
     - events, rising edge
   * - pd
     - input
     - power-down, high is asleep, asynchronous; held high through power-up
   * - ready
     - output
     - the loop is locked and codes are valid
   * - code[9:0]
     - output
     - stop minus start in LSB, read while valid is high; can change between valid pulses
   * - valid
     - output
     - one logic-clock pulse for each new code
   * - over
     - output
     - the stop came 32 periods or more after its start

Operation
---------

Conversion
~~~~~~~~~~

A start edge sets its channel's event latch, which clocks the 32 latches of the start row and the
capture of coarse counter A and the parity of counter B. The logic synchronises the event flag in two stages, encodes the
thermometer code and stores the start timestamp, marks it valid and re-arms the channel. A stop edge
does the same on the stop row, and the code is the stop timestamp less the latest valid start
timestamp. valid pulses for one logic-clock cycle with each new code, and code is read while valid is
high. Between valid pulses code can change: the code register takes each stop's own timestamp two
logic-clock cycles (5 ns) before it takes the difference, so the pins show that timestamp until the new
code, and a stop with no valid start changes them with no valid pulse. A code leaves the logic 7.5 to
12.7 ns after its stop, and a channel is ready for its next event 12.2 ns after the last one.

A timestamp is 32 coarse counts plus the fine code. Counter A counts in Gray code on the rising logic
clock and counter B copies A on the falling edge. Near A's change B still holds A's previous count, so
B's parity, captured beside A, tells whether A was captured before or after its change. The top bit of
the fine code after a fixed offset chooses which reading stands, which leaves 8 LSB on either side of
each counter's change.

Multiple stops
~~~~~~~~~~~~~~

Several stops can follow one start, each coded against it. A stop with no valid start gives no valid
pulse. A start and a stop in the same logic-clock cycle are ordered by their timestamps.

Over-range
~~~~~~~~~~

over is set with a code whose stop came 32 reference periods (80 ns) or more after its start. The code
itself then wraps modulo 1024 and carries no information.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While pd is high the reference gate is closed at its first stage, the bias branch is off, vctrl is
preset to vdd (the shortest line delay), the latches are precharged and the logic is held in reset.
The reference may keep running. pd is held high while the supply comes up and for at least 600 ns
after the supply is in range, so that the preset has brought vctrl to vdd before the release. Released
earlier, or powered up with pd low, the line can stay stopped and the loop unlocked, and ready can rise
with no lock. When pd falls, the gate opens on a low phase of the reference, the phase detector's
reference input is held until the first line edge arrives so that the line starts below one period,
and the loop lengthens the line to one period. At ff_cold the first corrections carry the line about
1 ns past one period before it settles, and at tt about 0.2 ns (lock transient below), far from the
two periods at which it could lock on a harmonic. ready rises after eight consecutive in-window cycles
of both lock samplers and falls at pd.

The 600 ns are twice the preset's time at ss_hot, rounded up. The preset is one small PMOS, with least
drive at the slow corners, and of the two ss_hot is the slower: a variant of the power-up bench held 800
ns with no release read 279 ns at ss_hot and 203 ns at ss_cold. In the power-up run of commit 5621e55 at
ss_hot on 2026-12-22 (`make powerup`, the extracted array with the other blocks as schematics, the
supply from 0 to 1.08 V in 2 ns with pd high and no initial condition), vctrl came within 1% of vdd 279
ns after the supply was in range and stood at 1.080 V at the release, 600 ns after it. The line then
came within 23 ps of one period 76.8 ns after the release and ready rose at 89.5 ns, as in the tdc bench
at ss_hot, released from pd's operating point, in the CI run of 73d803e. The last line cycle before
ready was 1.0 ps from one period.

An event counts only if its flag reaches the logic's first synchroniser stage after the clock edge that
raises ready. A start or stop 2 ns or more before ready rises is ignored, one after ready rises is
converted, and one in the last 2 ns before ready is either ignored or converted with a valid code. A
stop whose start was ignored gives no valid pulse, and the first code after ready is valid.

Electrical characteristics
--------------------------

Every figure below is from the whole CI run of commit 73d803e on 2026-12-22 (`bash .ci/run` on a clean
clone with an empty HOME and the locked limits beside it), at the corners of the locked limits:
tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The
source column says whether a figure comes from the model, the schematic or the extracted array. The
dll, tdc, power and pd benches simulate the extracted array with every other analog block as a
schematic, and the power and pd benches add the routed logic as transistors. Rows of the specification
that are not met are listed after the tables.

.. include:: characteristics.rst

In that run the extracted array's element delay at the fastest control was 67.3 ps at ss_cold and
65.6 ps at ss_hot (array configuration, 78.125 ps max). The power-down current at tt was 0.178 uA,
0.061 uA of it in the analog blocks and 0.117 uA in the routed logic held in reset. At ff_cold and
105 C it was 14.2 uA, 10.6 uA of it in the logic, against the 2 uA stretch row. The routed logic had
767 cells with 80 flip-flops and seven of the kit's integrated clock gates, no routing violation, setup
slack of 0.130 ns at the slow corner and 0.751 ns at the fast corner, and hold slack of 0.247 ns and
0.103 ns. Counter a changed 0.715 ns after the logic clock pin at the slow corner and 0.301 ns at the
fast corner, and a flag reached the capture registers 0.347 ns and 0.143 ns after its pin, which holds
the counters' change within 1.50 LSB of the design's counter lag of 0.27 ns. The logic bench passed
all 7,158 of its checks, the start and stop pairs across ready's rise among them, with no unknown output
after reset.

These rows of the specification are not met in that run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - reason
   * - active power at tt
     - 1.5 mW
     - 1.962 mW
     - 1.383 mW of analog power and 0.579 mW in the routed logic, two thirds of it its free-running
       part by a report_power estimate of the earlier cut (design notes, size and power of the routed
       logic, and analog power).
   * - static phase error at ff_cold
     - 23 ps
     - 27.3 ps
     - The pfd and the charge pump's own offset at the lock point (design notes, static phase error
       with fine steps).
   * - static phase error fast at 1.32 V and 105 C
     - 23 ps
     - 34.1 ps
     - As at ff_cold.
   * - loop gain at ff_cold
     - 0.5
     - 0.513
     - The pump current at ff_cold is not yet cut to the approach that 5 ps steps read.
   * - phase error over the eight mismatch samples at tt
     - 23 ps
     - 29.0 ps (sample 2) and 27.4 ps (sample 5)
     - The samples' dump offsets do not follow the spread, and its cause is not yet shown.
   * - element delay change with both latches held, worst control
     - 0.8%
     - 1.07% at ss_cold
     - At 0.30 V of control, where the loop never settles, 0.33% at most at the lock point.
   * - charge pump UP against DN over the control range
     - 2.3%
     - 27.5% at ff_cold
     - 3.9% at most at the lock point.
   * - power-down current, fast at 105 C (stretch)
     - 2 uA
     - 14.2 uA
     - The routed logic's leakage.

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - reference frequency
     - 400 MHz
     - the line locks to one period, so the LSB is the period over 32
   * - LSB
     - 78.125 ps
     - locked
   * - range
     - 1024 LSB (80 ns)
     - longer intervals set over
   * - event edge
     - rising
     - 100 ps edges through 50 ohm in every bench
   * - event spacing on one channel
     - 12.2 ns min
     - the channel re-arms after its timestamp is stored
   * - code latency after stop
     - 7.5 to 12.7 ns
     - valid rises with the new code
   * - valid pulse
     - one logic-clock period (2.5 ns)
     -
   * - wake-up, pd release to ready
     - 500 ns max
     - per corner in the table above
   * - event before ready
     - ignored 2 ns or more ahead of ready
     - converted once ready has risen
   * - pd
     - asynchronous
     - the logic leaves reset through a two-stage synchroniser

Layout
------

The analog core is drawn with klayout.db and the kit's PCells, checked by DRC and LVS and extracted
with capacitance only. Every macro figure above named extracted comes from that netlist (1,780
transistors, one for each drawn finger).

.. list-table::
   :header-rows: 1

   * - block
     - size
     - contents
   * - array (layout/array.py)
     - 270.5 x 54.0 um
     - 36 columns: three dummies at the input end (the pfd's input and reference dummies and the
       line's input dummy), elements 0 to 31 and an output dummy, each element with its start latch
       above and its stop latch below
   * - bias (layout/bias.py)
     - 31.5 x 16.7 um
     - replica bias, power-down gating and vctrl preset

The clock input, event inputs, phase detector and charge pump are simulated as schematics with
estimated wire loads.

.. image:: array_layout.png
   :alt: array layout

Curves
------

The plots are made by scripts/datasheet_plots.py from the run folders of the whole CI run that the
tables above come from (`make datasheet`).

The loop's approach from power-down release at each corner, as the line delay less one period of each
identified edge (dll bench, extracted array):

.. image:: lock_transient.png
   :alt: lock transient

The DNL of each bin and row from one locked transient at each corner, latch offsets left out (dll
bench, extracted array):

.. image:: dnl_extracted.png
   :alt: DNL of the extracted array

The DNL and INL of every code from the model's code-density record at the worst of four start phases,
with each corner's block figures (dll bench, model):

.. image:: model_linearity.png
   :alt: model DNL and INL

The error of each code of the tdc bench against an ideal 78.125 ps quantiser on both edges (tdc bench,
extracted array):

.. image:: code_error.png
   :alt: code error against interval
