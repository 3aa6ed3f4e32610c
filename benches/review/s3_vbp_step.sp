* Second review, case S3: VBP pulled down by 0.3 V at 125 C
.lib cornerMOShv.lib mos_tt
.include ../islands/rampart_buf_1.spice
.param vdd=1.2
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb vbn 10n
XMT vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
VBP vbp 0 0.7
VA a 0 {vdd-0.02}
VAN an 0 {vdd-0.28}
X1 a an y yn vbn vbp vdd 0 rampart_buf_1
.control
set num_threads=1
option temp=125

* Find the VBP that gives a 300 mV swing, in place of the bias block
dc VBP 0.3 1.0 0.005
let swing = abs(v(y)-v(yn))
meas dc vbp_swing when swing=0.3
let vbp_struck = vbp_swing - 0.3
set struck = $&vbp_struck
alter VBP dc = $&vbp_swing
op
print v(y)-v(yn)

* Pull VBP down by 0.3 V, as a strike on the amplifier's output would
alter VBP dc = $struck
op
print v(vbp) v(y)-v(yn)
.endc
.end
