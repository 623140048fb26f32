* mudgm psr bench
* ---------------------------------------------------------------------------
*  psr.sp    output current per volt of supply ripple at 1 MHz
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

* Consumers share the rippled rail, as on the chip
vsupply supply 0 {vdd} ac 1
xtb supply supply s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

.control
op
let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k) ge 16e-6)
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

ac lin 1 1meg 1meg
foreach k 0 1 2 3 4 5
  if $alive = 0
    echo "iout_ua_per_v = void ($reason)"
  else
    let iout_ua_per_v = 1e6 * mag(v(s$k))
    print iout_ua_per_v
  end
end
.endc
.end
