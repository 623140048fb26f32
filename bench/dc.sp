* mudgm dc bench
* ---------------------------------------------------------------------------
*  dc.sp    output currents from the all-off and starved states
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 starved=0

vsupply supply 0 {vdd}
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* Dead states: all-off (starved=0), and vcp high with vp pulled low (starved=1)
.nodeset v(xtb.xdut.xgen.vp)={vdd * (1 - starved)} v(xtb.xdut.xgen.vn)={0.3 * starved}
+ v(xtb.xdut.xgen.vcp)={vdd} v(xtb.xdut.xgen.xbank.vnrt)=0 v(xtb.xdut.xgen.vpf)={vdd * (1 - starved)}
+ v(xtb.xdut.xgen.vnr)=0 v(xtb.xdut.xgen.vnf)=0

.control
foreach state 0 1
  alterparam starved=$state
  reset
  op
  * A fallback transient operating point can leave the filter nodes unsettled,
  * while a DC solution holds them within leakage drops of 0.2 mV or less.
  let offset_p = vecmax(abs(v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)))
  let offset_n = vecmax(abs(v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)))
  let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
  print filter_offset_mv
  set solved = 1
  if filter_offset_mv ge 1
    set solved = 0
  end
  foreach k 0 1 2 3 4 5
    if $solved = 0
      echo "iout_ua = void (unsettled filter nodes)"
    else
      let iout_ua = 1e6 * v(s$k)
      print iout_ua
    end
  end
end
.endc
.end
