* mudgm kick bench
* ---------------------------------------------------------------------------
*  kick.sp    start-up supply current once the loop runs
* ---------------------------------------------------------------------------
* The leaves are wired as in the top, except that the start-up takes its
* supply through the ammeter vstart (mudgm_generator_metered).
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

vsupply supply 0 pwl(0 0 1u 0 2u {vdd})
vload   load   0 {vdd}
rsupply supply vdd 10
vstart  vdd vstart 0
xtrim trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xpd   pd mudgm_pd_low

xdut   vdd vstart 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator_metered

xsink0 isnk0 load s0 mudgm_sink_consumer
xsink1 isnk1 load s1 mudgm_sink_consumer
xsink2 isnk2 load s2 mudgm_sink_consumer
xsink3 isnk3 load s3 mudgm_sink_consumer
xsrc0  isrc0 s4      mudgm_source_consumer
xsrc1  isrc1 s5      mudgm_source_consumer

* Same integration settings as the startup bench. The step is held to
* 0.2 us: with free steps, mudgm_hv at ss with bcs passives, 2.97 V, 0 C and
* code 3 stopped on "timestep too small" at node vdd 0.28 us after the ramp,
* as the shifter's coupling devices settled, and mudgm's run took 49 s at tt
* against 19 s with the bound, to the same figure.
.options method=gear reltol=1e-4

.control
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) i(vstart)
tran 50n 81u 0 0.2u
meas tran start_a avg i(vstart) from=60u to=80u

let alive = 1
foreach k 0 1 2 3 4 5
  meas tran output_a find v(s$k) at=80u
  let alive = alive * (output_a ge 16e-6)
end
if alive = 0
  echo "idle_ua = void (an output is below 16 uA)"
else
  let idle_ua = 1e6 * start_a
  print idle_ua
end
.endc
.end
