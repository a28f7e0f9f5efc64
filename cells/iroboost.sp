* iroboost top level
.subckt iroboost RFP RFN VRECT VDDA VSS CLK DONE

XCORE RFP RFN VRECT VDDA VSS IB1 IB2 RSTN X1 X2 G1 G2 SN1 SN2
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 SKIP core
* IB3 and IB4 are spares; unloaded, they draw nothing
XBIAS VDDA VSS IB1 IB2 IB3 IB4 bias
XPOR VDDA VSS RSTN por
* DONE is held at VDDA, so the skip level stays at 1.67 V: the 1.4 V level
* during calibration waits for the pump comparator of the next build, and
* this comparator was not run with it.
XLIM VDDA VSS VDDA SKIP limiter
XSL1 G1 SN1 VDDA VSS STROBE_EN LATE1 TOGGLE1 sense_latch
XSL2 G2 SN2 VDDA VSS STROBE_EN LATE2 TOGGLE2 sense_latch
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
