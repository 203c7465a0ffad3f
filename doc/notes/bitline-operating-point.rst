Operating point of the bitline bench under mismatch
===================================================

The bitline bench solved its nominal operating point by dynamic gmin stepping, but two of four mismatch samples at
tt_1v20_25c did not. Both reported a singular matrix at internal nodes of the PSP devices, and gmin stepping failed.
Source stepping rescued the first sample after about four minutes. The second fell back to a transient operating
point and was stopped at the 10-minute limit of the bench with no figure.

The bench now sets rshunt=1e12, which places 1e12 ohm from every node to ground. With it both samples converged by
dynamic gmin stepping, and the whole run took 176 s and 219 s of CPU. The shunt draws about 1 pA from a precharged
bitline, which moves it by less than 1 mV in a cycle, and every figure of the first sample was unchanged to within
0.01 ps and 0.01 mV.
