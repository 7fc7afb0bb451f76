* atitherm clock generator timing in the running macro
.include ../spice/atitherm_macro.spice

xdut vdda 0 ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit ratio atitherm_macro

* supplies, reference on its own source
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* bench clock and pins through a source impedance
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src en 1k
vboost boost_src 0 0
rboost boost_src boost 1k
vrst rst_src 0 0
rrst rst_src rst_int 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* balance from the parameter mode: 0 classic, 1 ratio
.param mode=0
vratio ratio_src 0 {vdd*mode}
rratio ratio_src ratio 1k

* controller input on bit
cbit bit 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdda) v(clk) v(en) v(bit) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2d) v(xdut.p2db)
+ v(xdut.p2v) v(xdut.p2vb) v(xdut.pout) v(xdut.poutb) v(xdut.strobe)
tran 0.1n 10.6u 0 0.1n
wrdata clock_wave_classic.txt v(vdda) v(clk) v(en) v(bit) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2d)
+ v(xdut.p2db) v(xdut.p2v) v(xdut.p2vb) v(xdut.pout) v(xdut.poutb) v(xdut.strobe)
destroy all

alterparam mode=1
reset
tran 0.1n 10.6u 0 0.1n
wrdata clock_wave_ratio.txt v(vdda) v(clk) v(en) v(bit) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2d)
+ v(xdut.p2db) v(xdut.p2v) v(xdut.p2vb) v(xdut.pout) v(xdut.poutb) v(xdut.strobe)
rusage all
.endc
.end
