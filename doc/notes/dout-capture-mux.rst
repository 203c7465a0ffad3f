Hold multiplexer in front of the DOUT capture flops
===================================================

The DOUT capture flops shared the controller's hold after calibration, and synthesis put a hold-enable
multiplexer in front of each one, because the cell library has no flop with an enable. The capture flops now
load DOUT on every rising edge, also in user mode, and the check and compare registers behind them still hold.
In a run of the flow bench (``signoff sim signoff/sram16x16.toml flow``) after the change, the synthesised
netlist shows that every capture flop (sg13g2_dfrbpq_1) takes its D from the core_dout port, and after routing
only the flow's input buffer (sg13g2_buf_1) is in front. OpenSTA on that routed database, with the project's SDC
and derate, gives the DOUT paths 1.09 ns of setup slack at the slow corner and 1.04 ns at the fast one, against
0.92 ns at slow with the multiplexer. The capture flops now toggle on user reads, which costs a little switching
power that the macro bench does not measure, because the controller runs there as a digital cosimulation.
