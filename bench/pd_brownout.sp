* mudgm power-down brown-out bench
* ---------------------------------------------------------------------------
*  pd_brownout.sp    brown-out to 0.5 V with PD high
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

* The generator runs, PD rises at 100 us, the rail dips to 0.5 V from 200
* to 240 us through 10 us edges with PD following it up to its logic level,
* and PD falls at 400 us
vsupply supply 0 pwl(0 0 1u {vdd} 200u {vdd} 210u 0.5 230u 0.5 240u {vdd})
rsupply supply vdd 10
vhigh   high 0 pwl(0 0 100u 0 {100u + 10n} 1 400u 1 {400u + 10n} 0)
bpd     pdlevel 0 v = min(v(supply), {vlogic}) * v(high)
rpd     pdlevel pd 1k
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, runs stopped on "timestep too
* small" at node vdd while the PD input stage switched, at a time that
* moved with any change to the netlist.
.options method=gear maxord=1 reltol=1e-4

.control
save i(vsupply) i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)
tran 50n 700u 0 0.2u

* Supply current with PD high, after the rail has come back
meas tran supply_a avg i(vsupply) from=350u to=390u
let idd_ua = -1e6 * supply_a
print idd_ua

foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  * Output with PD high, after the rail has come back
  meas tran high_a avg i(v.$meter) from=350u to=390u
  let leak_na = 1e9 * abs(high_a)
  print leak_na

  * Wake 50 us after PD falls, against the value 250 us later
  meas tran wake_a find i(v.$meter) at=450u
  meas tran final_a find i(v.$meter) at=699u
  let wake_ua = 1e6 * wake_a
  print wake_ua
  if final_a lt 16e-6
    echo "wake_pct = void (the output is below 16 uA at the end of the run)"
  else
    let wake_pct = 100 * abs(wake_a / final_a - 1)
    print wake_pct
  end
end
.endc
.end
