* mudgm loop bench
* ---------------------------------------------------------------------------
*  loop.sp    gain of the core's positive-feedback loop
* ---------------------------------------------------------------------------
* The loop runs vp -> MP1 -> vn -> MN2 -> vp inside the core, where no probe
* can break it. Current is injected at vn and then at vp, and the loop gain
* of the two-node reduction is T = (Zpn / Znn) (Znp / Zpp), where Zxy is the
* voltage at x per unit current into y.
.include ../spice/mudgm.spice
.include fixture.spice

.param vdd=1.2 trim=8

vsupply supply 0 {vdd}
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

iprobe_n 0 xtb.xdut.vn dc 0 ac 1u
iprobe_p 0 xtb.xdut.vp dc 0 ac 0

.control
op
let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k) ge 16e-6)
end
set alive = $&alive

ac dec 20 1 10g
let forward = v(xtb.xdut.vp) / v(xtb.xdut.vn)
alter @iprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1u
ac dec 20 1 10g
let loop_gain = ac1.forward * v(xtb.xdut.vn) / v(xtb.xdut.vp)

if $alive = 0
  echo "peak_db = void (an output is below 16 uA)"
else
  let peak_db = vecmax(db(loop_gain))
  let dc_db = db(loop_gain[0])
  print peak_db dc_db
end
.endc
.end
