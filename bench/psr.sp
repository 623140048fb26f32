* mudgm psr bench
* ---------------------------------------------------------------------------
*  psr.sp    output current per volt of supply ripple at 1 MHz
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include fixture.spice

.param vdd=1.2 trim=8

* Consumers share the rippled rail, as on the chip
vsupply supply 0 {vdd} ac 1
xtb supply supply s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

.control
op
let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k) ge 16e-6)
end
set alive = $&alive

ac lin 1 1meg 1meg
foreach k 0 1 2 3 4 5
  if $alive = 0
    echo "iout_ua_per_v = void (an output is below 16 uA)"
  else
    let iout_ua_per_v = 1e6 * mag(v(s$k))
    print iout_ua_per_v
  end
end
.endc
.end
