Macro bench counters at an unknown level
========================================

The tester's hold-error count was cleared only by a falling edge of RST_N. In
an Icarus run with RST_N low from time zero no such edge came, and the count
stayed unknown through the whole run. The d_cosim output bridge drives an
unknown bit at half the supply, which the deck read as 0 against its 0.6 V
threshold, so a broken counter would have reported no errors.

The count now starts at zero and follows the reset level. The deck reads each
counter bit against 25% and 75% of the supply, and counts every due read as a
wrong word when a bit lies between them. FINISHED is compared at 0.9 V, because
an unknown level reaches 0.66 V at 1.32 V and would stop the run at once.
