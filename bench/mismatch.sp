* mudgm mismatch bench
* ---------------------------------------------------------------------------
*  mismatch.sp    output pair differences of one mismatch sample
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

* A DC solution carries no capacitor current, so each ammeter reads its
* consumer's own drain current, to within Newton's tolerance (62 nA at most
* in 900 samples). The fallback's trapezoidal steps once left 2.2 uA of
* ringing in a wire capacitor with every node settled.
* The consumers are lv devices for mudgm and hv devices for mudgm_hv.
set pmos = nsg13_lv_pmos
set nmos = nsg13_lv_nmos
if hv
  set pmos = nsg13_hv_pmos
  set nmos = nsg13_hv_nmos
end
let consumer_a = vector(6)
let consumer_a[0] = @n.xtb.xsink0.xinput.{$pmos}[ids]
let consumer_a[1] = @n.xtb.xsink1.xinput.{$pmos}[ids]
let consumer_a[2] = @n.xtb.xsink2.xinput.{$pmos}[ids]
let consumer_a[3] = @n.xtb.xsink3.xinput.{$pmos}[ids]
let consumer_a[4] = @n.xtb.xsrc0.xinput.{$nmos}[ids]
let consumer_a[5] = @n.xtb.xsrc1.xinput.{$nmos}[ids]
let stray_a = 0
foreach k 0 1 2 3 4 5
  let stray = abs(v(s$k) - consumer_a[$k])
  if stray gt stray_a
    let stray_a = stray
  end
end
let stray_na = 1e9 * stray_a
print stray_na
if stray_na ge 200
  set alive = 0
  set reason = "ammeter and consumer currents disagree"
end

* Signed differences in percent of the pair's mean, so the spread is the sigma
if $alive = 0
  echo "sink_pair_pct = void ($reason)"
  echo "source_pair_pct = void ($reason)"
  echo "sink_source_pct = void ($reason)"
else
  let sink_pair_pct = 200 * (v(s0) - v(s1)) / (v(s0) + v(s1))
  let source_pair_pct = 200 * (v(s4) - v(s5)) / (v(s4) + v(s5))
  let sink_source_pct = 200 * (v(s0) - v(s4)) / (v(s0) + v(s4))
  print sink_pair_pct source_pair_pct sink_source_pct
end
.endc
.end
