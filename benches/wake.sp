atitherm wake of core and bias from power-down

.param t0=2u tboost=2u tedge=2n boosted=1

* supplies and reference
vdda vdda 0 {vdd}
vss vss 0 0
ibias vdda ibias dc 1u

* digital pins through kit inverters, as the macro buffers them
.subckt bench_inv in out vdd gnd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=2.46 ps=2.46
.ends

ven enin 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
* boosted=0 leaves boost low, to show what the boost buys
vboost boostin 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd*boosted} {t0+tboost} {vdd*boosted} {t0+tboost+tedge} 0)
xen1 enin enb vdda vss bench_inv
xen2 enb en vdda vss bench_inv
xbo1 boostin boostb vdda vss bench_inv
xbo2 boostb boost vdda vss bench_inv

* device under test
xbias vdda vss ibias en enb boost vpm vcasp iota vcm atitherm_bias
xcore vdda vss vpm vcasp vbeh vbel enb atitherm_core

* next-stage loads
* the sampling capacitors are held as fixed kit MIMs of the sampled value: alpha*Cu (1 pF) plus
* the 31 trim units (62 fF) on both nodes, and Cu (200 fF) more on vbeh. their switching is not modelled.
xloadh vbeh vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1 mf=1
xloadl vbel vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 mf=1
* ota bias diode on iota
xiota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* ota input and comparator input gates on vcm
xgota vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
xgcomp vss vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

.control
set num_threads=1
* tolerances are tight because the figure is a few microvolts on a 0.1 V difference
option reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(vbeh) v(vbel) v(vpm) v(vcasp) v(vcm) v(en)
tran 5n 103u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt v(en) v(vbeh) v(vbel) v(vpm) v(vcasp) v(vcm)
rusage all
.endc

.end
