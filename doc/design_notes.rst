Design notes
============

Each note records a design failure met while building the macro, with its cause and its fix.

Control logic boundary
----------------------

d_cosim with Icarus dropped every input when the logic was wrapped with one 70-bit input vector: the
logic saw unknown inputs and ready never rose. Its Icarus interface serves ports of at most 32 bits.
The wrapper now takes the inputs as three ports (a 6-bit control port and the two 32-bit thermometer
words), each listed most significant bit first.

An adc_bridge with in_low below in_high hands an unknown level to the logic while an input crosses the
band, and Verilog counts both the 0 to x and the x to 1 steps as rising edges, so one reference edge
clocked the counters twice. The bridge now has a single threshold at half the supply.
