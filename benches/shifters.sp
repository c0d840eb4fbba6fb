* shifters: level_up and level_down delay and levels at a crossing of the two supplies

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* UP: KIT BUFFER TO LEVEL_UP, LOADED AS THE PD LINE
Vup_in up_src 0 pulse(0 {vddd} 100n 20n 20n 480n 1u)
Xup_drive up_in up_src vddd 0 sg13g2_buf_1
Xup up_in up_out up_outb vddd vdda 0 level_up
XCup_out up_out 0 cparasitic c=100f
XCup_outb up_outb 0 cparasitic c=100f
XMup_load up_load up_out 0 0 sg13_hv_nmos w=8u l=0.5u

* DOWN: HV INVERTER TO LEVEL_DOWN, LOADED BY A KIT BUFFER
Vdown_in down_src 0 pulse(0 {vdd} 100n 20n 20n 480n 1u)
XMdown_p down_in down_src vdda vdda sg13_hv_pmos w=2u l=0.4u
XMdown_n down_in down_src 0 0 sg13_hv_nmos w=1u l=0.45u
Xdown down_in down_out vddd 0 level_down
Xdown_load down_buf down_out vddd 0 sg13g2_buf_1

.control
tran 0.5n 1.2u
let logic_half = v(vddd)[0] / 2
let analog_half = v(vdda)[0] / 2
meas tran up_rise trig v(up_in) val=$&logic_half rise=1 targ v(up_out) val=$&analog_half rise=1
meas tran up_fall trig v(up_in) val=$&logic_half fall=1 targ v(up_out) val=$&analog_half fall=1
meas tran down_rise trig v(down_in) val=$&analog_half rise=1 targ v(down_out) val=$&logic_half rise=1
meas tran down_fall trig v(down_in) val=$&analog_half fall=1 targ v(down_out) val=$&logic_half fall=1
meas tran up_high find v(up_out) at=550n
meas tran up_low find v(up_out) at=1.05u
meas tran down_high find v(down_out) at=1.05u
meas tran down_low find v(down_out) at=550n
let up_rise_ns = up_rise * 1e9
let up_fall_ns = up_fall * 1e9
let down_rise_ns = down_rise * 1e9
let down_fall_ns = down_fall * 1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "up_high_v = $&up_high"
echo "up_low_v = $&up_low"
echo "down_high_v = $&down_high"
echo "down_low_v = $&down_low"
.endc
.end
