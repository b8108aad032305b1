* powerup_vddd_first: VDDD rises first, VDD follows 20 us later
* Prints the shifters' levels at the reset state and the settling time of each ladder rail
* after VDD's arrival.
Vdd   vdd  0 pwl(0 0 20u 0 21u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
* bias current, rising with VDD
Ibias vdd ibias pwl(0 0 20u 0 21u 10u)
.include benches/powerup.inc
.end
