* mudgm noise plot bench
* ---------------------------------------------------------------------------
*  plot_noise.sp    noise density curves for doc/plot_noise.png
* ---------------------------------------------------------------------------
* tcl/plots.tcl reads noise_s0.dat (sink 0) and noise_s4.dat (source 0) from
* the run folder.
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
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let alive = (v(s0) ge 16e-6) * (v(s4) ge 16e-6)
set alive = $&alive

* A DC solution holds both filter resistors within leakage drops
let offset_p = vecmax(abs(v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "an output is below 16 uA"
if filter_offset_mv ge 1
  set alive = 0
  set reason = "unsettled filter nodes"
end

* Each sense node carries its output current at 1 V per A. The spectrum is
* the plot before the integrated one, and its points 20 and 80 fall on 1 kHz
* and 1 MHz.
foreach k 0 4
  noise v(s$k) vsupply dec 20 100 100meg
  setplot previous
  if $alive = 0
    echo "density_1khz_pa = void ($reason)"
    echo "density_1mhz_pa = void ($reason)"
  else
    wrdata noise_s{$k}.dat onoise_spectrum
    let density_1khz_pa = 1e12 * onoise_spectrum[20]
    let density_1mhz_pa = 1e12 * onoise_spectrum[80]
    print density_1khz_pa density_1mhz_pa
  end
end
.endc
.end
