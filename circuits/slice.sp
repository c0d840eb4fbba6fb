.subckt slice vin node vcom obj win share vbn pd vdda vss
Xcomparator node obj objb vbn pd vdda vss comparator
Xswitch src vcom obj objb vbn vdda vss gate_switch
Xcell vin src vcom win share vbn pd vdda vss wta_cell
.ends slice
