* mudgm_hv budget core bench
* ---------------------------------------------------------------------------
*  budget_hv_core.sp    core gm times Rs and supply split of mudgm_hv
* ---------------------------------------------------------------------------
* Reference values for K = 4, beside the figures in the error budget:
*   square law        gm1 Rs = 2 (1 - 1/sqrt(K)) = 1    a = 2
*   weak inversion    gm1 Rs = ln K = 1.386             a = 1
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

* vddl above 0 selects mudgm_hv in the fixture; each corner sets its own.
.param vdd=3.3 trim=8 vddl=1.2

* The consumers stay on the fixed rail "load", so the sweep of VDDH below
* moves the generator alone.
vsupply supply 0 {vdd}
vload   load   0 {vdd}
xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={trim}

.control
op
let alive = 1
foreach k 0 1 2 3 4 5
  let alive = alive * (v(s$k) ge 16e-6)
end
set alive = $&alive

* A fallback transient operating point can leave the filter nodes unsettled,
* while a DC solution holds them within leakage drops of 0.2 mV or less.
let offset_p = vecmax(abs(v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)))
let offset_n = vecmax(abs(v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)))
let filter_offset_mv = 500 * (offset_p + offset_n + abs(offset_p - offset_n))
print filter_offset_mv
set reason = "an output is below 16 uA"
if filter_offset_mv ge 1
  set alive = 0
  set reason = "unsettled filter nodes"
end

* Trim code read back from the fixture's bit drives, which swing to VDDL
let code = (v(xtb.xtrim.bit0) + 2 * v(xtb.xtrim.bit1) + 4 * v(xtb.xtrim.bit2) +
+ 8 * v(xtb.xtrim.bit3)) / v(xtb.xdut.vddl)
let code = floor(code + 0.5)
set code = $&code

* ---------------------------------------------------------------------------
*  Core operating point at the corner's code
* ---------------------------------------------------------------------------
* Rs is the voltage on node s over the current of the four MN2 units. The
* trim switches stay lv devices on VDDL levels. The sink-to-source offset is
* signed, in percent of the pair's mean, without mismatch.
let gm1 = @n.xtb.xdut.xgen.xcore.xmn1.nsg13_hv_nmos[gm]
let id1 = @n.xtb.xdut.xgen.xcore.xmn1.nsg13_hv_nmos[ids]
let id2 = @n.xtb.xdut.xgen.xcore.xmn2a.nsg13_hv_nmos[ids] + @n.xtb.xdut.xgen.xcore.xmn2b.nsg13_hv_nmos[ids] +
+ @n.xtb.xdut.xgen.xcore.xmn2c.nsg13_hv_nmos[ids] + @n.xtb.xdut.xgen.xcore.xmn2d.nsg13_hv_nmos[ids]
let rs_ohm = v(xtb.xdut.xgen.xcore.s) / id2
let gm1_rs = gm1 * rs_ohm
let gm_id_core = gm1 / id1
let iout_ua = 1e6 * v(s0)
let sink_source_pct = 200 * (v(s0) - v(s4)) / (v(s0) + v(s4))
let kick_leak_na = 1e9 * abs(@n.xtb.xdut.xgen.xstart.xmkn.nsg13_hv_pmos[ids])

* Largest on-resistance of the trim switches that are on at this code
let switch_ids = vector(4)
let switch_vds = vector(4)
let switch_ids[0] = abs(@n.xtb.xdut.xgen.xcore.xsw0.nsg13_lv_nmos[ids])
let switch_ids[1] = abs(@n.xtb.xdut.xgen.xcore.xsw1.nsg13_lv_nmos[ids])
let switch_ids[2] = abs(@n.xtb.xdut.xgen.xcore.xsw2.nsg13_lv_nmos[ids])
let switch_ids[3] = abs(@n.xtb.xdut.xgen.xcore.xsw3.nsg13_lv_nmos[ids])
let switch_vds[0] = abs(@n.xtb.xdut.xgen.xcore.xsw0.nsg13_lv_nmos[vds])
let switch_vds[1] = abs(@n.xtb.xdut.xgen.xcore.xsw1.nsg13_lv_nmos[vds])
let switch_vds[2] = abs(@n.xtb.xdut.xgen.xcore.xsw2.nsg13_lv_nmos[vds])
let switch_vds[3] = abs(@n.xtb.xdut.xgen.xcore.xsw3.nsg13_lv_nmos[vds])
let switch_ohm = 0
foreach k 0 1 2 3
  if switch_ids[$k] gt 1e-6
    let resistance = switch_vds[$k] / switch_ids[$k]
    if resistance gt switch_ohm
      let switch_ohm = resistance
    end
  end
end
set centre = $curplot

* ---------------------------------------------------------------------------
*  Exponent a from the codes either side
* ---------------------------------------------------------------------------
* Each op opens a new plot, so every result is kept in its own plot and
* read back by the plot's name.
foreach step -1 1
  let next = $code + $step
  if next lt 0
    let next = 0
  end
  if next gt 15
    let next = 15
  end
  alterparam trim = $&next
  reset
  op
  let id1 = @n.xtb.xdut.xgen.xcore.xmn1.nsg13_hv_nmos[ids]
  let id2 = @n.xtb.xdut.xgen.xcore.xmn2a.nsg13_hv_nmos[ids] + @n.xtb.xdut.xgen.xcore.xmn2b.nsg13_hv_nmos[ids] +
  + @n.xtb.xdut.xgen.xcore.xmn2c.nsg13_hv_nmos[ids] + @n.xtb.xdut.xgen.xcore.xmn2d.nsg13_hv_nmos[ids]
  let rs_ohm = v(xtb.xdut.xgen.xcore.s) / id2
  if $step lt 0
    set below = $curplot
  else
    set above = $curplot
  end
end

* ---------------------------------------------------------------------------
*  Output 0 over temperature at the corner's code
* ---------------------------------------------------------------------------
alterparam trim = $code
reset
dc temp 0 110 1
let celsius = "temp-sweep"
set sweep = $curplot

* ---------------------------------------------------------------------------
*  Core and outputs over the VDDH range
* ---------------------------------------------------------------------------
* 2.97 to 3.63 V in 24 steps, 3.3 V at index 12. Node s is the core current
* times Rs. The outputs over the core current give the bank's own share,
* cascode bias tracking and output stack together.
reset
dc vsupply 2.97 3.63 0.0275
set rail = $curplot

* ---------------------------------------------------------------------------
*  Figures
* ---------------------------------------------------------------------------
setplot $centre
if $alive = 0
  foreach name gm1_rs gm_id_core rs_ohm iout_ua sink_source_pct kick_leak_na switch_ohm exponent_a iout_0c_ua iout_27c_ua iout_110c_ua core_dvdd_pct sink_dvdd_pct source_dvdd_pct sink_core_dvdd_pct source_core_dvdd_pct
    echo "$name = void ($reason)"
  end
else
  print gm1_rs gm_id_core rs_ohm iout_ua sink_source_pct kick_leak_na switch_ohm
  let exponent_a = ln({$above}.id1 / {$below}.id1) / ln({$below}.rs_ohm / {$above}.rs_ohm)
  print exponent_a
  let iout_0c_ua = 1e6 * {$sweep}.v(s0)[0]
  let iout_27c_ua = 1e6 * {$sweep}.v(s0)[27]
  let iout_110c_ua = 1e6 * {$sweep}.v(s0)[110]
  print iout_0c_ua iout_27c_ua iout_110c_ua
  let core = {$rail}.v(xtb.xdut.xgen.xcore.s)
  let sink = {$rail}.v(s0)
  let source = {$rail}.v(s4)
  let core_dvdd_pct = 100 * (vecmax(core) - vecmin(core)) / core[12]
  let sink_dvdd_pct = 100 * (vecmax(sink) - vecmin(sink)) / sink[12]
  let source_dvdd_pct = 100 * (vecmax(source) - vecmin(source)) / source[12]
  let sink_core = sink / core
  let source_core = source / core
  let sink_core_dvdd_pct = 100 * (vecmax(sink_core) - vecmin(sink_core)) / sink_core[12]
  let source_core_dvdd_pct = 100 * (vecmax(source_core) - vecmin(source_core)) / source_core[12]
  print core_dvdd_pct sink_dvdd_pct source_dvdd_pct sink_core_dvdd_pct source_core_dvdd_pct
end
.endc
.end
