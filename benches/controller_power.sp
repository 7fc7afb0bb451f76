* atitherm controller alone, kit cells at transistor level, a start and 10 counting cycles
.include {header}
.include {netlist}

xctrl vccd 0 clk rst_n start ratio bit en boost rst_int mode done busy
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 atitherm_ctrl

vccd vccd 0 {vccd}

* bench pins through a source impedance; bit changes after the falling edge like the comparator's
vclk clk_src 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 0.2u 0 0.201u {vccd})
rrstn rstn_src rst_n 1k
vstart start_src 0 pwl(0 0 0.3u 0 0.301u {vccd} 1.3u {vccd} 1.301u 0)
rstart start_src start 1k
vbit bit_src 0 pulse(0 {vccd} 1.05u 1n 1n 999n 2u)
rbit bit_src bit 1k
vratio ratio_src 0 0
rratio ratio_src ratio 1k

* macro pin buffers on en, boost, rst_int and mode, wire loads on the rest
cen en 0 10f
cboost boost 0 10f
crst_int rst_int 0 10f
cmode mode 0 10f
cdone done 0 5f
cbusy busy 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
ccode10 code10 0 5f

* gear integration, because the trapezoidal rule rings on the lightly loaded cell outputs
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rst_int en bit i(vccd) code0 code1 code2 code3 code4
tran 5n 24.5u
wrdata controller_power.txt v(clk) v(rst_int) v(en) v(bit) i(vccd) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
