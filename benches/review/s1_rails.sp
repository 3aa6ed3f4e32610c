* Second review, case S1: one rail slow, the other fast
.lib cornerMOShv.lib mos_tt
.include ../islands/rampart_buf_1.spice
.param vdd=1.2
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb vbn 10n
XMT vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
VBP vbp 0 0.7
VA a 0 dc {vdd-0.28} pulse({vdd-0.28} {vdd-0.02} 20u 0.2u 0.2u 1 2)
VAN an 0 dc {vdd-0.02} pulse({vdd-0.02} {vdd-0.28} 20u 0.2u 0.2u 1 2)
X1 a an y yn vbn vbp vdd 0 rampart_buf_1
CY y 0 10f
CYN yn 0 100f
.control
set num_threads=1
option temp=27

* Find the VBP that gives a 300 mV swing, in place of the bias block
dc VBP 0.3 1.0 0.005
let swing = abs(v(y)-v(yn))
meas dc vbp_swing when swing=0.3
alter VBP dc = $&vbp_swing

* Step the input with 10 fF on Y and 100 fF on Y_N
tran 0.05u 60u
meas tran ylo find v(y) at=19u
meas tran ynhi find v(yn) at=19u
let half = (ylo + ynhi)/2
meas tran ty when v(y)=half rise=1
meas tran yn_at find v(yn) at=ty
meas tran tx when v(y)=v(yn) rise=1
print ylo ynhi ty yn_at tx
.endc
.end
