* mudgm compliance bench
* ---------------------------------------------------------------------------
*  compliance.sp    output current against output voltage
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.08 trim=8

vsupply supply 0 {vdd}
rsupply supply vdd 10
xtrim trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xpd  pd mudgm_pd_low
xdut vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

* All sinks share one swept level and all sources another, each through its
* ammeter. mudgm: sinks 0.35 to 0.85 V against 0.6 V, sources 0.2 to 0.73 V
* against 0.5 V. mudgm_hv: both 0.6 to 2.37 V against 1.5 V.
.csparam sink_low={vddl > 0 ? 0.6 : 0.35}
.csparam sink_high={vddl > 0 ? 2.37 : 0.85}
.csparam sink_nominal={vddl > 0 ? 1.5 : 0.6}
.csparam source_low={vddl > 0 ? 0.6 : 0.2}
.csparam source_high={vddl > 0 ? 2.37 : 0.73}
.csparam source_nominal={vddl > 0 ? 1.5 : 0.5}
vsinks   sinks   0 {vddl > 0 ? 1.5 : 0.6}
vsources sources 0 {vddl > 0 ? 1.5 : 0.5}
vsink0   sinks isnk0   0
vsink1   sinks isnk1   0
vsink2   sinks isnk2   0
vsink3   sinks isnk3   0
vsource0 isrc0 sources 0
vsource1 isrc1 sources 0

.control
* Sinks, in 10 mV steps
dc vsinks $&sink_low $&sink_high 0.01
let nominal = floor((sink_nominal - sink_low) / 0.01 + 0.5)
let alive = 1
foreach k 0 1 2 3
  let alive = alive * (i(vsink$k)[nominal] ge 16e-6)
end
set alive = $&alive

* A fallback transient operating point can leave the filter nodes unsettled,
* while a DC solution holds them within leakage drops of 0.2 mV or less.
let offset_p = vecmax(abs(v(xdut.xgen.vpf) - v(xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xdut.xgen.vnf) - v(xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "a sink is below 16 uA at its nominal level"
if filter_offset_mv ge 1
  set alive = 0
  set reason = "unsettled filter nodes"
end
foreach k 0 1 2 3
  if $alive = 0
    echo "sink_pct = void ($reason)"
  else
    let sink_pct = 100 * vecmax(abs(i(vsink$k) / i(vsink$k)[nominal] - 1))
    print sink_pct
  end
end

* Sources, in 10 mV steps
dc vsources $&source_low $&source_high 0.01
let nominal = floor((source_nominal - source_low) / 0.01 + 0.5)
let alive = 1
foreach k 0 1
  let alive = alive * (i(vsource$k)[nominal] ge 16e-6)
end
set alive = $&alive

let offset_p = vecmax(abs(v(xdut.xgen.vpf) - v(xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xdut.xgen.vnf) - v(xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "a source is below 16 uA at its nominal level"
if filter_offset_mv ge 1
  set alive = 0
  set reason = "unsettled filter nodes"
end
foreach k 0 1
  if $alive = 0
    echo "source_pct = void ($reason)"
  else
    let source_pct = 100 * vecmax(abs(i(vsource$k) / i(vsource$k)[nominal] - 1))
    print source_pct
  end
end
.endc
.end
