* bias_copy: each sink's current against the IBIAS current, sinks at VDD - 1.0 V and at 1.2 V
* IBIAS is fed with 10 uA from VDD through the output resistance of a simple PMOS mirror. Every
* sink is held by one source at the gate level of its consumer's PMOS diode (about VDD - 1.0 V),
* then at the lowest level that a consumer gives it (1.2 V). copy_error_pct is the worst
* |I_k / I_IBIAS - 1| over the five sinks and both levels.
Vdd   vdd 0 {vdd}
Iref  vdd ibs 10u
Rref  vdd ibs 10meg   ; mirror output resistance at 10 uA
Vin   ibs ibias 0

* sinks, each through its own ammeter
Vsink sink 0 {vdd-1.0}
V1 sink ib1 0
V2 sink ib2 0
V3 sink ib3 0
V4 sink ib4 0
V5 sink ib5 0

Xdut ibias ib1 ib2 ib3 ib4 ib5 vdd 0 bias

.control
let copy_error_pct = 0
let worst_sink = 0
let worst_level_v = 0
foreach pass 1 2
  if $pass = 2
    alter Vsink dc = 1.2
  end
  op
  let iin = i(Vin)
  let iin_ua = iin*1e6
  let level_v = v(sink)
  print iin_ua level_v v(ibias)
  foreach k 1 2 3 4 5
    let error_pct = abs(i(V$k)/iin - 1)*100
    print error_pct
    if error_pct > copy_error_pct
      let copy_error_pct = error_pct
      let worst_sink = $k
      let worst_level_v = level_v
    end
  end
end
print worst_sink worst_level_v
print copy_error_pct
.endc
.end
