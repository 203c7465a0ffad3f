Timing deck RDET ahead of WL15 at ss
====================================

The timing deck of the model raised RDET from a kit driver at 3.0 ns in its write, 1.5 ns after CLK. At
ss_1v08_100c WL15 rises 1.58 ns after CLK, so WL15 was not yet up when RDET arrived and the command refused the
run. RDET now rises at 4.5 ns. The write timer runs from RDET alone, so RDET to the fall of WL15 does not depend
on when RDET arrives once WL15 is up.
