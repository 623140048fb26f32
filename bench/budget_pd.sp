* mudgm power-down budget bench
* ---------------------------------------------------------------------------
*  budget_pd.sp    supply current with PD high, block by block
* ---------------------------------------------------------------------------
* The five leaves are joined here as in spice/mudgm.spice, but each takes its
* supply through an ammeter of its own. The wire loads are left out, since
* they carry no current with PD held.

.param vdd=1.2 trim=8

vsupply vdd 0 {vdd}
vcore   vdd vdd_core    0
vstart  vdd vdd_start   0
vcas    vdd vdd_casbias 0
vfilt   vdd vdd_filter  0
vbank   vdd vdd_bank    0
vpd     pd  0 {vdd}
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}

xcore  vdd_core    0 trim0 trim1 trim2 trim3 vcp vp vn awake sleep           mudgm_core
xstart vdd_start   0 vp vcp vn pd awake sleep                               mudgm_start
xcas   vdd_casbias 0 vn vcp awake                                           mudgm_casbias
xfilt  vdd_filter  0 vp vpf vnr vnf awake sleep                             mudgm_filter
xbank  vdd_bank    0 vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep mudgm_bank

* Every pin at the middle of its compliance range
vsinks   isnk0 0 0.6
esink1   isnk1 0 isnk0 0 1
esink2   isnk2 0 isnk0 0 1
esink3   isnk3 0 isnk0 0 1
vsources isrc0 0 0.465
esource1 isrc1 0 isrc0 0 1

.include fixture.spice
.options method=gear reltol=1e-4

.control
tran 50n 200u 0 1u
let last = length(i(vsupply)) - 1

* Each block's supply current at the end of the run
let core_ua = 1e6 * i(vcore)[$&last]
let start_ua = 1e6 * i(vstart)[$&last]
let casbias_ua = 1e6 * i(vcas)[$&last]
let filter_ua = 1e6 * i(vfilt)[$&last]
let bank_ua = 1e6 * i(vbank)[$&last]
let total_ua = -1e6 * i(vsupply)[$&last]
print core_ua
print start_ua
print casbias_ua
print filter_ua
print bank_ua
print total_ua

* Devices that reach vdd, and where the largest currents go
let vp_park_ua = 1e6 * abs(@n.xcore.xmpdvp.nsg13_lv_pmos[ids])
let core_nmos_ua = 1e6 * abs(@n.xcore.xmnc2.nsg13_lv_nmos[ids])
let input_pmos_ua = 1e6 * abs(@n.xstart.xmpdip.nsg13_lv_pmos[ids])
let sleep_pmos_ua = 1e6 * abs(@n.xstart.xmpdsp.nsg13_lv_pmos[ids])
let sense_hold_ua = 1e6 * abs(@n.xstart.xmpds.nsg13_lv_pmos[ids])
let vcp_park_ua = 1e6 * abs(@n.xcas.xmpdvcp.nsg13_lv_pmos[ids])
let vpf_park_ua = 1e6 * abs(@n.xfilt.xmpdvpf.nsg13_lv_pmos[ids])
let sink_pull_ua = 1e6 * abs(@n.xbank.xmpdn0.nsg13_lv_pmos[ids])
let sink_mirror_ua = 1e6 * abs(@n.xbank.xmo0.nsg13_lv_nmos[ids])
let source_mirror_ua = 1e6 * abs(@n.xbank.xmpo0.nsg13_lv_pmos[ids])
let reference_pmos_ua = 1e6 * abs(@n.xbank.xmpr.nsg13_lv_pmos[ids])
print vp_park_ua
print core_nmos_ua
print input_pmos_ua
print sleep_pmos_ua
print sense_hold_ua
print vcp_park_ua
print vpf_park_ua
print sink_pull_ua
print sink_mirror_ua
print source_mirror_ua
print reference_pmos_ua
.endc
.end
