* mudgm trim loading bench
* ---------------------------------------------------------------------------
*  trimload.sp    trim code loaded while the generator runs
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 from=0 to=8

* Code from through the ramp and after, code to from 150 us, 1 ns edges
.param step=150u
.param from0={from - 2 * floor(from / 2)}          to0={to - 2 * floor(to / 2)}
.param from1={floor(from / 2) - 2 * floor(from / 4)} to1={floor(to / 2) - 2 * floor(to / 4)}
.param from2={floor(from / 4) - 2 * floor(from / 8)} to2={floor(to / 4) - 2 * floor(to / 8)}
.param from3={floor(from / 8)}                     to3={floor(to / 8)}
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vbit0   bit0 0 pwl(0 {vlogic * from0} {step} {vlogic * from0} {step + 1n} {vlogic * to0})
vbit1   bit1 0 pwl(0 {vlogic * from1} {step} {vlogic * from1} {step + 1n} {vlogic * to1})
vbit2   bit2 0 pwl(0 {vlogic * from2} {step} {vlogic * from2} {step + 1n} {vlogic * to2})
vbit3   bit3 0 pwl(0 {vlogic * from3} {step} {vlogic * from3} {step + 1n} {vlogic * to3})
rbit0   bit0 trim0 1k
rbit1   bit1 trim1 1k
rbit2   bit2 trim2 1k
rbit3   bit3 trim3 1k
xpd     pd mudgm_pd_low
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, runs stopped on "timestep too
* small" at node vdd while the PD input stage switched, at a time that
* moved with any change to the netlist.
.options method=gear maxord=1 reltol=1e-4

.control
save i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)
tran 50n 450u 0 0.2u

foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran before_a find i(v.$meter) at=149u
  meas tran judged_a find i(v.$meter) at=200u
  meas tran final_a find i(v.$meter) at=449u
  meas tran lowest_a min i(v.$meter) from=150u to=449u

  * Within 1 % 50 us after the step, against the value 300 us after it
  if final_a lt 10e-6
    echo "settle_pct = void (the output is below 10 uA 300 us after the step)"
  else
    let settle_pct = 100 * abs(judged_a / final_a - 1)
    print settle_pct
  end

  * Lowest current during the step against the lower settled current
  let lowest_ua = 1e6 * lowest_a
  print lowest_ua
  let lower_a = before_a
  if final_a lt before_a
    let lower_a = final_a
  end
  let dip_ratio = lowest_a / lower_a
  print dip_ratio
end
.endc
.end
