* mudgm filter bench
* ---------------------------------------------------------------------------
*  filter.sp    time constant of each gate filter with its load
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

vsupply supply 0 {vdd}
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* Small-signal probe into vp; it carries no dc current. The sink reference
* copies vp onto vnr, so one probe excites both filters.
iprobe 0 xtb.xdut.xgen.vp dc 0 ac 1u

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

ac dec 50 100 100meg
let source_gain = mag(v(xtb.xdut.xgen.vpf) / v(xtb.xdut.xgen.vp))
let sink_gain = mag(v(xtb.xdut.xgen.vnf) / v(xtb.xdut.xgen.vnr))
meas ac source_corner when source_gain=0.70710678 fall=1
meas ac sink_corner when sink_gain=0.70710678 fall=1

* One pole: tau = 1 / (2 pi f) at the -3 dB frequency
foreach corner source_corner sink_corner
  if $alive = 0
    echo "tau_us = void ($reason)"
  else
    let tau_us = 1e6 / (2 * pi * $corner)
    print tau_us
  end
end
.endc
.end
