Split supplies stopped at the first timepoint
=============================================

The first run of the power-by-block bench fed each consumer of the split core through a 0 V source from the
bench supply. ngspice stopped at the initial timepoint with "Timestep too small" on the clock driver's inner
node, both with uic and from an operating point, and with and without KLU. The same deck with the unsplit core
ran, and so did the split core with a 1 mohm resistor in place of each 0 V source. The bench therefore senses
each consumer's current through a 1 mohm resistor, which drops less than 50 uV at the core's peak current. The
cause inside ngspice was not found.
