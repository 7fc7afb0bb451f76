* atitherm whole circuit at {corner}, 200 decisions after the integrator reset
.include {header}
.include {netlist}
.include {root}/spice/atitherm_macro.spice
.include {root}/spice/atitherm_ctrl_cosim.spice

xdut vdda 0 ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit mode atitherm_macro
xctrl vccd 0 clk rst_n start ratio bit en boost rst_int mode done busy
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 atitherm_ctrl

* supplies, reference on its own source
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vref vref 0 {vdd}
iref vref ibias 1u

* bench pins through a source impedance
vclk clk_src 0 pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 1.2u 0 1.201u {vccd})
rrstn rstn_src rst_n 1k
vstart start_src 0 pwl(0 0 2.2u 0 2.201u {vccd} 3.2u {vccd} 3.201u 0)
rstart start_src start 1k

* trim word 16, the untrimmed centre
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* {balance}: the controller samples this level when start rises
vratio ratio_src 0 {ratio_level}
rratio ratio_src ratio 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {waves}
* ngspice runs a deck with A devices at trtol=1; a 10 ns largest step then lands within 0.1 count
* in 1024 of a 0.2 ns run on the packet sizes, where a 2 ns one was 0.33 count off at 0 C
tran 2n {stop} 0 10n
wrdata system_wave.txt {waves}
.endc
.end
