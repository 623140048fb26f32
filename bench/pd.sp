* mudgm power-down bench
* ---------------------------------------------------------------------------
*  pd.sp    outputs and supply with PD high, off and wake
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8 edge=10n

* PD rises at 150 us and falls at 400 us, each through a linear edge
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vpd     pdlevel 0 pwl(0 0 150u 0 {150u + edge} {vlogic} 400u {vlogic} {400u + edge} 0)
rpd     pdlevel pd 1k
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler. With second-order gear, runs stopped on "timestep too
* small" at node vdd while the PD input stage switched, at a time that
* moved with any change to the netlist.
.options method=gear maxord=1 reltol=1e-4
.csparam edge={edge}

.control
save i(vsupply) i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)
tran 50n 700u 0 0.2u

* Judged from the end of each PD edge
let off_from = 150e-6 + edge + 20e-6
let wake_at = 400e-6 + edge + 50e-6

* Supply current, PD high, averaged over 40 us before PD falls
meas tran supply_a avg i(vsupply) from=350u to=390u
let idd_ua = -1e6 * supply_a
print idd_ua

foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran on_a find i(v.$meter) at=149u
  let magnitude = abs(i(v.$meter))
  meas tran off_a max magnitude from=$&off_from to=399u
  meas tran high_a avg i(v.$meter) from=350u to=390u
  meas tran wake_a find i(v.$meter) at=$&wake_at
  meas tran final_a find i(v.$meter) at=699u

  * Output with PD high, its pin held at its compliance midpoint
  let leak_na = 1e9 * abs(high_a)
  print leak_na

  * Off within 20 us of the PD rise, against the value before it
  if on_a lt 16e-6
    echo "off_pct = void (the output is below 16 uA before PD rises)"
  else
    let off_pct = 100 * off_a / on_a
    print off_pct
  end

  * Wake 50 us after PD falls, against the value 300 us later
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
