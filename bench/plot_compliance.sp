* mudgm compliance plot bench
* ---------------------------------------------------------------------------
*  plot_compliance.sp    compliance curves for doc/plot_compliance.png
* ---------------------------------------------------------------------------
* tcl/plots.tcl reads compliance_sink.dat and compliance_source.dat from the
* run folder.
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
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(supply)
set top = $&top

* ---------------------------------------------------------------------------
*  Sinks from 0 V to the supply, 10 mV steps
* ---------------------------------------------------------------------------
* The knee is the lowest pin voltage that keeps sink 0 within 1 % of its
* current at 0.6 V (point 60).
dc vsinks 0 $top 0.01
let pin_v = v(sinks)
let iout_a = i(vsink0)
let offset_p = vecmax(abs(v(xdut.xgen.vpf) - v(xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xdut.xgen.vnf) - v(xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
if filter_offset_mv ge 1
  echo "sink_knee_v = void (unsettled filter nodes)"
else
  wrdata compliance_sink.dat iout_a
  let within = abs(iout_a / iout_a[60] - 1) le 0.01
  let sink_knee_v = vecmin(pin_v + 10 * (1 - within))
  print sink_knee_v
end

* ---------------------------------------------------------------------------
*  Sources from 0 V to the supply, 10 mV steps
* ---------------------------------------------------------------------------
* The knee is the highest pin voltage that keeps source 0 within 1 % of its
* current at 0.5 V (point 50).
dc vsources 0 $top 0.01
let pin_v = v(sources)
let iout_a = i(vsource0)
let offset_p = vecmax(abs(v(xdut.xgen.vpf) - v(xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xdut.xgen.vnf) - v(xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
if filter_offset_mv ge 1
  echo "source_knee_v = void (unsettled filter nodes)"
else
  wrdata compliance_source.dat iout_a
  let within = abs(iout_a / iout_a[50] - 1) le 0.01
  let source_knee_v = vecmax(pin_v - 10 * (1 - within))
  print source_knee_v
end
.endc
.end
