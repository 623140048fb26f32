* mudgm_hv VDDL order bench
* ---------------------------------------------------------------------------
*  vddl_order.sp    VDDL rising before or after VDDH
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=3.3 vddl=1.2 trim=8 lag=20u

* Both rails ramp in 1 us, VDDL starting lag after VDDH
.param high_start={lag < 0 ? 1u - lag : 1u}
.param low_start={high_start + lag}
vhigh   supplyh 0 pwl(0 0 {high_start} 0 {high_start + 1u} {vdd})
rhigh   supplyh vddh 10
vlow    supplyl 0 pwl(0 0 {low_start} 0 {low_start + 1u} {vddl})
rlow    supplyl vddl 10

* TRIM comes from a register on VDDL, so each bit follows that rail
xtrim   supplyl trim0 trim1 trim2 trim3 mudgm_trim_follow code={trim}
xpd     pd mudgm_pd_low

xdut    vddh vddl 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_hv
xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, 5 of 30 mismatch samples stopped
* on "timestep too small" at node vddh while the shifter resolved mid-ramp.
.options method=gear maxord=1 reltol=1e-4
.csparam high_start={high_start}
.csparam low_start={low_start}

.control
save i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)

* Judged from the end of the later ramp
let later = high_start + 1e-6
if low_start gt high_start
  let later = low_start + 1e-6
end
let early = later + 50e-6
let late = later + 250e-6
let stop = late + 1e-6
tran 50n $&stop 0 0.2u

* Each output 50 us after the later rail is up, against 250 us after it
foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran early_a find i(v.$meter) at=$&early
  meas tran late_a find i(v.$meter) at=$&late
  let iout_ua = 1e6 * early_a
  print iout_ua
  if late_a lt 16e-6
    echo "settle_pct = void (the output is below 16 uA 250 us after the later rail)"
  else
    let settle_pct = 100 * abs(early_a / late_a - 1)
    print settle_pct
  end
end
.endc
.end
