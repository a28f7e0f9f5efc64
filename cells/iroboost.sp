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

* The power stage is simulated as extracted. These are the rest of the drawn
* core's wiring on its switching nets: the links to the comparators and the
* comparators' own nets, from the core's extraction less the power stage's
* (signoff run signoff/core.toml on 8c4c855).
CW_RFP RFP VSS 44f
CW_RFN RFN VSS 44f
CW_X1 X1 VSS 40f
CW_X2 X2 VSS 40f
CW_G1 G1 VSS 97f
CW_G2 G2 VSS 96f

.ends iroboost
