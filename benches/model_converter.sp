* atitherm converter packets of both balances for the error model, macro enabled from the start, at {corner}
.include {header}
.include {netlist}
.include {root}/spice/atitherm_macro.spice

xdut vdda 0 ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit ratio atitherm_macro

* supplies and reference
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* clock through 1k with 2 ns edges; en high and boost low throughout, so the run starts
* from the operating point; rst_int for one cycle after the first rising edge but one, and
* again with ratio after the seven cycles of the classic packets
.param tclk=1u tedge=2n tdly=2n
.param treset={{1.5*tclk+tdly}} tratio={{10.5*tclk+tdly}}
vclk clk_src 0 pulse(0 {vdd} {{0.5*tclk}} {{tedge}} {{tedge}} {{0.5*tclk-tedge}} {{tclk}})
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vboost boost_src 0 0
rboost boost_src boost 1k
vrst rst_src 0 pwl(0 0 {{treset}} 0 {{treset+tedge}} {vdd} {{treset+tclk}} {vdd} {{treset+tclk+tedge}} 0
+ {{tratio}} 0 {{tratio+tedge}} {vdd} {{tratio+tclk}} {vdd} {{tratio+tclk+tedge}} 0)
rrst rst_src rst_int 1k
cbit bit 0 20f

* trim word 16
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* classic balance, then ratio from the second reset
vratio ratio_src 0 pwl(0 0 {{tratio}} 0 {{tratio+tedge}} {vdd})
rratio ratio_src ratio 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* the macro's own front end at both ends of the range: at dc the converter draws nothing
dc temp 0 105 105
wrdata model_converter_dc.txt v(xdut.vbeh) v(xdut.vbel)

save v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm)
option temp=0
tran 2n {stop}
wrdata model_packets_cold.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm)
option temp=105
tran 2n {stop}
wrdata model_packets_hot.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm)
rusage all
.endc

.end
