* The cells of bench wta
* slice, extracted by Magic
.subckt slice vin node vcom obj win share vbn pd vdda vss
.ends slice
