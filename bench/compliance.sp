* mudgm compliance bench
* ---------------------------------------------------------------------------
*  compliance.sp    output current against output voltage
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include fixture.spice

.param vdd=1.08 trim=8

vsupply supply 0 {vdd}
rsupply supply vdd 10
xtrim trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xpd  pd mudgm_pd_low
xdut vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm

* All sinks share one swept level and all sources another, each through its ammeter
vsinks   sinks   0 0.6
vsources sources 0 0.5
vsink0   sinks isnk0   0
vsink1   sinks isnk1   0
vsink2   sinks isnk2   0
vsink3   sinks isnk3   0
vsource0 isrc0 sources 0
vsource1 isrc1 sources 0

.control
* Sinks: 0.35 to 0.85 V against 0.6 V
dc vsinks 0.35 0.85 0.01
let nominal = 25
let alive = 1
foreach k 0 1 2 3
  let alive = alive * (i(vsink$k)[nominal] ge 16e-6)
end
set alive = $&alive

* A fallback transient operating point can leave the filter nodes unsettled,
* while a DC solution holds them within leakage drops of 0.2 mV or less.
let offset_p = vecmax(abs(v(xdut.vpf) - v(xdut.vp)))
let offset_n = vecmax(abs(v(xdut.vnf) - v(xdut.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "a sink is below 16 uA at 0.6 V"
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

* Sources: 0.2 to 0.73 V against 0.5 V
dc vsources 0.2 0.73 0.01
let nominal = 30
let alive = 1
foreach k 0 1
  let alive = alive * (i(vsource$k)[nominal] ge 16e-6)
end
set alive = $&alive

let offset_p = vecmax(abs(v(xdut.vpf) - v(xdut.vp)))
let offset_n = vecmax(abs(v(xdut.vnf) - v(xdut.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "a source is below 16 uA at 0.5 V"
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
