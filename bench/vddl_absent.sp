* mudgm_hv VDDL absent bench
* ---------------------------------------------------------------------------
*  vddl_absent.sp    VDDH ramps with VDDL held at 0 V
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=3.3 vddl=1.2 trim=8 ramp=1u

* VDDL stays at 0 V, so TRIM and PD, which follow it, read as zero
vhigh   supplyh 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
rhigh   supplyh vddh 10
vlow    supplyl 0 0
rlow    supplyl vddl 10
xtrim   supplyl trim0 trim1 trim2 trim3 mudgm_trim_follow code={trim}
xpd     pd mudgm_pd_low

xdut    vddh vddl 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_hv
xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, 5 of 30 mismatch samples stopped
* on "timestep too small" at node vddh while the shifter resolved mid-ramp.
.options method=gear maxord=1 reltol=1e-4
.csparam ramp={ramp}

.control
save v(vddh) v(xdut.awake) v(xdut.sleep) i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)

let ramp_end = 1e-6 + ramp
let early = ramp_end + 50e-6
let late = ramp_end + 250e-6
let stop = late + 1e-6
tran 50n $&stop 0 0.2u

* Shifter outputs from the end of the ramp, against VDDH
let awake_share = v(xdut.awake) / v(vddh)
let sleep_share = v(xdut.sleep) / v(vddh)
meas tran awake_lowest min awake_share from=$&ramp_end to=$&late
meas tran sleep_highest max sleep_share from=$&ramp_end to=$&late
let awake_pct = 100 * awake_lowest
let sleep_pct = 100 * abs(sleep_highest)
print awake_pct
print sleep_pct

* Each output 50 us after the ramp, at code 0, against 250 us after it.
* Code 0 gives 0.83 of the code-8 current, whose floor is 16 uA (row
* function), so a live generator carries at least 13 uA here.
foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran early_a find i(v.$meter) at=$&early
  meas tran late_a find i(v.$meter) at=$&late
  let iout_ua = 1e6 * early_a
  print iout_ua
  if late_a lt 13e-6
    echo "settle_pct = void (the output is below 13 uA 250 us after the ramp)"
  else
    let settle_pct = 100 * abs(early_a / late_a - 1)
    print settle_pct
  end
end
.endc
.end
