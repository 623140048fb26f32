* mudgm_hv VDDL dip bench
* ---------------------------------------------------------------------------
*  vddl_dip.sp    VDDL dip to 0 V with PD low or high
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=3.3 vddl=1.2 trim=8 powerdown=0

* Both rails come up together. With powerdown=1, PD rises at 100 us and
* falls at 350 us. VDDL falls to 0 V from 200 to 210 us and comes back from
* 220 to 230 us.
vhigh   supplyh 0 pwl(0 0 1u 0 2u {vdd})
rhigh   supplyh vddh 10
vlow    supplyl 0 pwl(0 0 1u 0 2u {vddl} 200u {vddl} 210u 0 220u 0 230u {vddl})
rlow    supplyl vddl 10

* TRIM and PD come from logic on VDDL, so each follows that rail
xtrim   supplyl trim0 trim1 trim2 trim3 mudgm_trim_follow code={trim}
vasleep asleep 0 pwl(0 0 100u 0 {100u + 10n} {powerdown} 350u {powerdown} {350u + 10n} 0)
bpd     pdlevel 0 v = v(supplyl) * v(asleep)
rpd     pdlevel pd 1k

xdut    vddh vddl 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_hv
xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Backward Euler, as in the power-down benches, for the PD edges
.options method=gear maxord=1 reltol=1e-4
.csparam powerdown={powerdown}

.control
save i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)
tran 50n 651u 0 0.2u

foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran before_a find i(v.$meter) at=99u

  if powerdown = 0
    * Back 50 us after VDDL returns, against 250 us after it
    meas tran back_a find i(v.$meter) at=280u
    meas tran final_a find i(v.$meter) at=480u
    let back_ua = 1e6 * back_a
    print back_ua
    if final_a lt 16e-6
      echo "back_pct = void (the output is below 16 uA 250 us after VDDL returns)"
    else
      let back_pct = 100 * abs(back_a / final_a - 1)
      print back_pct
    end
  else
    * Off from the return of VDDL until PD falls
    let magnitude = abs(i(v.$meter))
    meas tran off_a max magnitude from=230u to=349u
    if before_a lt 16e-6
      echo "off_na = void (the output is below 16 uA before PD rises)"
    else
      let off_na = 1e9 * off_a
      print off_na
    end

    * Wake 50 us after PD falls, against 250 us after it
    meas tran wake_a find i(v.$meter) at=400u
    meas tran final_a find i(v.$meter) at=650u
    let wake_ua = 1e6 * wake_a
    print wake_ua
    if final_a lt 16e-6
      echo "wake_pct = void (the output is below 16 uA 300 us after PD falls)"
    else
      let wake_pct = 100 * abs(wake_a / final_a - 1)
      print wake_pct
    end
  end
end
.endc
.end
