Unknown DOUT bit at a capture
=============================

An unknown DOUT bit captured during a check made the compare unknown, so ``failed`` and then CAL_PASS became
unknown at the end of the code-3 march instead of 0. The compare now uses the case inequality, which counts an
unknown bit as a mismatch in simulation and is a plain inequality for synthesis (Yosys with the slang front end
reads it without a warning). Two cases of the controller testbench drive one bit unknown, at every code and at
the last read of the code-3 march only. Both end with CAL_PASS 0 at code 3, and both failed on the earlier RTL
with CAL_PASS x.
