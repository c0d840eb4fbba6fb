* The cells of bench startup
* bias
.subckt bias vbn pd vdda vss
.ends bias
