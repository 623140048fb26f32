* mudgm start-up plot bench
* ---------------------------------------------------------------------------
*  plot_startup.sp    start-up waveforms for doc/plot_startup.png
* ---------------------------------------------------------------------------
* tcl/plots.tcl reads startup_1us.dat and startup_100us.dat from the run
* folder.
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 ramp=1u

vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* Gear with a tighter reltol, as in the startup bench, because the end of the
* 1 us ramp is stiff.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtb.vdd) v(s0) v(s4)
foreach rise_us 1 100
  let rise = $rise_us * 1e-6
  alterparam ramp = $&rise
  reset
  let early = 1e-6 + rise + 50e-6
  let stop = 1e-6 + rise + 250e-6
  tran 50n $&stop 0 0.2u

  let vdd_v = v(xtb.vdd)
  let sink_a = v(s0)
  let source_a = v(s4)
  wrdata startup_{$rise_us}us.dat vdd_v sink_a source_a

  * Sink 0 and source 0 50 us after the ramp
  meas tran sink_early find v(s0) at=$&early
  meas tran source_early find v(s4) at=$&early
  let iout_ua = 1e6 * sink_early
  print iout_ua
  let iout_ua = 1e6 * source_early
  print iout_ua
end
.endc
.end
