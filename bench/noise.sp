* mudgm noise bench
* ---------------------------------------------------------------------------
*  noise.sp    output current noise, 10 kHz to 10 MHz
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

* The ac value only names vsupply as the noise input; nothing is injected.
vsupply supply 0 {vdd} ac 1
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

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

* Each sense node carries its output current at 1 V per A
foreach k 0 1 2 3 4 5
  noise v(s$k) vsupply dec 20 10k 10meg
  if $alive = 0
    echo "inoise_na = void ($reason)"
  else
    let inoise_na = 1e9 * onoise_total
    print inoise_na
  end
end
.endc
.end
