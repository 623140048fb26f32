* mudgm startup bench
* ---------------------------------------------------------------------------
*  startup.sp    settling after 1 us and 100 us supply ramps
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 ramp=1u

vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* Gear with a tighter reltol: the rppd and rhigh models make the end of the
* 1 us ramp stiff, and the defaults can stop on "timestep too small".
.options method=gear reltol=1e-4

.control
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) i(vsupply)
foreach rise 1e-6 100e-6
  alterparam ramp=$rise
  reset
  let early = 1e-6 + $rise + 50e-6
  let late = 1e-6 + $rise + 250e-6
  let stop = late + 1e-6
  tran 50n $&stop 0 0.2u

  * Each output 50 us after the ramp against its value 250 us after it
  foreach k 0 1 2 3 4 5
    meas tran early_a find v(s$k) at=$&early
    meas tran late_a find v(s$k) at=$&late
    let iout_ua = 1e6 * early_a
    print iout_ua
    if late_a lt 16e-6
      echo "settle_pct = void (the output is below 16 uA 250 us after the ramp)"
    else
      let settle_pct = 100 * abs(early_a / late_a - 1)
      print settle_pct
    end
  end

  * Supply current less the two sourced outputs, 1 us ramp only
  if $rise = 1e-6
    meas tran supply_a find i(vsupply) at=$&late
    meas tran source0_a find v(s4) at=$&late
    meas tran source1_a find v(s5) at=$&late
    let idd_ua = 1e6 * (-supply_a - source0_a - source1_a)
    print idd_ua
  end
end
.endc
.end
