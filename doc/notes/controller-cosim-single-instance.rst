Controller cosimulation single instance
=======================================

A scratch test placed a stand-in memory in a second d_cosim instance beside the
controller. ngspice refused it with "This VVP simulation has already run and
can not be reused" and then crashed, because the Icarus runtime can be loaded
only once in an ngspice process.

Every piece of Verilog in one deck must therefore share one compiled top. The
scratch test compiles a wrapper holding the cosimulation top and its stand-in
memory on extra ports, while the product deck keeps a single instance.
