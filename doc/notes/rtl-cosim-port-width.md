# Logic co-simulation: ngspice hangs on an output vector over 32 bits

## What was seen

A probe module with one 35-bit output vector under d_cosim (Icarus, simulation="ivlng") never finished a 40 ns transient that takes under a second with a 32-bit vector. It was stopped after 120 s with no output past the operating point.

## Cause

The Icarus shim exchanges each port's value as a single 32-bit word and builds its bit mask with a 32-bit shift, so the loop over the changed bits of a wider port never ends. The Verilator shim has the same 32-bit shifts. dorilo_ctrl has 35 output bits.

## Fix

The wrapper dorilo_ctrl_cosim packs the outputs into two vectors: 32 bits for everything that drives an analog block, then 3 status flags (locked, ratio_error, fine_limit). A second probe with a 32-bit and a 3-bit vector confirmed that the shim numbers the d_cosim bits MSB first, port by port in the order of declaration, so output bit 32 of the deck is the MSB of the second vector. The testbench test_cosim_order checks the order that the deck uses.

Under Verilator (`ngspice vlnggen`) the ports may be reordered, so a Verilator build of the wrapper must check the order of the two output vectors in the generated port list.
