* mudgm supply bench
* ---------------------------------------------------------------------------
*  supply.sp    output current change over 1.08 to 1.32 V
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include fixture.spice

.param vdd=1.2 trim=8

* Consumers share the swept rail, as on the chip
vsupply supply 0 {vdd}
xtb supply supply s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

.control
dc vsupply 1.08 1.32 0.01
let nominal = 12

let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k)[nominal] ge 16e-6)
end
set alive = $&alive

* Largest minus smallest current over the sweep, over the current at 1.2 V
foreach k 0 1 2 3 4 5
  if $alive = 0
    echo "dvdd_pct = void (an output is below 16 uA)"
  else
    let dvdd_pct = 100 * (vecmax(v(s$k)) - vecmin(v(s$k))) / v(s$k)[nominal]
    print dvdd_pct
  end
end
.endc
.end
