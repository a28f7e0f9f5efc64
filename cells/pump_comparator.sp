* iroboost pump comparator of the next build: set path and driver, trimmed turn-off
.subckt pump_comparator X VRECT VDDA VSS IBON IBOFF EN RFX RFY GO G TV T0 T1 T2 T3 SKIP
XON X VRECT VDDA VSS IBON EN RFX RFY GO OFF SKIP G Q gate_driver
XOFF X VRECT VDDA VSS IBOFF Q T0 T1 T2 T3 OFF TV turn_off
.ends pump_comparator
