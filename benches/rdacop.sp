* rdacop: saturation margin of the rdac's reference path at codes 0, 128 and 255
* Margin is Vds - Vdsat (magnitudes for PMOS) from an operating point, over the bias copies,
* the replicas and every device of both reference buffers; margin_mv is the smallest.
Vdd  vdd 0 {vdd}
* 10 uA sunk out of IB, with 100 MOhm of source resistance and 1 k in series
Ib   ib_s 0 10u
Rb_p ib_s 0 100meg
Rb_s ib ib_s 1k
* code bits at VDD levels through 1 k: Vd0 drives D0..D6, Vd7 the MSB
Vd0 b0s 0 0
Vd7 b7s 0 0
Rb0 b0s b0 1k
Rb7 b7s b7 1k
Rb8 b8 0 1k
X1 b0 b0 b0 b0 b0 b0 b0 b7 b8 vc vcb ib vdd 0 vrp vrn vrp vrn rdac
XMl1 gl1 vcb 0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR1's gate load
XMl2 gl2 vc  0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR2's gate load
Vgl1 gl1 0 0.15
Vgl2 gl2 0 0.15

.control
let worst = 10
foreach code 0 128 255
  if $code = 0
    alter vd0 dc = 0
    alter vd7 dc = 0
  end
  if $code = 128
    alter vd0 dc = 0
    alter vd7 dc = $&vdd
  end
  if $code = 255
    alter vd0 dc = $&vdd
    alter vd7 dc = $&vdd
  end
  op

  * bias copies and replicas
  foreach dev xpb xprp xprn xpnb
    let m = abs(@n.x1.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.x1.{$dev}.nsg13_hv_pmos[vdss])
    if m < worst
      let worst = m
      set where = "{$dev} at code $code"
    end
  end
  foreach dev xnb xmrp xmrn
    let m = @n.x1.{$dev}.nsg13_hv_nmos[vds] - @n.x1.{$dev}.nsg13_hv_nmos[vdss]
    if m < worst
      let worst = m
      set where = "{$dev} at code $code"
    end
  end

  * reference buffers
  foreach buf xbp xbn
    foreach dev xnt xn1 xn2 xno
      let m = @n.x1.{$buf}.{$dev}.nsg13_hv_nmos[vds] - @n.x1.{$buf}.{$dev}.nsg13_hv_nmos[vdss]
      if m < worst
        let worst = m
        set where = "{$buf}.{$dev} at code $code"
      end
    end
    foreach dev xp3 xp4 xpo
      let m = abs(@n.x1.{$buf}.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.x1.{$buf}.{$dev}.nsg13_hv_pmos[vdss])
      if m < worst
        let worst = m
        set where = "{$buf}.{$dev} at code $code"
      end
    end
  end
end
echo "smallest margin: $where"
let margin_mv = worst*1000
print margin_mv
.endc
.end
