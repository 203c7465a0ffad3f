* macro_cosim.sp    controller and tester by d_cosim for the macro bench
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply ports are VSUP and VDRV, never VDD, because a deck's .param vdd can
* replace a node of that name in the expansion and leave the buffers unpowered.
.subckt macro_cosim CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 CRST CEN CWE CADDR0
+ CADDR1 CADDR2 CADDR3 CDIN0 CDIN1 CDIN2 CDIN3 CDIN4 CDIN5 CDIN6 CDIN7 CDIN8
+ CDIN9 CDIN10 CDIN11 CDIN12 CDIN13 CDIN14 CDIN15 CODE0 CODE1 CAL_DONE CAL_PASS
+ CAL_CODE0 CAL_CODE1 PHASE FINISHED MERR0 MERR1 MERR2 MERR3 MERR4 MERR5 MERR6
+ MERR7 HERR0 HERR1 HERR2 HERR3 HERR4 HERR5 HERR6 HERR7 RCHK0 RCHK1 RCHK2 RCHK3
+ RCHK4 RCHK5 RCHK6 RCHK7 VSUP VDRV VSS

* ----------------------------------------------------------------------------
* Bridge models
* ----------------------------------------------------------------------------

.model pin_sense         adc_bridge in_low={vdd/2} in_high={vdd/2}
+                        rise_delay=50p fall_delay=50p
.model logic_level       dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                        t_rise=50p t_fall=50p

* The output delay stands for clock to output of the controller flip-flops.
.model controller_cosim  d_cosim simulation="ivlng" delay=100p
+                        sim_args=["$ROOT/build/rtl/macro_cosim.vvp"]

* ----------------------------------------------------------------------------
* Controller and tester
* ----------------------------------------------------------------------------

* Node lists run from the most significant bit of the top module's vectors.
* CAL_DONE is sensed back from its own pin for the tester.
Asense [ CLK RST_N DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7
+ DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 CAL_DONE ]
+ [ CLK_IN RST_N_IN DOUT15_IN DOUT14_IN DOUT13_IN DOUT12_IN DOUT11_IN DOUT10_IN
+ DOUT9_IN DOUT8_IN DOUT7_IN DOUT6_IN DOUT5_IN DOUT4_IN DOUT3_IN DOUT2_IN
+ DOUT1_IN DOUT0_IN CAL_DONE_IN ]
+ pin_sense

Acosim [ CLK_IN RST_N_IN DOUT15_IN DOUT14_IN DOUT13_IN DOUT12_IN DOUT11_IN
+ DOUT10_IN DOUT9_IN DOUT8_IN DOUT7_IN DOUT6_IN DOUT5_IN DOUT4_IN DOUT3_IN
+ DOUT2_IN DOUT1_IN DOUT0_IN CAL_DONE_IN ]
+ [ CRST_OUT CEN_OUT CWE_OUT CADDR3_OUT CADDR2_OUT CADDR1_OUT CADDR0_OUT
+ CDIN15_OUT CDIN14_OUT CDIN13_OUT CDIN12_OUT CDIN11_OUT CDIN10_OUT CDIN9_OUT
+ CDIN8_OUT CDIN7_OUT CDIN6_OUT CDIN5_OUT CDIN4_OUT CDIN3_OUT CDIN2_OUT
+ CDIN1_OUT CDIN0_OUT CODE1_OUT CODE0_OUT CAL_DONE_OUT CAL_PASS_OUT
+ CAL_CODE1_OUT CAL_CODE0_OUT PHASE_OUT FINISHED_OUT MERR7_OUT MERR6_OUT
+ MERR5_OUT MERR4_OUT MERR3_OUT MERR2_OUT MERR1_OUT MERR0_OUT HERR7_OUT
+ HERR6_OUT HERR5_OUT HERR4_OUT HERR3_OUT HERR2_OUT HERR1_OUT HERR0_OUT
+ RCHK7_OUT RCHK6_OUT RCHK5_OUT RCHK4_OUT RCHK3_OUT RCHK2_OUT RCHK1_OUT
+ RCHK0_OUT ]
+ controller_cosim

* ----------------------------------------------------------------------------
* Controller output stage on the core supply
* ----------------------------------------------------------------------------

Acore [ CRST_OUT CEN_OUT CWE_OUT CADDR3_OUT CADDR2_OUT CADDR1_OUT CADDR0_OUT
+ CDIN15_OUT CDIN14_OUT CDIN13_OUT CDIN12_OUT CDIN11_OUT CDIN10_OUT CDIN9_OUT
+ CDIN8_OUT CDIN7_OUT CDIN6_OUT CDIN5_OUT CDIN4_OUT CDIN3_OUT CDIN2_OUT
+ CDIN1_OUT CDIN0_OUT CODE1_OUT CODE0_OUT CAL_DONE_OUT CAL_PASS_OUT
+ CAL_CODE1_OUT CAL_CODE0_OUT ]
+ [ CRST_DRV CEN_DRV CWE_DRV CADDR3_DRV CADDR2_DRV CADDR1_DRV CADDR0_DRV
+ CDIN15_DRV CDIN14_DRV CDIN13_DRV CDIN12_DRV CDIN11_DRV CDIN10_DRV CDIN9_DRV
+ CDIN8_DRV CDIN7_DRV CDIN6_DRV CDIN5_DRV CDIN4_DRV CDIN3_DRV CDIN2_DRV
+ CDIN1_DRV CDIN0_DRV CODE1_DRV CODE0_DRV CAL_DONE_DRV CAL_PASS_DRV
+ CAL_CODE1_DRV CAL_CODE0_DRV ] logic_level

Xbuf_crst       CRST       CRST_DRV       VSUP VSS sg13g2_buf_1
Xbuf_cen        CEN        CEN_DRV        VSUP VSS sg13g2_buf_1
Xbuf_cwe        CWE        CWE_DRV        VSUP VSS sg13g2_buf_1
Xbuf_caddr3     CADDR3     CADDR3_DRV     VSUP VSS sg13g2_buf_1
Xbuf_caddr2     CADDR2     CADDR2_DRV     VSUP VSS sg13g2_buf_1
Xbuf_caddr1     CADDR1     CADDR1_DRV     VSUP VSS sg13g2_buf_1
Xbuf_caddr0     CADDR0     CADDR0_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin15     CDIN15     CDIN15_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin14     CDIN14     CDIN14_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin13     CDIN13     CDIN13_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin12     CDIN12     CDIN12_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin11     CDIN11     CDIN11_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin10     CDIN10     CDIN10_DRV     VSUP VSS sg13g2_buf_1
Xbuf_cdin9      CDIN9      CDIN9_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin8      CDIN8      CDIN8_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin7      CDIN7      CDIN7_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin6      CDIN6      CDIN6_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin5      CDIN5      CDIN5_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin4      CDIN4      CDIN4_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin3      CDIN3      CDIN3_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin2      CDIN2      CDIN2_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin1      CDIN1      CDIN1_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cdin0      CDIN0      CDIN0_DRV      VSUP VSS sg13g2_buf_1
Xbuf_code1      CODE1      CODE1_DRV      VSUP VSS sg13g2_buf_1
Xbuf_code0      CODE0      CODE0_DRV      VSUP VSS sg13g2_buf_1
Xbuf_cal_done   CAL_DONE   CAL_DONE_DRV   VSUP VSS sg13g2_buf_1
Xbuf_cal_pass   CAL_PASS   CAL_PASS_DRV   VSUP VSS sg13g2_buf_1
Xbuf_cal_code1  CAL_CODE1  CAL_CODE1_DRV  VSUP VSS sg13g2_buf_1
Xbuf_cal_code0  CAL_CODE0  CAL_CODE0_DRV  VSUP VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bench observers
* ----------------------------------------------------------------------------

Aobserve [ PHASE_OUT FINISHED_OUT MERR7_OUT MERR6_OUT MERR5_OUT MERR4_OUT
+ MERR3_OUT MERR2_OUT MERR1_OUT MERR0_OUT HERR7_OUT HERR6_OUT HERR5_OUT
+ HERR4_OUT HERR3_OUT HERR2_OUT HERR1_OUT HERR0_OUT RCHK7_OUT RCHK6_OUT
+ RCHK5_OUT RCHK4_OUT RCHK3_OUT RCHK2_OUT RCHK1_OUT RCHK0_OUT ]
+ [ PHASE FINISHED MERR7 MERR6 MERR5 MERR4 MERR3 MERR2 MERR1 MERR0 HERR7 HERR6
+ HERR5 HERR4 HERR3 HERR2 HERR1 HERR0 RCHK7 RCHK6 RCHK5 RCHK4 RCHK3 RCHK2 RCHK1
+ RCHK0 ] logic_level

.ends macro_cosim
