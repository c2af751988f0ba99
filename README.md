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

Every figure below is from the schematic (no layout is drawn yet), from one whole CI run of
`signoff run signoff/puftick.toml` on 2026-12-20, repeated with identical figures by a second whole
CI run of the commit that added the codes and function rows to signoff/pending, at the
corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C). The mismatch figure is the worst of eight fixed-seed samples at tt. Rows that
are not met are listed in signoff/pending, and the figures that the model, the logic netlist and the
layout will give are not printed yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DLL static phase error (dll) | 23 ps | 14.2 | 7.4 | 16.5 | 25.3, not met |
| fine-code DNL, worst bin (dll) | 0.5 LSB | 0.29 | 0.39 | 0.10 | 0.42 |
| DNL over mismatch, worst of 8 samples (dll) | 0.5 LSB | 0.43 | | | |
| wake-up, pd release to ready (tdc) | 500 ns | 69 | 112 | 92 | 62 |
| first code after ready (tdc) | 1 LSB | 0 | 1 | 0 | 0 |
| eight codes against the ideal quantiser (tdc) | 1 LSB | 1 | 2, not met | 0 | 1 |
| conversions missing or more than 1 LSB off (tdc) | 0 | 0 | 1, not met | 0 | 0 |
| code shift under a 50 mV supply step (tdc, stretch) | 1 LSB | 0 | 1 | 1 | 0 |
| loop gain per cycle (dll) | 0.5 | 0.40 | 0.18 | 0.29 | 0.36 |
| element delay, fastest control (line) | 78.125 ps max | 42.5 | 68.6 | 70.1 | 29.0 |
| element delay, slowest control (line) | 78.125 ps min | 3,425 | 3,705 | 432,471 | 2,873 |
| element delay change with both latches held, worst control (line, project row) | 0.8% | 1.66 | 1.64 | 1.90 | 1.48 |
| power-down current (pd) | 0.5 uA | 0.045 | | | |
| power-down current at 105 C (pd, stretch) | 2 uA | | | | 2.90, not met |
| analog power, locked, 10 MHz conversions (power) | | 0.84 mW | | | |

The main function at the typical corner (function_tt) is met: the tdc bench converts all ten intervals
within 1 LSB of the ideal quantiser, ignores a start before ready and gives no code for a stop without a
valid start. The first run ended SIGNOFF FAIL only on the codes and function rows at ss_hot, which were
then added to signoff/pending, and the second ended SIGNOFF OPEN. Neither verdict is a sign-off.

The held-shift row of the design review is not met at any corner. It is worst at the slowest control
(0.30 V, where an element takes 3.4 ns), and 0.5% at the fastest.

The analog power leaves out the logic, whose transistor netlist is not simulated yet, so the active
power row (1.5 mW) is pending. The power-down current leaves out the logic's leakage for the same
reason.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make tdc` | runs the whole macro at the typical corner from power-down release and prints its codes |
| `make test` | passes the tests: the measurement code (pytest) and the control logic (Icarus) |

`bash .ci/run` runs what CI runs: the tests, then `signoff run` on each configuration in signoff/, then
prints the open items of signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at every corner of signoff/puftick.limits.toml, an unchanged copy of the locked limits, and
holds each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason, and is not a sign-off.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the control logic in d_cosim and its test |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2_stdcell |
| signoff | sign-off of every row |
| Python 3 with pytest | bench scripts and their tests |

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, the array netlist and the top |
| rtl/ | control logic and its d_cosim wrapper |
| benches/ | the benches run by signoff and their measurement code |
| scripts/ | the array netlist generator |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tests of the measurement code and the control logic, with their inputs in tests/cases/ |
| doc/ | design review, design notes and simulation cost |
