* mudgm_hv power-down budget bench
* ---------------------------------------------------------------------------
*  budget_hv_pd.sp    supply current of mudgm_hv with PD high, block by block
* ---------------------------------------------------------------------------
* The five leaves are joined here as in spice/mudgm_hv.spice, but each takes
* VDDH through an ammeter of its own. The wire loads are left out, since
* they carry no current with PD held.

.param vdd=3.3 trim=8 vddl=1.2

vsupply vddh 0 {vdd}
vcore   vddh vdd_core    0
vstart  vddh vdd_start   0
vcas    vddh vdd_casbias 0
vfilt   vddh vdd_filter  0
vbank   vddh vdd_bank    0
vlow    vddl 0 {vddl}
vpd     pd   0 {vddl}
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}

xcore  vdd_core    0 trim0 trim1 trim2 trim3 vcp vp vn awake sleep           mudgm_hv_core
xstart vdd_start   vddl 0 vp vcp vn pd awake sleep                          mudgm_hv_start
xcas   vdd_casbias 0 vn vcp awake                                           mudgm_hv_casbias
xfilt  vdd_filter  0 vp vpf vnr vnf awake sleep                             mudgm_hv_filter
xbank  vdd_bank    0 vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep mudgm_hv_bank

* Every pin at the middle of its compliance range
vsinks   isnk0 0 {sink_mid}
esink1   isnk1 0 isnk0 0 1
esink2   isnk2 0 isnk0 0 1
esink3   isnk3 0 isnk0 0 1
vsources isrc0 0 {source_mid}
esource1 isrc1 0 isrc0 0 1

.include fixture.spice
.options method=gear reltol=1e-4

.control
tran 50n 200u 0 1u
let last = length(i(vsupply)) - 1

* Each block's VDDH current, VDDL's current and the sum at the end of the run
let core_ua = 1e6 * i(vcore)[$&last]
let start_ua = 1e6 * i(vstart)[$&last]
let casbias_ua = 1e6 * i(vcas)[$&last]
let filter_ua = 1e6 * i(vfilt)[$&last]
let bank_ua = 1e6 * i(vbank)[$&last]
let vddl_ua = -1e6 * i(vlow)[$&last]
let total_ua = -1e6 * i(vsupply)[$&last] + vddl_ua
print core_ua
print start_ua
print casbias_ua
print filter_ua
print bank_ua
print vddl_ua
print total_ua

* The first sink and the first source with PD high
let sink_leak_na = 1e9 * abs(i(vsinks)[$&last])
let source_leak_na = 1e9 * abs(i(vsources)[$&last])
print sink_leak_na
print source_leak_na
.endc
.end
