Design notes
============

Each note records a design failure met while building the macro, with its cause and its fix. Unless a
note says otherwise, its figures come from `signoff sim` runs of the named bench at the named corner on
the schematic, made while the block was being sized, so they describe the design before the fix. The
figures of the present design are the README's, from the whole CI run.

Control logic boundary
----------------------

d_cosim with Icarus dropped every input when the logic was wrapped with one 70-bit input vector: the
logic saw unknown inputs and ready never rose. Its Icarus interface serves ports of at most 32 bits.
The wrapper now takes the inputs as three ports (a 6-bit control port and the two 32-bit thermometer
words), each listed most significant bit first.

An adc_bridge with in_low below in_high hands an unknown level to the logic while an input crosses the
band, and Verilog counts both the 0 to x and the x to 1 steps as rising edges, so one reference edge
clocked the counters twice. The bridge now has a single threshold at half the supply.

Element
-------

The first-cut element gave 176 to 185 ps at the fastest control at the slow corners, because the load
dominated. Wide starving devices (four fingers) with small two-finger main devices brought it to about
64 ps.

With the cross-coupled inverters fed from the rails, they overpowered the starving current below about
0.45 V of control at every corner, and the element stopped switching. Each keeper now draws from the
other inverter's starved source nodes, so the element switches at any control voltage. The interpolator
of "A 32 x 128 SPAD-257 TDC Receiver IC for Pulsed TOF Solid-State 3-D Imaging" (section II.B) feeds its
cross-coupled inverters from the rails, and this is the one departure from it.

Bias
----

A replica at one quarter of the element's starving devices drew 29 uA at lock at tt. It is now one
eighth (15 uA).

Latch
-----

The first-cut latch, with its cross-coupled NMOS sources on the clocked tail beside the input pair,
overwrote its decision when the tap reversed while the row was held, and a single clocked tail changed
the tap load by 2.3% between precharged and held states (R6 allows 0.8%). The input pair now has its
sources on vss, with the clock switches above it, so an input device sees the same potentials in both
states.

Because the taps swing rail to rail, the losing side never discharges and the two sides never fall
together, so a decision near the flip point resolves slowly (0.6 to 0.7 ns at 2 ps from it). The logic
reads the thermometer at least two clock cycles after the event, so this is kept. A 13-device variant
with an always-on NMOS between the pair's drains decides in 243 ps but breaks the 12-device limit.

The output inverter loads one side of the latch only, which separates the flip points for rising and
falling taps by 48 to 122 ps. Only the rising front is encoded, so this moves every code edge alike.

Clock input
-----------

The pass gate of the single-to-differential driver first had its gate and source swapped, which left
ref_p near mid-rail with 424 ps of delay. The first output inverters (0.6/0.9 um) gave 330 ps edges,
and a P/N ratio of 2.3 gave 18 ps of crossing skew. The drivers are now 1.3/3 um, and the crossings
agree within 0.6 to 4.6 ps.

Phase detector
--------------

A pulsed transparent hold stage in the lock samplers, about 50 ps open, never switched its output. It
was replaced by a register clocked on the falling edge of ref_n or fb_n.

Taking the PFD reset from the third stage gave 230 ps of up and dn overlap. Taking it from the first
stage with stronger pull-ups cut it to 130 ps at tt.

Each dump switch opened one inverter delay before its control switch, and in that gap the UP source left
saturation, costing about 18 ps of offset. Pass gates matching one inverter delay now drive the other
switch of each leg.

The two lock samplers ran their replica elements, latches and registers at 400 MHz after ready had
risen, though nothing reads them then and ready falls only at pd. The logic's ready now stops them. The
replica elements keep their inputs, so refd and fb keep their loads, but their starving gates move from
vbn and vbp to the rails, both latch clocks are held low, so the latches stay precharged, and the first
node of each register is held low. A register fed by a precharged latch would otherwise toggle its second
node every period. The dll bench, which has no logic, raises the stop itself at 100 ns, after the approach
that it reads the lock window from.

In the pfd bench at tt the detector's supply fell from 68.1 to 52.5 uA once ready rose. A copy of the
detector with the samplers removed drew 52.0 uA under the same stimulus (a deck run by hand), so the
stopped samplers cost at most 0.5 uA, against 15.7 uA while they ran. The lock windows
stayed at 93.75 ps on each side at tt, and the sampler element moved from 49.8 to 50.1 ps. With the
trimmed main pair of analog power, the windows at the other corners read 112.5 ps (ss_hot, ss_cold) and
75 ps (ff_cold), and the stop saved 11 to 18 uA; those corners were not run with the present element.

Charge pump
-----------

The first pump mirrored 0.1 of a starving current taken from the provisional element. With the final
element, Icp at lock fell to 0.6 uA at ss_cold and the loop gain to 0.015; the dll bench at tt had not
locked after 120 ns. The pump now takes its reference from a small PMOS on vbp at a high drain voltage,
which tracks the line's gain better than the replica current itself (which varies 1.4 times while the
line's gain varies 2.4 times), and gives a loop gain of 0.23 to 0.40 in the cp bench.

The NMOS that feeds the PMOS mirror ran in weak inversion at 0.85 V of drain against its diode's 0.37 V,
so UP was 9 to 17% above DN at ff_cold. A long (8 um) NMOS mirror brought the mismatch to within 4.5%.

An exact copy of the starving NMOS as the dump diode sat 40 to 110 mV below vctrl, because the replica
NMOS runs at a drain voltage of vbp and the diode at vctrl. A plain diode-connected copy fed from vbp
spreads the offset over 23 mV across corners, and 18 mV remain at ff_cold at lock.

Line ends and the phase detector
--------------------------------

With the reference driven straight from the clock input into element 0 and into one dummy feeding the
pfd, element 0 and that dummy saw the clock input's edges, not a tap's. At ss_hot element 0 took 97 ps
against 76 ps for the others, and the wrap bin read +0.50 LSB. Taking the pfd's inputs from the line's
own input and output instead put the pfd's load on both ends of the line, so element 0 and the last bin
grew by about 15 ps each and the wrap bin read +0.36 LSB at tt. The array now has two dummies at the
input end: the first shapes the reference like a tap and drives element 0, and the second, driven from
the same node, feeds the pfd. The dummy at the output end feeds the pfd from tap 31. Both pfd inputs
thus come through equal elements from tap-like edges, and the wrap bin reads 0.11 LSB at tt.

That node, line_p and line_n, still carried two element inputs (element 0 and the pfd's dummy) where
a tap carries one element and two latch inputs. In the dll record at tt its edge crossed at 16.3 mV/ps
against 20.6 mV/ps at the taps, so element 0 took 84.7 ps against 75.7 ps for an element of a short
chain at the same control, and the pfd's reference path (line input to refd) was 7.4 ps slower than
its feedback path (tap 31 to fb). The input end now has three dummies. One drives element 0 through
line_p and line_n, a second, from the same reference, drives the pfd's dummy through pfdin_p and
pfdin_n, and each of those nodes carries a tap's load: one element input, one 0.8/0.13 um NMOS gate
for the two latch inputs, and its wire. This costs 16 devices. Element 0 is now within -1.9 to +1.1
ps of the others at every corner, every bin but the wrap bin is within 0.047 LSB, and the pfd's two
paths agree within 0.6 ps. The 7.4 ps had been cancelling part of the pump's own error, so the static
phase error grew (tt 14.2 to 19.0 ps, ff_cold 25.3 to 35.5 ps, dll bench while the change was made).

Lock search of the line bench
-----------------------------

The line bench finds the control for 78.125 ps to judge the held shift at the lock point. Unlimited
secant steps from 0.76 and 0.66 V reached 0.39 V at tt, where the element takes longer than half a
period, and the measure found no edge. Steps are held to 50 mV and tt settles in six. The cp bench's
own search met the same failure at fast, hot and 1.08 V, where the delay is almost flat between its
two starting points, and now holds its steps to 60 mV.

Tail after lock
---------------

The dump node settles for about 30 ns after the loop has locked (tt sample 4: dump less vctrl moves from
11.4 mV at 60 ns to -1.3 mV at 157 ns) and pulls the phase error from -22 to -15.4 ps. The dll bench's
measured cycles therefore start at 132 ns in a 165 ns record, where the error is settled within 1.1 ps
at every corner. The same tail makes the loop gain read 0.06 to 0.08 on some mismatch samples, because
its 5 to 7 ps deviations fall in the estimator's range. The loop gain rows judge the corners, where it
reads 0.26 to 0.49.

Latch flip points
-----------------

The latch's output inverter loads one side only, so its flip points for a rising and a falling tap lie
-43 and -100 ps from the clock at tt. A dummy sg13g2_inv_1 on the other side brings both to -84 ps but
needs 14 devices and decides in 365 ps. Widening the precharge device on the other side to 2.6 um leaves
1.9 ps between them with 12 devices. Neither was taken. The encoder and both lock samplers use the
rising flip point only, which is the same for every latch, and balancing would widen each lock window by
about 33 ps. The random part of the flip point, 2.0 ps rms over eight tt samples of the latch bench, is
held by the latch_offset row at 3.0 ps. The dll bench draws an offset of that size for each of the 64
latches in its mismatch runs and adds it to the latch's code edge (latch_dnl_lsb). It is a statistical
term, not a simulation of each latch.

Holding the dump node
---------------------

Three feedback holds of the pump's dump node were built and run in the dll bench. Each senses dump
against vctrl with two long NMOS whose sources sit on vss, so it needs no tail headroom at ss_cold, and
each holds dump within 0.8 mV of vctrl from 0.30 to 0.75 V in the cp bench.

- Feedback alone, with a weak diode. During acquisition DN is on for about 1 ns a cycle and the UP
  off-current (23 to 84 uA) flows into dump with nothing to take it out. At tt dump sat at 1.0 V from 5
  to 80 ns while vctrl fell to 0.57 V, the sense devices left saturation, and the loop never locked.
- A quarter-scale copy of the replica branch with a bounded trim. The copy saturated in acquisition and
  dump rose 360 mV above vctrl at 30 ns. ss_hot did not lock (38 ps, dump 65 mV off).
- The same with a stronger sink. Phase error 8.0 ps at tt, 15.3 ps at ff_cold and 13.3 ps at ss_cold,
  but the trim winds to a rail in acquisition and recovers at its own 5 to 11 MHz. The charge shared
  while dump lags opposes the loop, so the loop gain fell to 0.12 at tt and 0.14 at ss_hot, and ss_hot
  locked at 109 ns with a DNL of 1.32 LSB.

The pump keeps its open-loop diode. A hold that works needs a trim clamped near its balance point or a
loop above 30 MHz. Once dump is within a few mV, the phase error no longer follows its mean: dump dips
about 12 mV at the switching instants, and the pump's UP and DN currents differ by up to 4.4% at lock
(cp_match), which alone gives 4 to 6 ps over the 130 ps overlap.

Tap wiring of the drawn array
-----------------------------

The extracted array gave 83.0 ps (ss_hot) and 85.2 ps (ss_cold) for the element at the fastest
control, against 78.125 ps, where the line bench's schematic elements with 3 fF a tap side gave 68.6
and 70.1 ps. Extraction put 7.3 fF on the p side and 6.0 fF on the n side of every tap. About 2.1 fF
of that lies inside the element, 0.65 fF of it coupling between out_p and out_n through the keepers'
own geometry, 0.6 fF in the two latch inputs, 2.4 fF in the runs to the latches and 0.5 to 1.5 fF in the
hop to the next column. Moving the tap pair to Metal5 made it worse and straightening the wires saved
0.1 fF.

Two more causes came out of the extracted netlist itself. Magic writes each finger as a transistor
of its own, and the kit's model gives four separate 2.5 um fingers 8.3 fF of drain capacitance where
one 10 um transistor of four fingers has 6.3 fF (an ac run of both at ss_cold, 0.3 V on the drain), so
the drawn starving devices load their source nodes more than the schematic's. With the fingers of
every transistor in a copy of the extracted netlist joined back into one device each, the array gave
80.3 ps instead of 85.2 ps; the sign-off simulates Magic's netlist, so the elements must meet the row
with the fingers apart.

The fix is drive. The widths of the extracted devices were scaled in a copy of the extracted netlist
and the array bench run at ss_cold (element delay at vdd - 0.25 V): the starving devices alone at 1.5
times gave 79.6 ps, the main pair alone at 1.5 times 74.0 ps, at 1.75 times 71.8 ps and at 2 times
70.6 ps; the starving devices at 1.25 times with the main pair at 1.5 or 1.75 times gave 69.7 and
67.0 ps. The element is now the last of these: main pair 3.5 and 2.1 um, starving devices 20 and
12.4 um, and the bias replica scaled with it (half the element, as before). Drawn, the element is
2.3 um taller and each tap side carries 8.0 and 6.7 fF; the extracted array gives 67.3 ps at ss_cold
and 65.6 ps at ss_hot, inside the plan's 70 ps. The line bench's wire estimate is now 5 fF a tap side,
which puts its schematic element near the extracted one at the fastest control.
The plan's target has since moved to 74 ps to leave power for the active power row. A main pair of 3
and 1.8 um meets it drawn but costs phase error and loop gain (analog power), and was not kept.

Bias block layout
-----------------

The first draw of the bias block failed DRC (Gat.b, GatPoly space 0.18 um, and Gat.e, GatPoly area,
at the 0.15 um NMOS) and LVS (an NMOS gate on a net of its own instead of pd). The kit's PCell draws a
device under 0.3 um wide as a dogbone whose gate ends 0.105 um below the active, where wider devices
end 0.18 um below it (the PCell's shapes, listed layer by layer), so the gate bar drawn 0.18 um below
the active missed it. layout/bias.py now places each gate bar against the PCell's own poly and the top
of each device from its own active, and the block passes both checks.

Loop gain on the drawn array
----------------------------

With the resized element on the extracted array, the dll bench at ff_cold gave a loop gain of 0.198,
against 0.49 on the schematic array with the old element. The vbn node now carries about 1.3 pF of
starving gates and 177 fF of strap (extraction) where the pump's 150 fF loop capacitor sat beside
1.07 pF, and the extracted line locks at 0.546 V, higher on the control curve, where the element's
delay changes less per volt. The phase error there was 23.9 ps. The pump is now 1.5 times its first
width in every device, its dump holder with it, so its current rises by half at the same current
densities and ratios. At ff_cold the loop gain is then 0.43 (limit 0.5), the lock time 49 ns, the phase
error 18.9 ps and the dump offset 19.5 mV (24.5 mV before); at ss_hot 0.29, 77 ns, 3.4 ps and 18.6 mV
(dll bench, extracted array, one run each).

Planted element fault
---------------------

With both starving NMOS of the element at minimum width, the line bench gives 417 ps at the fastest
control at ss_cold, far past tune_fast, but its lock search finds no falling edge at tt and its
slowest-control run finds no output edge within 3 us at ss_cold (the element takes about 55 us there).
A run whose measures fail gives no figure, which is no catch. A coarse window of 400 us with a 1 us step
limit stopped the fault-free run at ss_cold with timestep too small. The planted fault puts the starving
NMOS of one half at minimum width, the slip of a device copied from a minimum one. The keepers, fed from
the other half's starved source, keep the element switching, and the line bench measures every figure:
tune_fast reads 151 ps at ss_cold and 80.9 ps at tt.

Crossed corners
---------------

Every block bench (line, pfd, cp, latch, evin, clkin) was run once outside CI at four crossings of the
ranges: slow transistors at -40 C and 1.32 V with slow passives, fast transistors at 105 C and 1.08 V
with fast passives, fast transistors at -40 C and 1.32 V with slow passives, and slow transistors at
105 C and 1.08 V with fast passives. Every block works at each of them and every row of those benches
holds (tune_fast at most 68.6 ps, lock windows at least 75 ps, the start-up hold, row clock skew at most
0.69 ps, no clock gate glitch). The one failure was the cp bench's own lock search at fast, hot and
1.08 V, mended as above, after which it locks there at 0.461 V. The pump's UP and DN mismatch and the
dump offset at these crossings lie within their spread at the locked corners (2.4% and 13.8 mV at lock
at fast, hot and 1.08 V).

The element and the pump were resized after those runs (tap wiring of the drawn array, loop gain on
the drawn array), so the line and cp benches were run again at the same four crossings. The line works
at each: tune_fast 27.8 to 64.3 ps, tune_slow 397 ps at the least (fast, hot, 1.08 V) and held_shift_lock
0.16 to 0.27%. The pump locks its own search at each, at 0.46 to 0.66 V, with UP and DN within 3.9% and
the dump within 21.4 mV of vctrl at lock. No block failed at a crossing, so no crossed configuration was
needed.

Second pole at vbp
------------------

With the replica at an eighth of the element, its diode drove the array's 68 starving PMOS gates (about
2 pF) with a time constant of about 14 ns, six reference cycles. The pmos half of the line then followed
the loop's corrections late, the phase error overshot lock by 78 ps at tt, and at ss_hot it had not
settled after 120 ns. The replica is now half the element (60 uA at lock at tt), and the loop settles
within 52 ns at tt with no overshoot beyond 8 ps.

Operating point at ss_cold
--------------------------

The dll bench's operating point failed to converge at ss_cold (gmin and source stepping both failed),
which voids the transient. The pfd's dynamic flip-flop nodes float while pd holds it in reset. A 1 Tohm
shunt on every node (ngspice rshunt) lets it converge. It adds at most about 1.5 nA to the supply
current, 0.3% of the power-down row.

Simulation cost
---------------

ngspice's KLU solver runs the dll bench in 5.2 CPU minutes where Sparse 1.3 took 7.5, with the same time
points and the same waveforms to nine digits, so every bench uses KLU. A relative tolerance of 1e-4
took more than twice the CPU of the default 1e-3 for the same lock transient.

tdc bench schedule
------------------

The first tdc schedule put a stop 6.5 ns after the previous stop, inside the channel's re-arm time, so
that stop was lost. A code also leaves the logic 7.5 to 12.7 ns after its stop, so a valid pulse was
credited to the next stop. Stops are now at least 12.2 ns apart, and each valid pulse belongs to the
latest stop at least 7 ns before it.

The tdc run at ff_cold took 29.6 minutes of its 45 in one whole CI run and about 39 in another, and
the extracted array will cost more. Seven of the eight intervals now hang on one start, with stops
13.1 ns apart from 0.7 to 79.3 ns, and the eighth is a stop 5 ns after a second start near tap 31.
The two supply-step codes are further stops of that second start. The lone stop comes 3.6 ns after
ready at ss_hot, the latest corner, and the record ends at 261 ns instead of 298. The tdc run at ss_hot
took 21 minutes on a loaded machine.

d_cosim time reversals
----------------------

d_cosim's Icarus interface cannot step back when ngspice rejects a time step, and reports each case as a
time reversal of a few ps (42 in the tdc bench at tt). The logic samples its inputs on clock edges far
from these steps, and every code of that run agrees with the ideal quantiser within 1 LSB, so the bench
counts the reports and prints them as cosim_time_reversals instead of failing.

Static phase error after the pfd width fix
------------------------------------------

The pfd first gave dn pulses 4 to 11 ps wider than up, and the dll bench read +25.5 ps of static phase
error at ss_cold. Equal widths (within 2 ps) brought ss_cold to 16.5 ps and ss_hot to 7.4 ps, but moved
tt from 0.1 to 14.2 ps and ff_cold from 0.8 to 25.3 ps, past the 23 ps row. The wider dn had been
cancelling charge that the pump shares from its dump node, which sits 10 to 25 mV below vctrl at tt and
ff_cold, through the large drain capacitance of the UP source. The dump holder is the next thing to fix.
The row is pending at ff_cold.

Codes one and two LSB low at ss_hot
-----------------------------------

The tdc bench read the first group of conversions at ss_hot one LSB low and the 79.3 ns interval two
LSB low. This was first put down to ready rising before the loop had settled, but the dll record at
ss_hot is within 8 ps of lock from 101 ns on and vctrl moves by 0.7 mV over the group, so the loop is
not the cause. The same record was simulated again (tdc bench of the earlier schedule at ss_hot, with
tap 0 saved) and read with the converter's own code edge as the quantiser's zero: tap 0's rising
crossing, plus the latch aperture (-67 ps at the locked control, from a latch on a tap of the same
corner), less the mean row clock insertion (316 and 320 ps). Two causes show.

- The earlier zero, a line-input edge less the insertion, left out element 0's excess delay and the
  latch aperture, and sat 0.25 LSB late against the converter's code edges. The 79.3 ns stop lay 0.01
  LSB past a bin edge of that grid and 0.77 LSB into its bin on the converter's grid, so its ideal code
  was one too high. Four of the ten codes at tt read 1 LSB off for the same reason.
- The rest is the line's own INL. The wrap bin read +0.39 LSB at ss_hot (element 0 slower than the
  others, less the phase error), so each of the 31 other bins is about 0.013 LSB short and tap 20
  rises 0.25 LSB early. The group's start lay 0.27 LSB before tap 20's nominal edge, read one code
  high, and every code of the group came out one low.

On the converter's zero every code of that record is within 1 LSB. The bench now takes its zero that
way, once for the whole record, and never from the codes. Matching element 0 to the others and the
phase error target of 12 ps take the wrap bin, and this INL with it, below 0.2 LSB.

Control logic
-------------

The conversion registers first sat behind one latch-based clock gate that opened while a channel was
busy. In that cut the gate closed one cycle after the code was registered, so valid was never cleared
and stayed high. A two-stage busy hold kept the gate open for the cycle that ends the valid pulse. This
was found by reading the sequence, before the RTL test ran.

A start and a stop whose synchronisers fire in the same clock cycle could not be ordered by cycle, so a
stop 1.5 ns ahead of a new start was coded against the new start. The two stamps are now compared in that
cycle, and the stop uses the new start only if it comes after it. The RTL test has this case.

That logic clocked 31 flip-flops on the free-running 400 MHz clock (reset synchroniser, both counters,
the flag and lock synchronisers, the lock count, ready and a 6-bit period counter) and held 64
thermometer bits and four counter copies in registers. At the 12 uW a flip-flop that the plan budgets, the
free-running part alone was about 0.37 mW. Each channel now has its own gates, and every
gate hangs on the reference clock: one for the reset synchroniser and lock path (open until ready),
one for each channel's second synchroniser stage and edge memory, one data gate for each channel's
stamps and differences, and one for an age counter that counts in steps of 8 periods in place of the
period counter. The stamps are encoded from the row latches' outputs, which hold until the channel is
re-armed, so the held thermometer words are gone. The free-running clock now reaches 12 flip-flops
(both counters and the two first synchroniser stages), and the logic holds 120 flip-flops in all.

Encoding the latch outputs directly made the model's code-density run take 787 CPU seconds at tt in
place of 118, because Icarus ran the loop-form encoder on every latch word and on every re-arm. The
encoder is now written with whole-word rotations and a lowest-set-bit select. It gave the same fine code
as the loop form on every circular run of ones with up to two bits flipped and on 200,000 random words
(an Icarus comparison of the two), and the same 425,392 model codes, in 185 CPU seconds.

The rebuilt logic has one encoder for each channel. One encoder shared by both channels was tried
first, the stop taking it from its first synchroniser stage and a start waiting for it. A start and a
stop in one clock cycle then re-armed the start up to five cycles late, and in the logic bench at
PHASE_A = 3 a start pin 15 ns after such a pair rose at 7,499.8 ns while the start's re-arm was still
high (7,499.4 to 7,501.9 ns), so that start was lost.

An encoder that prefers a step of two ones and two zeros took 270 to 290 cells through Yosys, and two
of them left too little of the 800-cell budget. The encoder now takes the lowest step from one to zero
after the majority of three, in 164 cells. An Icarus comparison with the earlier encoder gave the same
fine code on every circular run of ones with at most one bit flipped (34,848 words), and a different
one on 4,784 of 220,064 runs of 10 to 22 ones with two bits flipped, where the flips leave an
alternating stretch beside a transition. A word with one bubble at each edge codes as before.

The stamp registers load two periods less 1 ns after the flag at the latest. With the lowest step
found by halves over the whole word, that path missed by 0.37 ns at the slow corner after routing.
Finding the lowest step in each byte and then the lowest byte cut the encoder from 2.56 to 1.81 ns
at the slow corner (OpenSTA on the Yosys netlist, without wires), and the path now meets.

Written as one generate block for each byte, that search made the model's code-density run take 110
to 121 CPU seconds (three runs at tt on the ideal parameters, 425,392 codes each) where the earlier
logic took 99 to 123. The same search in whole-word operations took 99 to 116 CPU seconds (three
runs), 113.5 against 112.3 for the earlier logic when the two ran one after the other, and gives
the same fine code on every word tried (400,000 random words and every circular run with up to two
bits flipped). It synthesised into six more cells, and two flip-flops that loaded a constant, each
with a tie cell of its own, now load a signal that is high whenever they are clocked (!pd into the
reset synchroniser, ready into start-valid), which brings the routed logic back to 800 cells.

The flow's own synthesis mapped an intermediate cut of the logic into 973 cells with its area script
and 1,331 with its speed script, where Yosys's default mapping gave 640 for the same RTL. flow/run.sh
therefore synthesises with flow/synth.tcl and hands that netlist to the flow.

With both counters captured whole the logic needed 88 flip-flops. Counter a now counts in Gray code,
and each channel captures a and b's parity, 6 bits in place of 10. Near a's change b still holds a's
old count, so the parity tells whether a was captured before or after its change. The parity passes a
five-input XOR, 0.87 ns from b's clock at the slow corner against 0.75 ns allowed for a's bits, and is
read only by events 8 LSB or more after b's change, so its constraint is 8 LSB longer.

The difference is taken two cycles after the stop's stamp, from registers that hold still over those
cycles, and the constraints give it two cycles. A start whose stamp was taken a cycle before the stop's
is the latest start, and one from the same cycle is ordered by the two stamps, as before. A start moves
into the start register two cycles after its stamp, so that a stop of the same cycle still finds the
start before it there.

Events around ready's rise
--------------------------

Nothing keeps events away while the macro wakes. The logic bench places a start and stop pair 2.7 ns
apart across ready's rise, each pair after its own release, with the stop from 20 ns before ready to
3 ns after it in 50 ps steps (461 pairs), and one more pair after ready. Run on the earlier logic with
the model's ideal line at the nominal counter offset, the 46 pairs whose stop came 7.60 to 5.35 ns
before ready gave a valid code of 640 to 668 where their own was 34 or 35, and 166 pairs whose start
came 2 ns or more before ready gave a valid pulse (212 failures).

The logic's registers in the pair whose stop came 7.25 ns before ready, printed at each clock edge in
an Icarus run of the same bench (a probe module kept outside the repository), show both causes. The stop's
event cycle saw ready low, so the code register kept its reset value instead of the stop's stamp. In
the next cycle ready was high, so the difference was taken from that value, 0 less the start's stamp
of 360, which is code 664. The start, stamped before ready, moved into the start register in the cycle
after ready rose and was marked valid, and the stop had also taken it as the start of the cycle before
its own.

Each event is now qualified with ready as it stood when its flag was first sampled. After ready the
lock count starts again from zero and holds at three, so a channel's stages can test whether ready
had risen before that sample, two cycles back from the event's own cycle and three from the cycle
after it. An event before ready is still re-armed, but it reaches no stamp, code, start register or
valid pulse. The sweep then passed at all three counter offsets, with the rest of the logic bench and
the reset test.

An event counts if its flag reaches the first synchroniser stage after the clock edge that raises
ready. In the routed logic at the slow corner (OpenSTA on the flow's routed parasitics, no derate, by a
script kept outside the repository),
ready leaves the logic 1.183 ns after the clock pin, the first stages are clocked 0.346 to 0.352 ns
after it, and a flag reaches them 0.346 to 0.354 ns after its own pin, against 0.500, 0.147 to 0.149
and 0.143 to 0.145 ns at the fast corner. With the row clock's 0.32 ns after the event pin (tdc at
ss_hot, above) and the stages' setup time of 0.194 to 0.197 ns, an event up to about 1.7 ns ahead of
ready can be taken at the slow corner. The datasheet gives 2 ns, and the bench holds that window.

Through the flow the qualified logic has 767 routed cells with 80 flip-flops and no route violation.
It keeps a setup slack of 0.130 ns at the slow corner and 0.751 ns at the fast corner, hold slack of
0.247 and 0.103 ns, and an alignment of 1.50 LSB (flow bench in the whole CI run of 509cbba, the same
figures as a make flow before it). In that run the tdc bench gave the same wake-up, codes and model
agreement at every corner as the run of 6b15927.

Size and power of the routed logic
----------------------------------

The plan counted about 300 cells for the control logic. Through the kit's flow the first clock-gated
RTL gave 2,139 cells, 120 flip-flops and 14,938 transistors (the netlist of the CI run). The power
bench under make logic-power at tt, on the record of the power bench, gave 0.762 mW for that netlist
as transistors (0.012 mW of it charging the logic's inputs) and 2.19 mW of active power, and the row
is listed as not met.

Where that power goes was estimated with OpenROAD's report_power at tt (typical Liberty, the routed
SPEF) on the switching activity of an Icarus simulation of the routed netlist with typical SDF delays
(flow/power.sh). The simulation is driven as the power bench's logic deck is (pd released at 1 ns,
lock at 2 ns, start and stop pairs 37.9 ns apart at 10 MHz) and recorded from 60 to 160 ns, which
holds one stop and one start. Clocks are left virtual there, because report_power gives every pin of
a clock network its clock's full rate and would clock the gated registers at 400 MHz.

.. list-table:: report_power at tt over one conversion period, in uW
   :header-rows: 1

   * - group
     - earlier netlist
     - rebuilt netlist
   * - free-running tree
     - 191 (8 cells)
     - 190 (8 cells)
   * - free-running flip-flops (counters, first stages)
     - 361 (12)
     - 321 (12)
   * - counter logic
     - 8
     - 5
   * - clock gates (latch and AND)
     - 118 (16 cells)
     - 139 (20 cells)
   * - gated clock tree
     - 65 (44)
     - 42 (34)
   * - gated registers
     - 190 (86)
     - 108 (53)
   * - capture registers
     - 57 (20)
     - 31 (12)
   * - encoders and subtractors
     - 138 (1,267 cells)
     - 84 (559 cells)
   * - repair buffers
     - 140 (630)
     - 17 (39)
   * - other logic
     - 22 (48)
     - 42 (60)
   * - total
     - 1,291
     - 979

For the earlier netlist report_power reads 1.29 mW where its transistor deck drew 0.762 mW, so these
figures run 1.69 times high and their shares are the useful part. In the earlier netlist the
free-running part (tree, 12 flip-flops, counter logic and the gates' latches) took 53%, the gated
registers with their tree 20% and the repair buffers 11%. The repair buffers were 67 input and 15
output port buffers, 144 buffers that the placement's repair put on 74 nets over the Liberty's fanout
limit of 8, and 141 that the setup repair added on the failing subtraction paths (the flow's logs).

The rebuilt netlist has 800 cells and 80 flip-flops. The same run reads 0.98 mW for it, which is
about 0.58 mW in the transistor deck's terms after the earlier netlist's ratio. This is an
estimate from report_power, and the logic has not been run as transistors. Most of it is the
free-running part (67%), the 12 flip-flops on the reference clock and the seven clock gates'
latches with the tree that drives them, against the plan's 0.22 mW.

As transistors in the power bench, the rebuilt netlist drew 0.587 mW in the whole CI run of b08a799,
and the same logic with the kit's integrated clock gates in place of the latch and AND (769 cells)
drew 0.577 mW in the whole CI run of 6b15927. No report_power estimate was made of the latter. With
each event qualified by ready (767 cells, 80 flip-flops) it drew 0.579 mW in the whole CI run of
509cbba.

Setup slack at the slow corner
------------------------------

The first routed logic missed setup by 0.855 ns at the slow corner (1.08 V, 125 C, 5% derate; make
flow on the logic of the CI run). The path ran from the start stamp register through the 10-bit
subtraction that orders a start and a stop of the same cycle, into the select of the stop's age
register, 3.2 ns of data in a 2.5 ns period. Synthesis against a shorter period did not shorten it,
and taking the order a cycle later left the subtractions at -0.571 ns.

The rebuilt logic takes its differences from registers that hold still for two cycles, with that
exception in the constraints, and the flow repairs setup and hold to 0.1 ns. Make flow gives
800 cells, 80 flip-flops and the seven clock gates' latches, 6,994 transistors as converted for the
power bench, and no route violation. At the fast corner setup slack is 0.656 ns and hold slack 0.107
ns. At the slow corner hold slack is 0.257 ns and every flip-flop's setup and recovery check keeps at
least 0.154 ns (the release of reset into count_b), but the flow reads a worst setup slack of 0.000 ns.
That figure is the clock gates' latches, which take their enables while transparent and borrow, and a
borrowing latch input reads zero slack. The gating checks that the enables then reach keep 0.78 ns or
more. Forbidding the borrowing (set_max_time_borrow 0 on the latches) left -0.019 ns on the start gate's
enable and gave 801 cells on an earlier cut, so it was not kept.

The clock gates are now the kit's integrated clock gate, sg13g2_lgcp_1, the same latch and AND in one
cell, which the flow times as a clock gating check of the enable against the rising clock edge, so no
input borrows. The RTL keeps the behavioural gate for simulation, and synthesis maps the gate to the
cell. Make flow of that logic (flow/run.sh in a fresh folder, then the flow bench on it, and the
same in the whole CI runs of aa13bbc and 6b15927) gives a
setup slack of 0.132 ns at the slow corner and 0.714 ns at the fast corner, hold slack 0.242 and 0.101
ns, no route violation, 769 routed cells with 79 flip-flops and 7 clock gates, and an alignment of
2.22 LSB. The kit's platform lists the cell as one the flow may not insert; the flow keeps an
instantiated one and does not resize it.

The routed counter lag is 0.37 to 0.40 ns at the slow corner and 0.16 to 0.17 ns at the fast corner,
within 1.7 LSB of the 0.27 ns that the benches apply, so COUNTER_LAG and PHASE_A = 3 stand. With the
kit's clock gates it is 0.41 and 0.18 ns, within 2.3 LSB.

Shorter bench records
---------------------

The mismatch samples first started from power-down with the control that a line-only search found as
its initial condition. The dump node then swung by 250 mV and the error still drifted by 2 ps over the
measured cycles (13.3 ps against 14.8 ps in the corner run at tt). A sample now starts awake from its
operating point at the searched control. The empty line's first comparison pumps the control up by
60 mV, and the error is within 0.3 ps of settled after 14 periods (14.93 ps, seed 3, latch offsets only).

In the whole CI run of commit b08a799, samples 1, 3 and 8 printed their phase error and then stopped
with "the start row clock never rose", so their DNL was not measured. In sample 1's record the start
row clock sat at 1.2 V from the first time point on. Without a pd release nothing clears the event
latches, and the operating point of those samples left the start channel's latch set. The awake
sample now opens with a 1 ns re-arm of both channels.

The tdc bench now times its conversions from ready through a ramp node that ready starts. Its first
run read the supply at -4.2 V before the 50 mV step, and ready never rose, because an ngspice B-source
pwl carries its end segments' slopes beyond its points. Flat points now close both ends. The XSPICE
flip-flop that samples ready held its output 1 ns late, because its output delay is rise_delay and
fall_delay, which default to 1 ns (clk_delay is not the output delay); both are now 1 ps. An adc_bridge
sees a crossing at the simulator's next step, so the conversions' origin lay 23.5 ps past its reference
edge in a test deck. The analysis takes the origin from the ramp, and the model's events carry the same
lateness.

The pump bench, released from power-down, had not settled its charge per cycle in three cycles. Started
awake, it stays within 0.2% from the sixth cycle on. Its loops first lost their vectors between runs,
because a let after a tran lands in that run's plot. Every loop vector is now made before the first run.

The power bench's logic deck first took its inputs from the analog record and so ran after it, 27 and
about 35 CPU minutes one after the other. It now takes them from a model run of the same stimulus on an
ideal line, whose codes the transistor logic must repeat, and the two decks run side by side.

Model agreement after ready
---------------------------

In the whole CI run of commit b08a799 the tdc bench printed no model agreement at tt and ss_hot. At tt
the model refused the loop gain that the bench took from its record, -0.43. The record's line error
approaches lock with an overshoot (+197 ps at 31.2 ns, then -75 ps at 38.7 ns, settling near -21 ps
before ready at 61.5 ns), and after ready it swings between -29 and -4 ps as the conversions' events
come. The bench takes its settled error from the four periods before the first conversion, which now
follow ready closely, so they lie in those swings. Taking the settled error from the periods before ready
instead, run on the CI run's own record, still gave -0.13, because the estimate's successive ratios
change sign on the overshoot, which a first-order loop does not have. At ss_hot the model coded 11 events
where the schedule has 10. Replayed on the CI run's record, the model's log shows ready at 38.9 ns, where
the transistors' rose at 91.5 ns, and a first code of 193 ahead of the ten that match the transistor
codes (9, 177, 345 and on). The model's first-order loop locks faster than the transistor loop's
slewing approach, so the early start at 30.37 ns reaches start-valid after the model's ready, and the
stop with no valid start is coded against it.

Both come from a model whose loop is one gain from the preset, where the transistor loop starts slowly
(its delay hardly follows the control near the supply: 8 to 25 ps a cycle for the first 10 cycles at
every corner of the CI run's tdc records) and then closes fast. The model now has a dead time,
hold_cycles, for which the line keeps its preset delay after release, and both benches fit it and the
gain to the record's acquisition: the gain is that of the final approach, from the last cycle beyond two
windows (156 ps) to the last entry into the one-element window, and the dead time puts the model's entry
on the record's cycle. Replayed on the four tdc records of the CI run of b08a799 with the changed
bench, the gains are 0.49, 0.21, 0.26 and 0.38 and the dead times 8.4, 17.8, 12.3 and 5.1 cycles at tt,
ss_hot, ss_cold and ff_cold; the model's ready comes 0 to 2.6 ns ahead of the transistors' (58.9, 88.9,
73.9 and 56.4 ns against 61.5, 91.5, 74.0 and 56.4 ns), the early start is ignored at every corner, and
model agreement reads 1 LSB at each. The dll records of the same run give gains of 0.48, 0.19, 0.28 and
0.38 for its model, which runs after its own ready. The dll row loop_gain keeps its small-signal
figure of the settled approach. In the whole CI runs of aa13bbc and 6b15927 the tdc bench printed a
model agreement of 1 LSB at all four corners, with the same model codes as the replay.

Stale flow results
------------------

A make flow of the rebuilt RTL in a folder that held the earlier flow's results read a setup slack of
-0.953 ns at the slow corner and warned that the constraints' start_b_odd and stop_b_odd registers were
not found. The routed netlist held 120 flip-flops and the earlier difference registers. The flow's make
had kept the earlier 1_synth.odb, whose date was older than the new synthesis netlist but which no
rule rebuilt, and floorplan read it. flow/run.sh now clears the work folder's results, logs, objects
and reports before it starts, and the same run then gave the 800 cells and 0.000 ns above.

Analog power
------------

A locked, event-free record at tt (a copy of the dll deck with each block's supply through its own 0 V
source, 80 to 100 ns, extracted array) put 846 uA in the array, 106 uA in the charge pump, 100 uA in
the bias block, 81 uA in the pfd and 50 uA in the clock input, 1.42 mW in all. Three cuts were taken in
turn.

Stopping the lock samplers at ready (phase detector) took the pfd from 81.2 to 49.7 uA in that record,
measured again from 110 to 130 ns after the dll bench's stop at 100 ns, and the array from 846.5 to
836.9 uA. The record then drew 1.366 mW, 53 uW less. The cause of the array's share was not isolated.

The bias block and the pump were cut together, and no cut is kept.

* The bias replica at 0.3 of the element, the pump's mirrors at an eighth of its sources' current with
  the sources' finger widths (the reference PMOS at 0.58 um, where 0.5 um lost 14% of Icp to the narrow
  device), and the dump holder at half its current with its diode at 0.95 um, which centres dump on
  vctrl at lock and at 0.6 V (cp bench at tt, diodes of 0.9, 1.0 and 1.1 um in decks run by hand). At
  tt the cp bench read Icp 40.1 uA (39.4 before), UP against DN at lock 0.46% (0.56%), the pump's
  supply 63.8 uA (88.3) and the bias block's 49.1 uA (86.6). The dll bench then gave a loop gain of
  0.214 at ss_hot (0.295 before) and 0.119 at the crossing of fast transistors, 105 C and 1.08 V, with
  23.6 ps of phase error there. The ss_hot run stopped on a fault of the bench's own after printing
  those figures, and its lock window was not read.
* The same pump with the bias block as before and the trimmed main pair below: 0.174 at ss_hot (phase
  error 6.9 ps) and 0.110 at the crossing, with 30.3 ps of phase error and the dump 29.9 mV above vctrl.

Four dll runs at the crossing separate the causes, each with the samplers stopped at 100 ns. The
earlier pump and element gave a loop gain of 0.147, a phase error of 19.4 ps and a dump offset of
11.0 mV, the cut pump alone 0.102, 28.2 ps and 28.2 mV, and the trimmed element alone 0.130, 21.0 ps and
12.0 mV, with the lock at 99.2 ns against 84.3 ns. A fifth run with no stop gave 0.159 and 19.9 ps. Its
approach is the same as with the stop, since the stop comes at 100 ns and the lock at 84.25 ns in both,
so the stop moves only the settled error that the loop gain estimate subtracts, by 0.5 ps, and with it
the estimate. The pump's loss goes with its dump offset and not with Icp, which the cp bench at the crossing
put 12% higher with the cut pump (dump 24.7 mV above vctrl against 14.0 mV). The first cut's smaller bias replica
was not run apart from its pump. A quarter-size replica had taken ss_hot from 0.30 to 0.187 before.

The element's main pair trimmed to 3 and 1.8 um, drawn and extracted, gave 69.2 ps at ss_hot and
71.0 ps at ss_cold at the fastest control (array configuration, which passed DRC, LVS, its row and its
planted fault, with the first cut's bias block drawn beside it), inside the plan's 74 ps. The tap wiring was not redrawn, and the extracted tap sides
carried 7.85 and 6.54 fF. The line bench with its 5 fF estimate gave tune_fast 41.3, 66.3, 67.6 and
28.4 ps at tt, ss_hot, ss_cold and ff_cold, tune_slow above 3 ns and held_shift_lock 0.25 to 0.36%, and
the held shift at the worst control rose to 0.83% at ff_cold (0.58% before) and 1.09 to 1.22% at the
other corners. With the samplers stopped, the dll bench gave phase errors of 15.6, 4.2, 23.4 and
20.5 ps at tt, ss_hot, ss_cold and ff_cold, and loop gains of 0.174, 0.173, 0.262 and 0.165. The
power bench at tt gave 1.290 mW of analog power (1.43 mW before). The ss_cold error is past the 23 ps
row, and the trim is its cause: with the earlier element and the stop the same corner read 20.5 ps and
a loop gain of 0.290, and with the trim and no stop 23.2 ps. The trim was therefore not kept. It needs
the lighter tap wiring first, which was not drawn.

What is kept is the sampler stop. The analog power of that design has no power bench run. Its locked,
event-free record reads 1.366 mW, and its dll runs read a phase error of 20.5 ps and a loop gain of
0.290 at ss_cold and 19.4 ps and 0.147 at the crossing.

Measurements
------------

The dll bench first took each tap's edge as the first one after the line-input edge. With the line a few
ps slower than one period, tap 31's edge of the previous period came just after the input edge, and the
wrap bin read 32 LSB. Each tap's edge was then the one nearest its nominal place. That failed on the
planted charge pump fault, where the line ran 1.6 ns longer than one period at the end of the record
(dll at tt on the patched copy): no tap 12 edge lay within a quarter period of its nominal place, the
bench stopped, and no model figure was printed. Each tap's edge is now the first one after the previous
tap's edge, starting from the line-input edge, which follows the edge along the line at any delay. On the
unpatched tt record it reads the same edges, and every figure of the bench is unchanged.

The loop gain was first the median ratio of successive errors between 30 and 600 ps. At ss_hot that range
lies on the slow start of the lock, where the line's gain per volt is low, and it read 0.03. It is now
taken on the deviation from the settled error, between 5 and 200 ps, which is the small-signal gain near
lock that the row means.

The raw-file test cases were first named .raw, which .gitignore drops, so the tests passed here and failed
in a clean clone. They are now text files.

Counter select offset
---------------------

The first model run from the dll bench at tt read an INL of 3.01 LSB and a precision of 647 ps. The
logic was built with PHASE_A = 8 (its default), but the logic clock measured in the same record rose
200 ps before tap 0's code edge, 2.6 LSB before it, so the select was 10.6 LSB from the counter's change
against the 8 LSB that it allows. The tdc bench had compiled the logic with PHASE_A = 0, so the transistor
codes and the model's codes had used different select settings. There is now one value. The routed
logic's counter lag (counter a's change after the clock pin less the flags' delay to the capture
registers, 0.27 ns between the slow and fast corners) is applied to the clock at the logic boundary of the
tdc, power and pd benches and to the model's clock offset, and PHASE_A is that lag in whole LSB (3). The
flow bench holds the routed lag within 4 LSB of it at both corners (row alignment).

Jitter run in mismatch samples
------------------------------

In the whole CI run of the model (commit 8395fbb) the dll bench stopped in mismatch samples 1 and 2 at
tt. The jitter estimate holds the element's taps at their crossing by forcing currents found in a
separate operating-point run, and checks that the noise run lands there within 2 mV. In those two
samples it landed 3.1 mV and 46.6 mV from the crossing (jitter_noise.log of each run), so the bench
exited and voided the phase error and DNL of those samples, which the mismatch rows judge. The cause of
the shift was not found. The dll bench now reports the jitter and the model's figures as not measured
when the jitter run fails, and keeps its transistor figures. No row judges the jitter or the model in
the mismatch samples; at a corner the missing figures fail the INL and precision rows. A run of the
changed bench at tt with samples 1 and 2 (signoff sim) met the same misses of the crossing and printed
every transistor figure, the same as in the CI run.

Static phase error with fine steps
----------------------------------

The dll bench first ran with a 20 ps maximum step, as the tdc, power and pd benches still do. The
same bench at ff_cold (signoff sim, circuit of 509cbba, extracted array) read a static phase error of
17.7 ps with 20 ps steps, 24.95 ps with 10 ps, 27.33 ps with 5 ps and 27.60 ps with 2.5 ps, and a
loop gain of 0.254, 0.458, 0.513 and 0.487. The control at lock moved by 0.5 mV between them, so
the coarse step changed the line's own edges, not the loop. The bench now steps at most 5 ps, which
costs 28.9 CPU minutes at ff_cold where 20 ps took about 15. With 5 ps steps the same circuit read
34.1 ps fast at 1.32 V and 105 C (loop gain 0.160, DNL 0.43 LSB, and no lock time, since the error
never came within 23 ps) and 17.0 ps at ss_cold. That crossing is now judged by the rows
phase_error_hot and dnl_hot.

The error comes from the pfd and the pump. A deck of the two alone, kept outside the repository,
holds vctrl at the dll bench's lock control, shapes both inputs through three elements, steps at
most 4 ps and finds the feedback skew at which the pump's net charge per cycle is zero. It
gave fb 22.0 ps ahead of the reference at ff_cold, 9.6 ps ahead at tt, 2.3 ps ahead at ss_hot,
21.4 ps behind at ss_cold and 30.7 ps ahead fast at 1.32 V and 105 C. Three terms show in that deck.
The deck's figures at that crossing below were taken at 0.52 V of control, where its lock control is
0.457 V.

- The dump offset. With dump held at vctrl by a source the same deck gave fb 17.3, 8.6, 7.2 and 9.0
  ps ahead at ff_cold, tt, ss_hot and the crossing, and 16.5 ps behind at ss_cold.
- UP against DN at the lock control, +3.2% at ff_cold and -4.85% at ss_cold (dc, both legs on), over
  an overlap of 94 and 232 ps. With an ideal amplifier also setting pbias so that a quarter-scale leg
  meets at vctrl, the deck gave fb 9.7, 11.7 and 1.8 ps ahead at ff_cold, tt and the fast hot crossing,
  6.6 ps behind at ss_hot and 7.0 ps ahead at ss_cold.
- The switch timing. up rises 16.7 ps before upb falls at ff_cold (24.5 ps at tt, 38.6 ps at
  ss_cold), so both UP switches are open for a moment and the source's drain node charges, and dnb
  falls as dn rises, where both NMOS switches are below threshold. With dump held ideally at ff_cold,
  UP delivered 4.48 fC a cycle and DN 3.13 fC at DC currents of 47.3 and 45.8 uA, as if UP acted for
  95 ps and DN for 68 ps on pulses of about 92 ps at the switch gates.

One attempt was built and run in the dll bench. The pump took a quarter-scale leg of both sources
with its switches on, and a pair that moved a tenth of pbias's current until that leg met vctrl, with
0.5 pF on its sense node. A single-stage follower (5 uA at tt) held dump at vctrl in place of the
diode, a PMOS from dump to vss with its gate on vctrl caught acquisition, and 1.4/0.13 um of NMOS gate
on each reference input of the pfd centred the rest. The open-loop deck then read 6.0 ps ahead at
ff_cold, 0.3 ps behind at tt, 12.3 ps behind at ss_cold, 1.4 ps ahead at ss_hot and 5.5 ps ahead at
the crossing. In the dll bench (5 ps steps) the loop gain fell to 0.052 at tt and 0.106 at the
crossing, the lock took 106.7 and 116.7 ns against 44 ns before, and the error had not settled
(9.5 and 8.4 ps of spread over the measured cycles). In the tt record dump stood 617 mV below vctrl
at 20 ns, 277 mV above it at 80 ns and still 134 mV above it at 100 ns. Which of the two loops held
dump away so long was not separated. The other three corners were stopped before their end, and the
attempt was not kept.

A second attempt added no loop. The up source and its diode were made 3 um long (144 and 36 um
wide), which brings UP within 2.5% of DN at the lock control from ss_cold to ff_cold (dc, as above,
-2.35% at ss_cold and +2.43% at ff_cold), a 20/5 um PMOS gate from pbias to vdd served as a capacitor, and 0.6/0.13 um of
NMOS gate loaded each reference input of the pfd. The open-loop deck read 5.9 ps ahead at ff_cold,
12.5 ps ahead at the crossing (at 0.457 V), 8.7 ps behind at tt and ss_hot and 16.4 ps behind at ss_cold. The
eight tt mismatch samples of the dll bench, which start awake at their lock control, read 0.5 to
9.4 ps with DNL at most 0.19 LSB (seven samples; the eighth was stopped). From power-down release
the loop never locked at ss_cold or ss_hot: at ss_cold vctrl fell through the lock control (0.72 V)
to 0.16 V by 135 ns and dump stood at 0.61 V, and the error read 15.8 ns. pbias now carries about
ten times the gate area it had, which xn2's current charges from vdd after release, but pbias was
not saved, so this was not shown. The tt, ff_cold and crossing runs were stopped before their end,
and the attempt was not kept.

Two decks kept outside the repository, on the schematics, then separated the causes. The first is the open-loop deck
above with the control held at each corner's dll lock control (0.5845 V at tt, 0.658 V at ss_hot,
0.723 V at ss_cold, 0.5455 V at ff_cold and 0.457 V at the crossing). The second holds the pump and
the bias alone, with both legs on dump and the control held at those values, and releases them from
power-down; it records pbias, nbias and dump. With the first pump pbias came within 50 mV of its
final value 13 to 34 ns after release at tt, ss_hot, ss_cold, ff_cold and the crossing; with the
second attempt's 3 um mirrors and gate capacitor it took 77 to 115 ns. That fits the second attempt's
loss of the loop at ss_cold and ss_hot, where the control fell far below lock; its closed-loop records
did not save pbias. The same decks showed two further terms. A weaker upb pull-down (xupn) delays
the vctrl switch of the UP leg: from 0.8 to 0.5 um it moved the zero-charge skew 12 to 15 ps toward a
longer line, nearly alike at every corner. And nbias took 24 to 74 ns to come within 10 mV after
release with the first pump.

A third attempt was built and run in the dll bench (5 ps steps, extracted array, signoff sim). The up
source and its diode were made 1.5 um long and equal (72 um wide each), so that the diode carries the
whole up current, with xn2 at 11.82 um; the reference into nbias was doubled (xpr 2 um, xpe 3 um, xnf
6 um), leaving the UP and DN currents where they were; xupn in the pfd was 0.5 um; and each
reference input of the pfd carried 1/0.13 um of NMOS gate. The open-loop deck read 0.1 ps ahead at
tt, 0.5 and 2.1 ps behind at ss_hot and ss_cold, and 4.7 and 5.6 ps ahead at ff_cold and the crossing.
In the dll bench the four corners and the crossing met every row of the bench: phase error 11.4, 6.7,
6.7, 13.6 and 13.3 ps at tt, ss_hot, ss_cold, ff_cold and the crossing, loop gain 0.374, 0.322,
0.337, 0.160 and 0.291, lock 39.2, 66.8, 46.8, 39.2 and 51.7 ns, DNL at most 0.17 LSB. Seven of the
eight tt mismatch samples read 0.3 to 19.4 ps with DNL at most 0.36 LSB. Sample 1 starts awake at
0.581 V. With the present pump its first cycle took the control up to 0.642 V, as this pump's first
cycle did in samples 2, 3 and 5 (0.646 to 0.656 V); with this pump sample 1 went down to 0.509 V.
From there it rang with a period of about eight reference cycles and had not settled at the end of
its record: the error swung from +1607 ps to -952 ps and was still 75 ps at 66 ns, so its figures read 2484 ps and 32.5 LSB and fail the mismatch rows, the DNL row among them,
which the present pump meets. The cp bench (schematic) read UP against DN at lock 11.7% at tt, 12.9% at ss_cold
and 15.9% at ff_cold, against 0.6 to 3.9% with the present pump, and 60 to 104% over the control
range; the zero-charge skew stayed within 6 ps of zero all the same, the timing terms above
offsetting that mismatch at the lock point. The attempt was not kept.

Two intermediate steps on the way to it were run in the dll bench at the four corners and the crossing. With 2 um
mirrors, the diode at half the up current, xupn at 0.5 um and the first reference, the phase error was
6.0, 0.7, 1.5, 12.1 and 13.6 ps, but the loop gain read 0.107 at tt and 0.047 at ff_cold: after the
first approach the error kept creeping, at tt by 12 ps over the 70 ns from 60 ns to the end, as dump
came down toward vctrl, and at ff_cold the approach rang with a period of four to five cycles. With
the reference doubled as well the loop gain read 0.144 at tt and 0.589 at ff_cold. A record of that
circuit at tt with pbias and nbias saved shows why: vbp starts at 0 V after release, so
xpr drives nbias to 0.95 V during acquisition, against 0.62 V settled, and nbias then falls with a time
constant of about 12 ns; pbias, low while nbias is high, rises after it with a time constant of about
17 ns, so UP exceeds DN for tens of nanoseconds after lock. The third attempt's faster pbias halved
that creep at tt (11 ps from 51 ns to the end, against 25 ps).

After three recorded attempts the phase error rows at ff_cold and at the crossing, the loop gain at
ff_cold and the phase error of the mismatch samples are pending. The third attempt met the corners;
what it left open is the pump bias's settling beside the loop and the loop's damping in every sample.
