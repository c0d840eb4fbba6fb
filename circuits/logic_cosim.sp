.subckt logic_cosim clk pd object_any obj0 obj1 obj2 obj3 obj4 obj5 obj6 obj7
+ win0 win1 win2 win3 win4 win5 win6 win7
+ share0 share1 share2 share3 share4 share5 share6 share7
+ winner0 winner1 winner2 winner3 winner4 winner5 winner6 winner7
+ passed0 passed1 passed2 passed3 passed4 passed5 passed6 passed7
+ no_object cal_done cal_fail code0 code1 code2 code3 code4 vddd vss

* INPUT CELLS
* A kit buffer at each input gives the driving stage a real gate load and
* hands Icarus a clean edge.
Xin_clk clk_in clk vddd vss sg13g2_buf_1
Xin_pd pd_in pd vddd vss sg13g2_buf_1
Xin_object_any object_any_in object_any vddd vss sg13g2_buf_1
Xin_obj0 obj0_in obj0 vddd vss sg13g2_buf_1
Xin_obj1 obj1_in obj1 vddd vss sg13g2_buf_1
Xin_obj2 obj2_in obj2 vddd vss sg13g2_buf_1
Xin_obj3 obj3_in obj3 vddd vss sg13g2_buf_1
Xin_obj4 obj4_in obj4 vddd vss sg13g2_buf_1
Xin_obj5 obj5_in obj5 vddd vss sg13g2_buf_1
Xin_obj6 obj6_in obj6 vddd vss sg13g2_buf_1
Xin_obj7 obj7_in obj7 vddd vss sg13g2_buf_1
Xin_win0 win0_in win0 vddd vss sg13g2_buf_1
Xin_win1 win1_in win1 vddd vss sg13g2_buf_1
Xin_win2 win2_in win2 vddd vss sg13g2_buf_1
Xin_win3 win3_in win3 vddd vss sg13g2_buf_1
Xin_win4 win4_in win4 vddd vss sg13g2_buf_1
Xin_win5 win5_in win5 vddd vss sg13g2_buf_1
Xin_win6 win6_in win6 vddd vss sg13g2_buf_1
Xin_win7 win7_in win7 vddd vss sg13g2_buf_1
Xin_share0 share0_in share0 vddd vss sg13g2_buf_1
Xin_share1 share1_in share1 vddd vss sg13g2_buf_1
Xin_share2 share2_in share2 vddd vss sg13g2_buf_1
Xin_share3 share3_in share3 vddd vss sg13g2_buf_1
Xin_share4 share4_in share4 vddd vss sg13g2_buf_1
Xin_share5 share5_in share5 vddd vss sg13g2_buf_1
Xin_share6 share6_in share6 vddd vss sg13g2_buf_1
Xin_share7 share7_in share7 vddd vss sg13g2_buf_1

* SYNTHESISED NETLIST IN ICARUS
* Vectors cross MSB first, in the order of the module's ports.
Aread [clk_in pd_in object_any_in obj7_in obj6_in obj5_in obj4_in obj3_in obj2_in obj1_in obj0_in
+ win7_in win6_in win5_in win4_in win3_in win2_in win1_in win0_in
+ share7_in share6_in share5_in share4_in share3_in share2_in share1_in share0_in]
+ [clk_d pd_d object_any_d obj7_d obj6_d obj5_d obj4_d obj3_d obj2_d obj1_d obj0_d
+ win7_d win6_d win5_d win4_d win3_d win2_d win1_d win0_d
+ share7_d share6_d share5_d share4_d share3_d share2_d share1_d share0_d] logic_read
Alogic [clk_d pd_d object_any_d obj7_d obj6_d obj5_d obj4_d obj3_d obj2_d obj1_d obj0_d
+ win7_d win6_d win5_d win4_d win3_d win2_d win1_d win0_d
+ share7_d share6_d share5_d share4_d share3_d share2_d share1_d share0_d]
+ [winner7_d winner6_d winner5_d winner4_d winner3_d winner2_d winner1_d winner0_d
+ passed7_d passed6_d passed5_d passed4_d passed3_d passed2_d passed1_d passed0_d
+ no_object_d cal_done_d cal_fail_d code4_d code3_d code2_d code1_d code0_d] logic_netlist
Adrive [winner7_d winner6_d winner5_d winner4_d winner3_d winner2_d winner1_d winner0_d
+ passed7_d passed6_d passed5_d passed4_d passed3_d passed2_d passed1_d passed0_d
+ no_object_d cal_done_d cal_fail_d code4_d code3_d code2_d code1_d code0_d]
+ [winner7_out winner6_out winner5_out winner4_out winner3_out winner2_out winner1_out winner0_out
+ passed7_out passed6_out passed5_out passed4_out passed3_out passed2_out passed1_out passed0_out
+ no_object_out cal_done_out cal_fail_out code4_out code3_out code2_out code1_out code0_out] logic_drive

* The bridges' own delays stand in for the cells' 100 ps, not XSPICE's 1 ns default.
.model logic_read adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/channel_logic.vvp"] delay=50p
.model logic_drive dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* OUTPUT CELLS
Xout_winner0 winner0 winner0_out vddd vss sg13g2_buf_1
Xout_winner1 winner1 winner1_out vddd vss sg13g2_buf_1
Xout_winner2 winner2 winner2_out vddd vss sg13g2_buf_1
Xout_winner3 winner3 winner3_out vddd vss sg13g2_buf_1
Xout_winner4 winner4 winner4_out vddd vss sg13g2_buf_1
Xout_winner5 winner5 winner5_out vddd vss sg13g2_buf_1
Xout_winner6 winner6 winner6_out vddd vss sg13g2_buf_1
Xout_winner7 winner7 winner7_out vddd vss sg13g2_buf_1
Xout_passed0 passed0 passed0_out vddd vss sg13g2_buf_1
Xout_passed1 passed1 passed1_out vddd vss sg13g2_buf_1
Xout_passed2 passed2 passed2_out vddd vss sg13g2_buf_1
Xout_passed3 passed3 passed3_out vddd vss sg13g2_buf_1
Xout_passed4 passed4 passed4_out vddd vss sg13g2_buf_1
Xout_passed5 passed5 passed5_out vddd vss sg13g2_buf_1
Xout_passed6 passed6 passed6_out vddd vss sg13g2_buf_1
Xout_passed7 passed7 passed7_out vddd vss sg13g2_buf_1
Xout_no_object no_object no_object_out vddd vss sg13g2_buf_1
Xout_cal_done cal_done cal_done_out vddd vss sg13g2_buf_1
Xout_cal_fail cal_fail cal_fail_out vddd vss sg13g2_buf_1
Xout_code0 code0 code0_out vddd vss sg13g2_buf_1
Xout_code1 code1 code1_out vddd vss sg13g2_buf_1
Xout_code2 code2 code2_out vddd vss sg13g2_buf_1
Xout_code3 code3 code3_out vddd vss sg13g2_buf_1
Xout_code4 code4 code4_out vddd vss sg13g2_buf_1
.ends logic_cosim
