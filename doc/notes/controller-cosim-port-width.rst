Controller cosimulation port width
==================================

The first cosimulation top had one 41-bit input vector and one 68-bit output
vector. Under Icarus, d_cosim delivered scrambled bits: inputs appeared on the
wrong bits and most outputs never reached SPICE. The Icarus shim of ngspice
holds each port value in one 32-bit word, so any port wider than 32 bits is
corrupted.

The top module now splits each vector into ports of 32 bits or fewer
(41 = 32 + 9 inputs, and 77 = 32 + 32 + 13 outputs since the core reset and the read count were added). The shim stacks ports in
declaration order with the most significant bit first, so the node lists of the
d_cosim instance did not change.
