* macro without the controller, its pins driven as the controller drives them
.include ../spice/atitherm_macro.spice

xdut vdda 0 ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit ratio atitherm_macro

* supplies, reference on its own source
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* clock and sequence through 1k with 2 ns edges, changing just after a rising clock edge
* as the controller's outputs do: en at cycle 1, boost for two cycles, rst_int in cycle 11
.param tclk=1u tedge=2n tdly=2n
.param ten={1.5*tclk+tdly} treset={11.5*tclk+tdly}
vclk clk_src 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en 1k
vboost boost_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {ten+2*tclk} {vdd} {ten+2*tclk+tedge} 0)
rboost boost_src boost 1k
vrst rst_src 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd} {treset+tclk} {vdd} {treset+tclk+tedge} 0)
rrst rst_src rst_int 1k
cbit bit 0 20f

* trim word from the parameter trim, one pin per bit
.param trim=16
vtrim0 trim0_src 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3_src 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4_src 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* balance from the parameter mode: 0 classic, 1 ratio
.param mode=0
vratio ratio_src 0 {vdd*mode}
rratio ratio_src ratio 1k

* unloaded front end for the reference: core and bias with the OTA's bias diode, no converter
xbias_ref vdda 0 ibias_ref vdda 0 0 vpm_ref vcasp_ref iota_ref vcm_ref atitherm_bias
xcore_ref vdda 0 vpm_ref vcasp_ref vbeh_ref vbel_ref 0 atitherm_core
vref2 vref2 0 {vdd}
iref2 vref2 ibias_ref 1u
xiota_ref iota_ref iota_ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
