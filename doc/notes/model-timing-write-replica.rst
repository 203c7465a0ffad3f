Timing deck of the model after the write replica
================================================

The model's timing deck took its write window from DWL, RDET and the fall of WL15, and the write timer ran from
RDET. Once the write replica in the timing control ended the write and DWL rose on reads only, the deck found
its first DWL rise in the read at 12.44 ns, and the model command refused the run at ss_1v08_100c
(``signoff sim`` of the model bench). The write window is now read off WL15 directly, from its rise to its fall
in the write, and the write of the deck no longer needs RDET.
