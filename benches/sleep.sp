* atitherm sleep current, macro and controller in power-down with the bench clock running
.include ../spice/atitherm_macro.spice
.include ../build/ctrl/atitherm_ctrl.spice

xdut vdda 0 ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit ratio_macro atitherm_macro
xctrl vccd 0 clk rst_n start ratio bit en boost rst_int mode done busy
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 atitherm_ctrl

* supplies, reference on its own source so that it is left out
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vref vref 0 {vdd}
iref vref ibias 1u

* bench clock and pins through a source impedance; a short reset defines the controller's flops
vclk clk_src 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 0.2u 0 0.201u {vccd})
rrstn rstn_src rst_n 1k
vstart start_src 0 0
rstart start_src start 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* classic balance at the controller's pin
vratio ratio_src 0 0
rratio ratio_src ratio 1k

* the macro's balance pin, low and then high from 11.2 us: the mode flop holds high after a
* ratio conversion, which a short run can't reach, so a bench source stands in for it
vmode mode_src 0 pwl(0 0 11.2u 0 11.201u {vdd})
rmode mode_src ratio_macro 1k

* wire loads on the controller's outputs to the system
cmode mode 0 5f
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time i(vdda) i(vccd) i(vref) en
tran 20n 20u
wrdata sleep_supply.txt i(vdda) i(vccd) i(vref) v(en)
rusage all
.endc
.end
