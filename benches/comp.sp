atitherm comparator decisions with the input floating on a kit capacitor

* supplies and the common-mode reference
vdda vdda 0 {vdd}
vvcm vcm_src 0 {vdd/2}

* inn is vcm through the buffer's output impedance
rvcm vcm_src inn 10k

* inp is set to vcm -0.5 mV and +0.5 mV in turn, then left floating on a kit capacitor sized as
* cint; inject, found by a first run at level 0, takes out the switch's own charge so that the
* held input is the level
.param level=0.5m inject=0
vstep set vcm_src pwl(0 {-level-inject} 280n {-level-inject} 281n {level-inject} 580n {level-inject} 581n {-level-inject} 880n {-level-inject} 881n {level-inject} 1180n {level-inject} 1181n {-level-inject} 1480n {-level-inject} 1481n {level-inject} 1780n {level-inject} 1781n {-level-inject} 2080n {-level-inject} 2081n {level-inject} 2380n {level-inject} 2381n {-level-inject} 2680n {-level-inject} 2681n {level-inject})
rset set set_r 1k
xswn set_r swn inp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xswp set_r swp inp vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xhold inp 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=14.85

* the switch closes at the start of each 300 ns cycle and opens slowly from 100 to 200 ns,
* so that most of its channel charge drains back into the source
vswn swn 0 pulse(0 {vdd} 0 2n 100n 98n 300n)
vswp swp 0 pulse({vdd} 0 0 2n 100n 98n 300n)

* strobe from 230 to 260 ns through two inverters of the clock generator's driver size
vstrobe strobe_src 0 pulse(0 {vdd} 228n 1n 1n 30n 300n)
xdp1 strobe_n strobe_src vdda vdda sky130_fd_pr__pfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdn1 strobe_n strobe_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdp2 strobe strobe_n vdda vdda sky130_fd_pr__pfet_01v8 l=0.25 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdn2 strobe strobe_n 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0

* device under test, its outputs loaded like the controller's input
xdut vdda 0 inp inn strobe bit bitb atitherm_comp
cbit bit 0 5f
cbitb bitb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

save v(inp) v(inn) v(set) v(vcm_src) v(strobe) v(bit) v(bitb)
alterparam level=0
reset
tran 20p 226n 0 50p
let offset = v(inp)[length(v(inp))-1] - v(inn)[length(v(inn))-1]
print offset
set inject = $&offset
alterparam inject=$inject
alterparam level=0.5m
reset
tran 20p 3000n 0 50p
let step = v(set) - v(vcm_src) + $inject
wrdata comp.txt v(inp) v(inn) step v(strobe) v(bit) v(bitb)
.endc

.end
