* iroboost core: power stage and both pump comparators
.subckt core RFP RFN VRECT VDDA VSS IB1 IB2 EN X1 X2 G1 G2 SN1 SN2
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 SKIP
XPS RFP RFN VRECT VSS X1 X2 G1 G2 power_stage
XC1 X1 VRECT VDDA VSS IB1 EN RFN RFP G2 G1 SN1 T1_0 T1_1 T1_2 T1_3 SKIP comparator
XC2 X2 VRECT VDDA VSS IB2 EN RFP RFN G1 G2 SN2 T2_0 T2_1 T2_2 T2_3 SKIP comparator
.ends core
