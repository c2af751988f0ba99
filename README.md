# puftick

puftick is a 10-bit time-to-digital converter hard macro with a 78.125 ps LSB over 80 ns, on IHP SG13G2
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C, untrimmed). It times photon arrivals for a wearable
time-domain near-infrared oximeter.

A 400 MHz reference runs through a differential line of 32 identical elements. A delay-locked loop holds
the line delay at one reference period, so each element adds 78.125 ps. Each element is two
current-starved inverters driven in opposite phase with two small cross-coupled inverters holding the
phases apart, after the interpolator of "A 32 x 128 SPAD-257 TDC Receiver IC for Pulsed TOF Solid-State
3-D Imaging" (IEEE JSSC, 2020, section II.B). An event fires one sense-amplifier latch per tap, and the 32
decisions form a circular thermometer code whose rising front is the fine code. Two 5-bit counters on
opposite reference edges give the coarse code, and the output is stop minus start modulo 1024.

```
 clk_ref ─► clkin ──ref_p/ref_n──► array: 32 elements ──fb──► pfd ─up/dn─► cp ──vctrl──► bias
  (50 Ω)     │                      │ dummy ─refd──────────────►│            │ cap_cmim   │ vbn vbp
             └─clk_logic──► ctrl (SystemVerilog) ◄──lock_a/b────┘            └──────────► array
 start ─► evin ─row_start─► array start row (32 latches) ─therm_start[31:0]─► ctrl ──► code[9:0] valid over
 stop  ─► evin ─row_stop──► array stop row  (32 latches) ─therm_stop[31:0]──► ctrl ──► ready
 pd ──► clkin, bias, cp, pfd, evin, ctrl
```

## Results

The figures below are from the whole CI run of commit 73d803e (`bash .ci/run` on a clean clone with an
empty HOME and the locked files beside it) on 2026-12-22, at the corners of the locked limits: tt
(1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), except
where a row names another run. The dll, tdc, power and pd figures are from the extracted array
(capacitance only) with every other analog block as a schematic, and the power and pd benches add the
routed logic as transistors. The line, cp, pump and latch figures are from schematic cells. INL and
precision are from the real-number model with each corner's block figures. doc/datasheet.rst has every
figure by corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DLL static phase error (dll, extracted) | 23 ps | 16.0 | 3.0 | 17.0 | 27.3, not met |
| phase error fast at 1.32 V and 105 C (dll, extracted, project row) | 23 ps | | | | 34.1, not met |
| phase error over mismatch, worst of 8 samples (dll, extracted, project row) | 23 ps | 29.0 (sample 2) and 27.4 (sample 5), not met | | | |
| fine-code DNL, worst bin (dll, extracted) | 0.5 LSB | 0.19 | 0.06 | 0.21 | 0.34 |
| DNL fast at 1.32 V and 105 C (dll, extracted, project row) | 0.5 LSB | | | | 0.43 |
| DNL over mismatch, worst of 8 samples (dll, extracted) | 0.5 LSB | 0.44 | | | |
| INL over 80 ns (dll, model) | 1 LSB | 0.17 | 0.05 | 0.19 | 0.31 |
| single-shot precision (dll, model) | 40 ps | 32.1 | 32.2 | 32.3 | 32.2 |
| wake-up, pd release to ready (tdc, extracted) | 500 ns | 59 | 90 | 72 | 54 |
| first code after ready (tdc, extracted) | 1 LSB | 0 | 0 | 1 | 0 |
| eight codes against the ideal quantiser (tdc, extracted) | 1 LSB | 1 | 1 | 1 | 1 |
| conversions missing or more than 1 LSB off (tdc, extracted) | 0 | 0 | 0 | 0 | 0 |
| model codes against transistor codes (tdc, model and extracted) | 1 LSB | 1 | 1 | 1 | 1 |
| code shift under a 50 mV supply step (tdc, extracted, stretch) | 1 LSB | 1 | 0 | 1 | 1 |
| loop gain per cycle (dll, extracted) | 0.15 to 0.5 | 0.21 | 0.36 | 0.36 | 0.51, not met |
| element delay, fastest control (array configuration, extracted) | 78.125 ps max | | 65.6 | 67.3 | |
| element delay, fastest control (line, schematic) | 78.125 ps max | 40.0 | 64.3 | 65.8 | 27.8 |
| held shift, worst control (line, project row) | 0.8% | 0.96 | 0.99 | 1.07 | 0.58; three not met |
| charge pump UP against DN over the control range (cp, project row) | 2.3% | 23.1 | 19.5 | 24.7 | 27.5, all not met |
| INL on an ideal line with the pfd and pump's static error (pump, model, project row) | 1 LSB | 0.15 | 0.05 | 0.10 | 0.35 |
| analog power, locked, 10 MHz conversions (power, extracted) | | 1.383 mW | | | |
| routed logic power, same conversions (power, logic as transistors) | | 0.579 mW | | | |
| active power (power) | 1.5 mW | 1.962, not met | | | |
| power-down current (pd, extracted and routed logic) | 0.5 uA | 0.178 | | | |
| power-down current at 105 C (pd, stretch) | 2 uA | | | | 14.2, not met |
| logic bench failures and unknown outputs after reset (logic) | 0 | 0 and 0 | | | |
| start and stop pairs across ready's rise, failures (logic, model in Icarus, project row) | 0 | 0 | | | |
| routed logic: violations, setup and hold slack (flow) | 0, 0 ns, 0 ns | 0, 0.130, 0.103 | | | |
| counters' change against the counter lag (flow, project row) | 4 LSB | 1.50 | | | |

The main function holds at every corner on the extracted array: the tdc bench converts all ten
intervals within 1 LSB of an ideal quantiser whose zero is the converter's own code edge, ignores a
start before ready and gives no code for a stop without a valid start, and the model given the same
record's block figures codes the same intervals within 1 LSB of the transistors. The model's loop now
holds its preset for a dead time after release and then closes with the gain of the record's final
approach, both fitted to the record's acquisition, so its ready comes 0 to 2.6 ns ahead of the
transistors' (design notes, model agreement after ready). The array's configuration ended SIGNOFF PASS and
the macro's SIGNOFF OPEN: every row that failed is on signoff/pending, and all three planted faults of
the macro and the array's layout fault were caught. The run's wall time and CPU time are in
doc/simulation_cost.rst.

The control logic is synthesised by Yosys (flow/synth.tcl) and placed and routed by the kit's stock
OpenROAD flow (flow/run.sh) at 400 MHz with the slow and fast corners and a 5% derate. It has 767 cells
with 80 flip-flops and seven of the kit's integrated clock gates, routes with no violation, and keeps
0.130 ns of setup slack and 0.103 ns of hold slack, within the 0.1 ns margin that the plan holds (design
notes, setup slack at the slow corner). The routed logic, 6,934 transistors, is simulated as transistors
in the pd bench and, beside the analog deck on the model's record of its inputs, in the power bench.
There, at tt, the logic drew 0.579 mW and the macro 1.962 mW against the active power row of 1.5 mW
(design notes, size and power of the routed logic, and analog power). Each event counts only if ready had
risen before its flag was first sampled, so an event 2 ns or more before ready is ignored, and the logic
bench sweeps start and stop pairs across ready's rise (design notes, events around ready's rise).

The dll bench steps at most 5 ps, where halving the step moves the phase error by less than 1 ps; with
20 ps steps it had read 9.6 ps less at ff_cold. At that step the static phase error misses its row at
ff_cold (27.3 ps) and fast at 1.32 V and 105 C (34.1 ps), and the loop gain at ff_cold reads 0.51
against 0.5. The error is the pfd and the pump's own offset at the lock point, from the dump offset,
UP against DN at the lock control and the switch timing of the two legs. Two attempts at it were built
and not kept (design notes, static phase error with fine steps).

The array is drawn (layout/array.py, 270.5 x 54.0 um, 36 columns) and so is the bias block
(layout/bias.py, 31.5 x 16.7 um). Both pass DRC and LVS through signoff/puftick_array.toml, which
extracts them with capacitance only (1,780 transistors in the array, one for each drawn finger) and
judges the extracted element delay at the fastest control. Every macro bench (dll, tdc, power, pd)
simulates the extracted array; the block benches keep schematic cells, the line bench with 5 fF of
wire on each tap side.

Four planted faults are patches that signoff applies to a copy: one start latch drawn on the wrong tap
(tests/faults/start_latch_wrong_tap.patch), caught by LVS; one starving NMOS of the element at minimum
width (tests/faults/element_starve_min.patch), caught by tune_fast in the line bench; the charge pump's
DN source at twice the UP's width (tests/faults/cp_dn_double.patch), caught by the model's INL in the
dll bench; and the coarse select on the inverted top bit (tests/faults/coarse_select_inverted.patch),
caught by the logic bench.

![array layout](doc/array_layout.png)

The datasheet (doc/datasheet.rst) describes the macro's pins, operation and characteristics.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make tdc` | draws the array and bias block, then runs the whole macro on the extracted array at the typical corner from power-down release and prints its codes |
| `make test` | passes the tests: the measurement code (pytest) and the control logic (Icarus) |

`bash .ci/run` runs what CI runs: the layout scripts, then `signoff run` on each configuration in
signoff/ (both at once) beside the tests and the logic through the OpenROAD flow (`make flow`), then
prints the open items of signoff/pending. `make datasheet SPEC=FOLDER` writes the datasheet's tables and plots from
the run folders of a whole `signoff run`. `make powerup` runs the power-up record behind the datasheet's
pd hold at ss_hot (about 31 minutes), from its own configuration in benches/; CI does not run it.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at every corner of signoff/puftick.limits.toml, an unchanged copy of the locked limits, and
holds each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason, and is not a sign-off.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the control logic in d_cosim, the real-number model, the logic bench and the RTL test |
| Yosys and OpenROAD-flow-scripts (FLOW_HOME) | the control logic from RTL to a routed sg13g2_stdcell netlist |
| matplotlib (PyPI) | the datasheet's plots |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2_stdcell |
| signoff | sign-off of every row |
| Python 3 with pytest | bench scripts and their tests |
| KLayout (Python module), Magic and netgen | the array and bias layouts, their DRC, LVS and extraction through signoff |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, the array netlist and the top |
| rtl/ | control logic and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model around the control logic |
| flow/ | the OpenROAD flow script, its settings, constraints and corner reports |
| benches/ | the benches run by signoff, the power-up bench's configuration, and their measurement code |
| scripts/ | the array netlist generator, the routed logic's SPICE writer and the datasheet's tables and plots |
| layout/ | the array's and the bias block's layout scripts, which write their GDS and LVS netlists into build/ |
| signoff/ | the two configurations (the macro's benches, the drawn array), locked limits and the pending list |
| tests/ | tests of the measurement code and the control logic, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design notes and simulation cost |
