Delay line short with a fast RDET edge
======================================

The first delay deck of the model drove RDET from a kit buf_1, whose edge takes 26 ps from 20% to 80% at
tt_1v20_25c. RDET to the selected tap then came out 6 ps shorter than in the core at every code (177.3 ps against
183.8 ps at code 0), and the model's code-0 window was short by the same amount. In the core the detector drives
RDET with a 49 ps edge. The deck now drives RDET from sg13g2_dlygate4sd3_1, the slowest of the kit's three delay
gates, whose 42 ps edge gives 182.9 ps at code 0 and 793.5 ps at code 3 against 183.8 ps and 793.6 ps in the ladder
deck (hand runs of benches/model/delay.sp and the ladder deck at tt, nominal devices, column extracted). The other
kit drivers tried gave 30 ps (dlygate4sd1_1) and 31 ps (dlygate4sd2_1).
