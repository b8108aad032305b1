* calseek: the cal bench's netlist run through its reset only, to find mismatch draws with a
* large initial offset for the large-offset cal case (make caloffset). The deck holds the same
* devices in the same order as benches/cal.sp, so a seed and sample give the same draw here and
* there. vos1_init_uv and vos2_init_uv as cal_post.py reads them: amp 1 at OUT over gain 10,
* amp 2 at SENSE in its follower reset, both at code 128, over 6 to 9.9 us of the reset.
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input at VCM through a 1 kOhm source (a bridge's output)
Rs    vcm inp 1k
Cl   out vcm 5p

.control
tran 20n 10u 0 200n uic
meas tran vout avg v(out) from=6u to=9.9u
meas tran vsense avg v(x1.sense) from=6u to=9.9u
meas tran vcm avg v(vcm) from=6u to=9.9u
let vos1_init_uv = (vout - vcm)/10*1e6
let vos2_init_uv = (vsense - vcm)*1e6
print vos1_init_uv vos2_init_uv
.endc
.end
