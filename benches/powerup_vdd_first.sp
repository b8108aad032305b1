* powerup_vdd_first: VDD rises first with VDDD at 0, VDDD follows 20 us later
* Prints the shifters' rest levels while VDDD is absent and after it has come, and the
* settling time of each ladder rail after VDDD's arrival.
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 20u 0 21u {vddd})
* bias current, rising with VDD
Ibias vdd ibias pwl(0 0 1u 10u)
.include benches/powerup.inc
.end
