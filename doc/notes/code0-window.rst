Code-0 window out of range
==========================

The first redesigned timing path launched DWL from the access latch and lagged WL_EN by a copy of the delay line's
fixed part. At tt_1v20_25c the code-0 window W0 was 254 ps and code 0 gave 67 mV, still far above the 20 mV to
40 mV that calibration needs. Two more delay-line stages in the lag took W0 to 138 ps, but then code 0 read the
wrong word at tt, sf, ff and fs although the bitline differential at SAE was 12 mV to 20 mV. The wordline edge
kicks the bitline of the discharging side up by about 25 mV, and SO, behind a 0.3 um isolation device, still
lagged that kick when SAE rose, so the latch saw the opposite sign.

The isolation devices are now 0.8 um wide and the lag holds one delay-line stage. The bitline bench on nominal
devices gives W0 of 184 ps and code 0 of 30.7 mV at tt, and W0 of 120 ps to 326 ps with code 0 of 26 mV to 32 mV
over the five corners, each read correct.
