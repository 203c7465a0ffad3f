Control vector shadows a node
=============================

The replica deck of the model named its measures dwl and rdet and set them to -1 with ``let`` after the run.
``let`` wrote those vectors into the transient plot, where they replaced the node voltages of DWL and RDET, so
both measures failed with "out of interval". Measures in the control blocks now carry names that no node has
(t_dwl, t_rdet, clk_w).
