* mudgm supply bench
* ---------------------------------------------------------------------------
*  supply.sp    output current change over the supply range
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

* Consumers share the swept rail, as on the chip
vsupply supply 0 {vdd}
xtb supply supply s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* 1.08 to 1.32 V for mudgm, 2.97 to 3.63 V (VDDH) for mudgm_hv, in 24 steps
.csparam nominal_v={vddl > 0 ? 3.3 : 1.2}

.control
let lowest_v = 0.9 * nominal_v
let highest_v = 1.1 * nominal_v
let step_v = nominal_v / 120
dc vsupply $&lowest_v $&highest_v $&step_v
let nominal = 12

let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k)[nominal] ge 16e-6)
end
set alive = $&alive

* A fallback transient operating point can leave the filter nodes unsettled,
* while a DC solution holds them within leakage drops of 0.2 mV or less.
let offset_p = vecmax(abs(v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "an output is below 16 uA"
if filter_offset_mv ge 1
  set alive = 0
  set reason = "unsettled filter nodes"
end

* Largest minus smallest current over the sweep, over the current at nominal
foreach k 0 1 2 3 4 5
  if $alive = 0
    echo "dvdd_pct = void ($reason)"
  else
    let dvdd_pct = 100 * (vecmax(v(s$k)) - vecmin(v(s$k))) / v(s$k)[nominal]
    print dvdd_pct
  end
end
.endc
.end
