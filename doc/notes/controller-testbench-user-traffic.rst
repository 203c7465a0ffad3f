Idle user port in the controller testbench
==========================================

The testbench case for the user port was meant to drive user writes to word 7 throughout calibration. Its loop
ran while CAL_DONE was low, and it started in the same time step as the reset, while CAL_DONE of the previous
case was still high, so the loop ended at once and the user port stayed idle. This was found when a check of the
first access after CAL_DONE read EN low. The loop now waits for CAL_DONE to fall. With the traffic running,
the write launched on the falling edge that raises CAL_DONE is accepted and lands in word 7, so the check that
every word holds 0xFFFF now reads a copy of the memory taken when CAL_DONE rises.
