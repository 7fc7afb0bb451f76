* converter capacitor ratio from the charge that each packet puts on inn

* supplies and bench references
vdd vdda 0 {vdd}
vcmsrc vcm 0 0.9
vinn inn_src 0 0.9
rinn inn_src inn 10
rout vcm out 10k
vbehsrc vbeh_src 0 pwl(0n 0.5 2010n 0.5 2020n 0.8 4010n 0.8 4020n 0.75)
rbeh vbeh_src vbeh 1.6k
cbeh vbeh 0 2p
vbelsrc vbel_src 0 pwl(0n 0.4 6010n 0.4 6020n 0.6 8010n 0.6 8020n 0.4 10010n 0.4 10020n 0.6)
rbel vbel_src vbel 13k
cbel vbel 0 2p

* phases, 1 MHz with the order of the clock generator at each edge
vp1 p1_src 0 pwl(0n {vdd} 460n {vdd} 461n 0 1000n 0 1001n {vdd} 1460n {vdd} 1461n 0 2000n 0 2001n {vdd} 2460n {vdd} 2461n 0 3000n 0 3001n {vdd} 3460n {vdd} 3461n 0 4000n 0 4001n {vdd} 4460n {vdd} 4461n 0 5000n 0 5001n {vdd} 5460n {vdd} 5461n 0 6000n 0 6001n {vdd} 6460n {vdd} 6461n 0 7000n 0 7001n {vdd} 7460n {vdd} 7461n 0 8000n 0 8001n {vdd} 8460n {vdd} 8461n 0 9000n 0 9001n {vdd} 9460n {vdd} 9461n 0 10000n 0 10001n {vdd} 10460n {vdd} 10461n 0 11000n 0 11001n {vdd} 11460n {vdd} 11461n 0)
rp1 p1_src p1 1k
vp1b p1b_src 0 pwl(0n 0 460n 0 461n {vdd} 1000n {vdd} 1001n 0 1460n 0 1461n {vdd} 2000n {vdd} 2001n 0 2460n 0 2461n {vdd} 3000n {vdd} 3001n 0 3460n 0 3461n {vdd} 4000n {vdd} 4001n 0 4460n 0 4461n {vdd} 5000n {vdd} 5001n 0 5460n 0 5461n {vdd} 6000n {vdd} 6001n 0 6460n 0 6461n {vdd} 7000n {vdd} 7001n 0 7460n 0 7461n {vdd} 8000n {vdd} 8001n 0 8460n 0 8461n {vdd} 9000n {vdd} 9001n 0 9460n 0 9461n {vdd} 10000n {vdd} 10001n 0 10460n 0 10461n {vdd} 11000n {vdd} 11001n 0 11460n 0 11461n {vdd})
rp1b p1b_src p1b 1k
vp1e p1e_src 0 pwl(0n {vdd} 450n {vdd} 451n 0 960n 0 961n {vdd} 1450n {vdd} 1451n 0 1960n 0 1961n {vdd} 2450n {vdd} 2451n 0 2960n 0 2961n {vdd} 3450n {vdd} 3451n 0 3960n 0 3961n {vdd} 4450n {vdd} 4451n 0 4960n 0 4961n {vdd} 5450n {vdd} 5451n 0 5960n 0 5961n {vdd} 6450n {vdd} 6451n 0 6960n 0 6961n {vdd} 7450n {vdd} 7451n 0 7960n 0 7961n {vdd} 8450n {vdd} 8451n 0 8960n 0 8961n {vdd} 9450n {vdd} 9451n 0 9960n 0 9961n {vdd} 10450n {vdd} 10451n 0 10960n 0 10961n {vdd} 11450n {vdd} 11451n 0)
rp1e p1e_src p1e 1k
vp1eb p1eb_src 0 pwl(0n 0 450n 0 451n {vdd} 960n {vdd} 961n 0 1450n 0 1451n {vdd} 1960n {vdd} 1961n 0 2450n 0 2451n {vdd} 2960n {vdd} 2961n 0 3450n 0 3451n {vdd} 3960n {vdd} 3961n 0 4450n 0 4451n {vdd} 4960n {vdd} 4961n 0 5450n 0 5451n {vdd} 5960n {vdd} 5961n 0 6450n 0 6451n {vdd} 6960n {vdd} 6961n 0 7450n 0 7451n {vdd} 7960n {vdd} 7961n 0 8450n 0 8451n {vdd} 8960n {vdd} 8961n 0 9450n 0 9451n {vdd} 9960n {vdd} 9961n 0 10450n 0 10451n {vdd} 10960n {vdd} 10961n 0 11450n 0 11451n {vdd})
rp1eb p1eb_src p1eb 1k
vp2d p2d_src 0 pwl(0n 0 4480n 0 4481n {vdd} 4970n {vdd} 4971n 0 5480n 0 5481n {vdd} 5970n {vdd} 5971n 0 6480n 0 6481n {vdd} 6970n {vdd} 6971n 0 7480n 0 7481n {vdd} 7970n {vdd} 7971n 0 8480n 0 8481n {vdd} 8970n {vdd} 8971n 0 9480n 0 9481n {vdd} 9970n {vdd} 9971n 0 10480n 0 10481n {vdd} 10970n {vdd} 10971n 0 11480n 0 11481n {vdd} 11970n {vdd} 11971n 0)
rp2d p2d_src p2d 1k
vp2db p2db_src 0 pwl(0n {vdd} 4480n {vdd} 4481n 0 4970n 0 4971n {vdd} 5480n {vdd} 5481n 0 5970n 0 5971n {vdd} 6480n {vdd} 6481n 0 6970n 0 6971n {vdd} 7480n {vdd} 7481n 0 7970n 0 7971n {vdd} 8480n {vdd} 8481n 0 8970n 0 8971n {vdd} 9480n {vdd} 9481n 0 9970n 0 9971n {vdd} 10480n {vdd} 10481n 0 10970n 0 10971n {vdd} 11480n {vdd} 11481n 0 11970n 0 11971n {vdd})
rp2db p2db_src p2db 1k
vp2v p2v_src 0 pwl(0n 0 480n 0 481n {vdd} 970n {vdd} 971n 0 1480n 0 1481n {vdd} 1970n {vdd} 1971n 0 2480n 0 2481n {vdd} 2970n {vdd} 2971n 0 3480n 0 3481n {vdd} 3970n {vdd} 3971n 0)
rp2v p2v_src p2v 1k
vp2vb p2vb_src 0 pwl(0n {vdd} 480n {vdd} 481n 0 970n 0 971n {vdd} 1480n {vdd} 1481n 0 1970n 0 1971n {vdd} 2480n {vdd} 2481n 0 2970n 0 2971n {vdd} 3480n {vdd} 3481n 0 3970n 0 3971n {vdd})
rp2vb p2vb_src p2vb 1k
vpout pout_src 0 pwl(0n 0 480n 0 481n {vdd} 950n {vdd} 951n 0 1480n 0 1481n {vdd} 1950n {vdd} 1951n 0 2480n 0 2481n {vdd} 2950n {vdd} 2951n 0 3480n 0 3481n {vdd} 3950n {vdd} 3951n 0 4480n 0 4481n {vdd} 4950n {vdd} 4951n 0 5480n 0 5481n {vdd} 5950n {vdd} 5951n 0 6480n 0 6481n {vdd} 6950n {vdd} 6951n 0 7480n 0 7481n {vdd} 7950n {vdd} 7951n 0 8480n 0 8481n {vdd} 8950n {vdd} 8951n 0 9480n 0 9481n {vdd} 9950n {vdd} 9951n 0 10480n 0 10481n {vdd} 10950n {vdd} 10951n 0 11480n 0 11481n {vdd} 11950n {vdd} 11951n 0)
rpout pout_src pout 1k
vpoutb poutb_src 0 pwl(0n {vdd} 480n {vdd} 481n 0 950n 0 951n {vdd} 1480n {vdd} 1481n 0 1950n 0 1951n {vdd} 2480n {vdd} 2481n 0 2950n 0 2951n {vdd} 3480n {vdd} 3481n 0 3950n 0 3951n {vdd} 4480n {vdd} 4481n 0 4950n 0 4951n {vdd} 5480n {vdd} 5481n 0 5950n 0 5951n {vdd} 6480n {vdd} 6481n 0 6950n 0 6951n {vdd} 7480n {vdd} 7481n 0 7950n 0 7951n {vdd} 8480n {vdd} 8481n 0 8950n 0 8951n {vdd} 9480n {vdd} 9481n 0 9950n 0 9951n {vdd} 10480n {vdd} 10481n 0 10950n 0 10951n {vdd} 11480n {vdd} 11481n 0 11950n 0 11951n {vdd})
rpoutb poutb_src poutb 1k
vratio ratio_src 0 pwl(0n 0 8010n 0 8011n {vdd} 12500n {vdd} 12501n 0)
rratio ratio_src ratio 1k
vratiob ratiob_src 0 pwl(0n {vdd} 8010n {vdd} 8011n 0 12500n 0 12501n {vdd})
rratiob ratiob_src ratiob 1k

* no reset, trim word 16
vhigh high_src 0 {vdd}
rrstb high_src rstb 1k
rtrim4 high_src trim4 1k
rrst 0 rst 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k

xdut vdda 0 vbeh vbel inn out nint rst rstb p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb
+ trim0 trim1 trim2 trim3 trim4 ratio ratiob atitherm_sc

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 chgtol=1e-18
save i(vinn)
tran 0.1n 12u 0 0.5n

* charge of each packet, p1e open to pout open, in the second of two equal cycles
meas tran qv_low integ i(vinn) from=1455n to=1945n
meas tran qv_high integ i(vinn) from=3455n to=3945n
meas tran q5_wide integ i(vinn) from=5455n to=5945n
meas tran q5_narrow integ i(vinn) from=7455n to=7945n
meas tran q3_wide integ i(vinn) from=9455n to=9945n
meas tran q3_narrow integ i(vinn) from=11455n to=11945n

* slopes against the step of vbeh and of vbeh - vbel; the delta-vbe packets move their plates down
let cv = (qv_high - qv_low) / 0.3
let c5 = (q5_narrow - q5_wide) / 0.2
let c3 = (q3_narrow - q3_wide) / 0.2
let cv_ff = cv * 1e15
let five_ff = c5 * 1e15
let three_ff = c3 * 1e15
let five_error_pct = 100 * (c5 / (5 * cv) - 1)
let three_error_pct = 100 * (c3 / (3 * cv) - 1)
let ratio_error_pct = abs(five_error_pct) * (abs(five_error_pct) ge abs(three_error_pct)) + abs(three_error_pct) * (abs(five_error_pct) lt abs(three_error_pct))
print cv_ff five_ff three_ff five_error_pct three_error_pct ratio_error_pct
.endc

.end
