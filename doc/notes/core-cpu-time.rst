Macro run too slow for CI
=========================

Ten cycles of the transistor core at tt_1v20_25c first took 631 s of CPU for 12 cycles (53 s a cycle) on one
core, with a 50 ps step limit and Gear integration at reltol 1e-4, which would have put a 150-cycle macro run at
about 130 minutes.

Trapezoidal integration at reltol 1e-3 with KLU and a 20 ps step cap agreed with the Gear settings within 4 ps on
the delay-line bench at tt and ss, and brought the core to 16 s to 19 s of CPU a cycle. The macro bench now runs
in CI at every corner, and the run stops once the tester has finished.
