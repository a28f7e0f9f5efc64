* iroboost top level
.subckt iroboost RFP RFN VRECT VDDA VSS CLK DONE

XCORE RFP RFN VRECT VDDA VSS IB1 IB2 IB3 IB4 RSTN X1 X2 G1 G2 TV1 TV2
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 SKIP core
XBIAS VDDA VSS IB1 IB2 IB3 IB4 bias
XPOR VDDA VSS RSTN por
XLIM VDDA VSS DONE SKIP limiter
XSL1 X1 VRECT G1 TV1 STROBE_EN VDDA VSS LATE1 TOGGLE1 late_latch
XSL2 X2 VRECT G2 TV2 STROBE_EN VDDA VSS LATE2 TOGGLE2 late_latch
XIO VDDA VSS CLK RSTN LATE1 TOGGLE1 LATE2 TOGGLE2
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 DONE STROBE_EN cal_io

* Estimated wire loads on the switching nets, until the core is drawn. The
* coil terminals carry the MIM bottom plates (0.03 fF/um2 over 28,000 um2).
CW_RFP RFP VSS 1p
CW_RFN RFN VSS 1p
CW_X1 X1 VSS 100f
CW_X2 X2 VSS 100f
CW_G1 G1 VSS 50f
CW_G2 G2 VSS 50f

.ends iroboost
