Macro run too slow for CI
=========================

Ten cycles of the transistor core at tt_1v20_25c took 631 s of CPU for 12 cycles (53 s a cycle) on one core,
with a 50 ps step limit and Gear integration. A 150-cycle macro run would take about 130 minutes, against 25
planned. The macro bench is kept out of the sign-off run and its rows stay pending until the run is faster.
