* mudgm power-down ramp bench
* ---------------------------------------------------------------------------
*  pd_ramp.sp    wake after a supply ramp with PD high
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 ramp=1u

* PD follows the rail, up to its logic level, from 0 V and falls 20 us after a 1 us ramp ends, or
* 30 us into a 100 us ramp, with the rail at about a third of its value
.param release={ramp < 10u ? 1u + ramp + 20u : 1u + 30u}
vsupply supply 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
rsupply supply vdd 10
vhigh   high 0 pwl(0 1 {release} 1 {release + 10n} 0)
bpd     pdlevel 0 v = min(v(supply), {vlogic}) * v(high)
rpd     pdlevel pd 1k
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, runs stopped on "timestep too
* small" at node vdd while the PD input stage switched, at a time that
* moved with any change to the netlist.
.options method=gear maxord=1 reltol=1e-4
.csparam ramp={ramp}
.csparam release={release}

.control
save v(supply) v(pd) i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)

* Judged 50 us after the later of the PD fall and the ramp's end
let judged = release + 50e-6
if 1e-6 + ramp gt release
  let judged = 1e-6 + ramp + 50e-6
end
let late = judged + 250e-6
let stop = late + 1e-6
tran 50n $&stop 0 0.2u

foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran wake_a find i(v.$meter) at=$&judged
  meas tran final_a find i(v.$meter) at=$&late
  let wake_ua = 1e6 * wake_a
  print wake_ua
  if final_a lt 16e-6
    echo "wake_pct = void (the output is below 16 uA 300 us after PD falls)"
  else
    let wake_pct = 100 * abs(wake_a / final_a - 1)
    print wake_pct
  end
end
.endc
.end
