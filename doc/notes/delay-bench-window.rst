Delay-line bench too short at ss
================================

With the chain, tap and SAE wires in the delay line and its bench, the code-3 delay at ss_1v08_100c grew to
1665 ps, so SAE rose after the 9.7 ns end of the run and the bench printed no d3 or min_step_ps (CI run of
b9ead32). The run now ends at 10.9 ns, and the same corner gives d3 1665 ps and a smallest step of 313 ps
(``signoff sim signoff/sram16x16.toml delay_line --corner ss_1v08_100c``, schematic with wire loads).
