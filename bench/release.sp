* mudgm_hv start-up release bench
* ---------------------------------------------------------------------------
*  release.sp    sense copy against the pull-down chain, loop running
* ---------------------------------------------------------------------------
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=3.3 vddl=1.2 trim=8

vhigh   supplyh 0 pwl(0 0 1u 0 2u {vdd})
rhigh   supplyh vddh 10
vlow    vddl 0 {vddl}
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xpd     pd mudgm_pd_low

xdut    vddh vddl 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_hv
xpins   isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_midpoints

* Two more start-up leaves read the running core. In xcopy the sense copy
* sees the core's vp and vcp; in xchain its gate is at VDDH, so only the
* chain conducts. Each sense node is held 0.5 V below VDDH, where the kick
* PMOS is off and the copy's cascode is still saturated, and its source
* carries the copy less the chain (xcopy) or the chain alone (xchain).
ecopyvp  copyvp  0 xdut.vp  0 1
ecopyvcp copyvcp 0 xdut.vcp 0 1
ecopyvn  copyvn  0 xdut.vn  0 1
xcopy    vddh vddl 0 copyvp copyvcp copyvn pd copyawake copysleep mudgm_hv_start
xchain   vddh vddl 0 vddh copyvcp copyvn pd chainawake chainsleep mudgm_hv_start
vcopy    xcopy.sense  0 {vdd - 0.5}
vchain   xchain.sense 0 {vdd - 0.5}

* The alive floor of the corner's code, in amperes
vfloor  floor 0 {trim < 8 ? 13e-6 : 16e-6}

.options method=gear reltol=1e-4

.control
save v(floor) i(vcopy) i(vchain) i(v.xpins.vsink0) i(v.xpins.vsink1) i(v.xpins.vsink2) i(v.xpins.vsink3) i(v.xpins.vsource0) i(v.xpins.vsource1)
tran 50n 301u 0 0.2u

meas tran copy_net_a find i(vcopy) at=300u
meas tran chain_a find i(vchain) at=300u
let chain_ua = -1e6 * chain_a
let copy_ua = 1e6 * copy_net_a + chain_ua
print copy_ua
print chain_ua

* Release ratio, voided unless the generator runs. The floor is 16 uA (row
* function) at codes 8 to 15; code 0 gives 0.83 of the code-8 current, so
* below code 8 a live generator carries at least 13 uA.
meas tran floor_a find v(floor) at=300u
let alive = 1
foreach meter xpins.vsink0 xpins.vsink1 xpins.vsink2 xpins.vsink3 xpins.vsource0 xpins.vsource1
  meas tran output_a find i(v.$meter) at=300u
  let alive = alive * (output_a ge floor_a)
end
if alive = 0
  echo "release_ratio = void (an output is below its floor)"
else
  let release_ratio = copy_ua / chain_ua
  print release_ratio
end
.endc
.end
