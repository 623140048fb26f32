* mudgm ramp bench
* ---------------------------------------------------------------------------
*  ramp.sp    settling and kick re-arming on a 10 ms supply ramp
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 ramp=10m

vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

* Second-order gear at reltol 1e-3. Each integration tried so far stopped on
* "timestep too small" at node vdd in some netlist, at slow while the loop
* regenerated out of its vcp-high state near 0.8 V of rail, and at tt near
* 0.67 V; doc/design_failures.rst notes 25 and 32 list the attempts.
.options method=gear reltol=1e-3

.control
let ramp = 10e-3
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(supply) v(xtb.xdut.xgen.xstart.kick)
let early = 1e-6 + $&ramp + 50e-6
let late = 1e-6 + $&ramp + 250e-6
let stop = late + 1e-6
* A millisecond ramp with no maximum step stopped on "timestep too small"
* while the kick toggled below the operating range, about 380 times at slow
* between 0.19 and 0.66 V of rail. With the core extracted with wire
* resistance, a 0.2 us maximum step took over 10 minutes at tt; 2 us holds
* the run to under 3 minutes at each corner.
tran 50n $&stop 0 2u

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

* Kick rising edges once the rail is inside the operating range
let high = v(xtb.xdut.xgen.xstart.kick) gt (0.5 * v(supply))
let last = length(high) - 1
let before = last - 1
let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
let inside = v(supply)[1,$&last] ge 1.08
let kick_rearms = $&last * mean(rising * inside)
print kick_rearms
.endc
.end
