* a device of a model without a known mismatch switch
.subckt cascade7 VDD VSS ITUNE INP INN OUTP OUTN
XR[0] INP VSS rppd w=1u l=10u
.ends cascade7
