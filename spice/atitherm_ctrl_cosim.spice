* atitherm_ctrl as RTL in Icarus through d_cosim

* The compiled model is read as atitherm_ctrl.vvp from the folder that the deck runs in,
* so a bench links or copies build/rtl/atitherm_ctrl.vvp there before it starts ngspice.
.subckt atitherm_ctrl vccd vss clk rst_n start ratio bit en boost rst_int mode done busy
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10

* input thresholds at half supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(ratio vss) %vd(bit vss)]
+ [d_clk d_rst_n d_start d_ratio d_bit] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9

* ports in declaration order, code from its top bit down
actrl [d_clk d_rst_n d_start d_ratio d_bit]
+ [d_en d_boost d_rst_int d_mode d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_done d_busy] controller
.model controller d_cosim simulation="ivlng" sim_args=["atitherm_ctrl.vvp"]

* output edges of 1 ns at unit level
aout [d_en d_boost d_rst_int d_mode d_done d_busy d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+ d_code6 d_code7 d_code8 d_code9 d_code10]
+ [u_en u_boost u_rst_int u_mode u_done u_busy u_code0 u_code1 u_code2 u_code3 u_code4 u_code5
+ u_code6 u_code7 u_code8 u_code9 u_code10] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* scaled to vccd, each pin behind 1k
ben s_en vss v = v(u_en) * v(vccd, vss)
bboost s_boost vss v = v(u_boost) * v(vccd, vss)
brst_int s_rst_int vss v = v(u_rst_int) * v(vccd, vss)
bmode s_mode vss v = v(u_mode) * v(vccd, vss)
bdone s_done vss v = v(u_done) * v(vccd, vss)
bbusy s_busy vss v = v(u_busy) * v(vccd, vss)
bcode0 s_code0 vss v = v(u_code0) * v(vccd, vss)
bcode1 s_code1 vss v = v(u_code1) * v(vccd, vss)
bcode2 s_code2 vss v = v(u_code2) * v(vccd, vss)
bcode3 s_code3 vss v = v(u_code3) * v(vccd, vss)
bcode4 s_code4 vss v = v(u_code4) * v(vccd, vss)
bcode5 s_code5 vss v = v(u_code5) * v(vccd, vss)
bcode6 s_code6 vss v = v(u_code6) * v(vccd, vss)
bcode7 s_code7 vss v = v(u_code7) * v(vccd, vss)
bcode8 s_code8 vss v = v(u_code8) * v(vccd, vss)
bcode9 s_code9 vss v = v(u_code9) * v(vccd, vss)
bcode10 s_code10 vss v = v(u_code10) * v(vccd, vss)
ren s_en en 1k
rboost s_boost boost 1k
rrst_int s_rst_int rst_int 1k
rmode s_mode mode 1k
rdone s_done done 1k
rbusy s_busy busy 1k
rcode0 s_code0 code0 1k
rcode1 s_code1 code1 1k
rcode2 s_code2 code2 1k
rcode3 s_code3 code3 1k
rcode4 s_code4 code4 1k
rcode5 s_code5 code5 1k
rcode6 s_code6 code6 1k
rcode7 s_code7 code7 1k
rcode8 s_code8 code8 1k
rcode9 s_code9 code9 1k
rcode10 s_code10 code10 1k
.ends
