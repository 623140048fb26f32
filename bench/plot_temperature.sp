* mudgm temperature plot bench
* ---------------------------------------------------------------------------
*  plot_temperature.sp    sink current curves for doc/plot_temperature.png
* ---------------------------------------------------------------------------
* tcl/plots.tcl reads temperature_CODE_110.dat and temperature_CODE_0.dat
* from the run folder.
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(s0) v(xtb.xdut.xgen.vp) v(xtb.xdut.xgen.vpf) v(xtb.xdut.xgen.vnr) v(xtb.xdut.xgen.vnf)

* Each sweep starts from 27 C, because a first operating point at 0 C can
* miss the DC solution and fall back to a transient one.
foreach code 0 4 8 12 15
  alterparam trim = $code
  reset
  foreach stop 110 0
    let step = 1
    if $stop lt 27
      let step = -1
    end
    dc temp 27 $stop $&step
    let iout_a = v(s0)

    * A DC solution holds both filter resistors within leakage drops
    let offset_p = vecmax(abs(v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)))
    let offset_n = vecmax(abs(v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)))
    let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
    if filter_offset_mv ge 1
      echo "iout_ua = void (unsettled filter nodes, code $code, 27 to $stop C)"
    else
      wrdata temperature_{$code}_{$stop}.dat iout_a
      let iout_ua = 1e6 * iout_a[length(iout_a) - 1]
      print iout_ua
    end
  end
end
.endc
.end
