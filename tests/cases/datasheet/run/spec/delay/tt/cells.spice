* The cells of bench delay
* slice, extracted by Magic
.subckt slice vin node vcom obj win share vbn pd vdda vss
.ends slice
