atitherm converter packets at both ends of the temperature range
.include packet_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)

* the corner's process and supply, at 0 C and at 105 C, classic balance
option temp=0
tran 2n 53u
wrdata packet_cold.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)
option temp=105
tran 2n 53u
wrdata packet_hot.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)
destroy all

* ratio balance
alterparam mode=1
reset
option temp=0
tran 2n 53u
wrdata packet_ratio_cold.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)
option temp=105
tran 2n 53u
wrdata packet_ratio_hot.txt v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)
rusage all
.endc

.end
