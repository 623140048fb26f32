* mudgm loop bench
* ---------------------------------------------------------------------------
*  loop.sp    gain of the core's positive-feedback loop
* ---------------------------------------------------------------------------
* The loop runs vp -> MP1 -> vn -> MN2 -> vp inside the core, where no probe
* can break it. Current is injected at vn and then at vp, and the loop gain
* of the two-node reduction is T = (Zpn / Znn) (Znp / Zpp), where Zxy is the
* voltage at x per unit current into y.
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

vsupply supply 0 {vdd}
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

iprobe_n 0 xtb.xdut.xgen.vn dc 0 ac 1u
iprobe_p 0 xtb.xdut.xgen.vp dc 0 ac 0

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

ac dec 20 1 10g
let forward = v(xtb.xdut.xgen.vp) / v(xtb.xdut.xgen.vn)
alter @iprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1u
ac dec 20 1 10g
let loop_gain = ac1.forward * v(xtb.xdut.xgen.vn) / v(xtb.xdut.xgen.vp)

if $alive = 0
  echo "peak_db = void ($reason)"
else
  let peak_db = vecmax(db(loop_gain))
  let dc_db = db(loop_gain[0])
  print peak_db dc_db
end
.endc
.end
