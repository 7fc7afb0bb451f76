atitherm mirror ratio of the front end

* supplies and reference
vdda vdda 0 {vdd}
vss vss 0 0
ibias vdda ibias dc 1u

* enable held high through kit inverters
.subckt bench_inv in out vdd gnd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=2.46 ps=2.46
.ends

ven enin 0 dc {vdd}
xen1 enin enb vdda vss bench_inv
xen2 enb en vdda vss bench_inv
vboost boost 0 dc 0

* device under test
xbias vdda vss ibias en enb boost vpm vcasp iota vcm atitherm_bias
xcore vdda vss vpm vcasp vbeh vbel enb atitherm_core

* diode nodes held low
* the sources take the mirror currents at 0.25 V and 0.14 V, where the pnps conduct less than
* 0.03 % of their bias even at 105 C and the cascodes stay saturated. the figure leaves out the pnps,
* which do not set the currents because they are fed by current sources, and the small move of the
* mirror drains with the lower cascode drain voltage, which is common to both outputs.
vholdh vbeh 0 dc 0.25
vholdl vbel 0 dc 0.14

* next-stage loads
xiota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let i_high = i(vholdh)
let i_low = i(vholdl)
wrdata match.txt i_high i_low
rusage all
.endc

.end
