* rdac_ladder.inc: first guesses for the ladder of an rdac Xr with outputs vc and vcb (DC decks)
* From the all-zero guess every leg switch is off and the ladder floats; Newton's first steps
* then drive the rppd units far out of range, and at ss, 3.6 V, -40 C no operating point was
* found (doc/failures.md, 27). Every ladder node starts near mid-rail, whatever the code.
.nodeset v(xr.xcore.n0)=1.46 v(xr.xcore.n1)=1.46 v(xr.xcore.n2)=1.46 v(xr.xcore.n3)=1.46
+ v(xr.xcore.n4)=1.46 v(xr.xcore.n5)=1.46 v(xr.xcore.n6)=1.46 v(xr.xcore.g0)=1.46
+ v(xr.xcore.g1)=1.46 v(xr.xcore.g2)=1.46 v(xr.xcore.g3)=1.46 v(xr.xcore.g4)=1.46
+ v(xr.xcore.g5)=1.46 v(xr.xcore.g6)=1.46 v(xr.xcore.g7)=1.46 v(xr.xcore.s0)=1.46
+ v(xr.xcore.s1)=1.46 v(xr.xcore.s2)=1.46 v(xr.xcore.s3)=1.46 v(xr.xcore.s4)=1.46
+ v(xr.xcore.s5)=1.46 v(xr.xcore.s6)=1.46 v(xr.xcore.s7)=1.46 v(xr.xcore.s8)=1.46
+ v(xr.xcore.t0)=1.46 v(xr.xcore.ta1)=1.46 v(xr.xcore.ta2)=1.46 v(xr.xcore.ta3)=1.46
+ v(xr.xcore.ua1)=1.46 v(xr.xcore.ua2)=1.46 v(xr.xcore.ua3)=1.46 v(xr.xcore.c1)=1.46
+ v(xr.xcore.c2)=1.46 v(vc)=1.46 v(vcb)=1.46
