Netlists without a top subcircuit
=================================

xschem keeps only the last --tcl option, so a second one dropped top_is_subckt and the leaf netlists came out
with the .subckt line commented. The Makefile now passes one --tcl option and checks each netlist for its
.subckt line.
