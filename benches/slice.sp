Bronze-Spot slice: decision delay of the drawn slice from a node current step

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Iref vdda vbn 1u
XMref vbn vbn 0 0 sg13_hv_nmos w=2u l=4u  $ one bias unit at 1 uA, as the bias block gives

* REST OF THE CHANNEL
* Seven more tails stand for the other cells, whose switches are open, so this cell
* carries the whole 4 uA once its switch closes.
XMtail1 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail2 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail3 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail4 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail5 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail6 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XMtail7 vcom vbn 0 0 sg13_hv_nmos w=1u l=4u ng=2  $ as XMTAIL
XCvcom vcom 0 cparasitic c=50f  $ vcom runs the width of the channel

* PIXEL AND NODE
* The net node current steps from -1 uA to +1 uA at 2 us and back at 4 us.
Vpixel pixel 0 1.85
Rpixel pixel vin 10k
Inode 0 node pwl(0 -1u 2u -1u 2.001u 1u 4u 1u 4.001u -1u)
XCnode node 0 cparasitic c=20f  $ wire from the mirror outputs

Xslice vin node vcom obj win share vbn pd vdda 0 slice

* NEXT STAGES
* Each output drives a level shifter's input inverter from vddd, as level_down has.
XMobj_n obj_b obj 0 0 sg13_hv_nmos w=1u l=0.45u  $ level_down input
XMobj_p obj_b obj vddd vddd sg13_hv_pmos w=2u l=0.4u  $ level_down input
XMwin_n win_b win 0 0 sg13_hv_nmos w=1u l=0.45u  $ level_down input
XMwin_p win_b win vddd vddd sg13_hv_pmos w=2u l=0.4u  $ level_down input
XMshare_n share_b share 0 0 sg13_hv_nmos w=1u l=0.45u  $ level_down input
XMshare_p share_b share vddd vddd sg13_hv_pmos w=2u l=0.4u  $ level_down input
XCobj obj 0 cparasitic c=30f  $ wire to the shifter and the OR
XCwin win 0 cparasitic c=20f  $ wire to the shifter
XCshare share 0 cparasitic c=20f  $ wire to the shifter

.option klu
.save v(obj) v(win) v(vdda)

.control
tran 1n 6u
let obj_level = v(obj) / v(vdda)
let win_level = v(win) / v(vdda)
meas tran obj_up when obj_level = 0.5 rise=1 from=2u
meas tran obj_down when obj_level = 0.5 fall=1 from=4u
meas tran win_up when win_level = 0.5 rise=1 from=2u
meas tran win_down when win_level = 0.5 fall=1 from=4u
meas tran obj_low_before_v max v(obj) from=1u to=2u
meas tran win_low_before_v max v(win) from=1u to=2u
let obj_rise_ns = (obj_up - 2u) * 1e9
let obj_fall_ns = (obj_down - 4u) * 1e9
let win_rise_ns = (win_up - 2u) * 1e9
let win_fall_ns = (win_down - 4u) * 1e9
let obj_delay_ns = max(obj_rise_ns, obj_fall_ns)
let win_delay_ns = max(win_rise_ns, win_fall_ns)
echo "obj_rise_ns = $&obj_rise_ns"
echo "obj_fall_ns = $&obj_fall_ns"
echo "win_rise_ns = $&win_rise_ns"
echo "win_fall_ns = $&win_fall_ns"
echo "obj_delay_ns = $&obj_delay_ns"
echo "win_delay_ns = $&win_delay_ns"
.endc
.end
