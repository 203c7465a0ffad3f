Controller testbench unknown check
==================================

The testbench flagged unknown controller outputs although every printed bit was
0 or 1. Icarus 13 returns 1 from $isunknown applied to a concatenation of
defined signals. The check now reduces the concatenation with XOR and compares
the result with x using the case equality operator.
