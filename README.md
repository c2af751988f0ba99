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

RESULTS_TABLE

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
