* rdac_ladder.inc: first guesses for the ladder of an rdac Xr with outputs vc and vcb (DC decks)
* From the all-zero guess every leg switch is off and the ladder floats; Newton's first steps
* then drive the rppd units far out of range, and at ss, 3.6 V, -40 C no operating point was
* found (doc/failures.md, 27). Every ladder node starts near mid-rail, whatever the code. The
* mid-points of series units are left out: the extracted cell merges them away.
.nodeset v(xr.n0)=1.46 v(xr.n1)=1.46 v(xr.n2)=1.46 v(xr.n3)=1.46
+ v(xr.n4)=1.46 v(xr.n5)=1.46 v(xr.n6)=1.46 v(xr.s0)=1.46
+ v(xr.s1)=1.46 v(xr.s2)=1.46 v(xr.s3)=1.46 v(xr.s4)=1.46
+ v(xr.s5)=1.46 v(xr.s6)=1.46 v(xr.s7)=1.46 v(xr.s8)=1.46
+ v(xr.t0)=1.46 v(vc)=1.46 v(vcb)=1.46
