* mudgm power-down plot bench
* ---------------------------------------------------------------------------
*  plot_wake.sp    power-down and wake waveforms for doc/plot_wake.png
* ---------------------------------------------------------------------------
* tcl/plots.tcl reads wake.dat from the run folder.
.include ../spice/mudgm.spice
.include ../spice/mudgm_hv.spice
.include ../build/xschem/mudgm_leaves.spice
.include ../build/xschem/mudgm_hv_leaves.spice
.include fixture.spice

.param vdd=1.2 trim=8

* PD rises at 100 us and falls at 200 us, 10 ns edges
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vpd     pdlevel 0 pwl(0 0 100u 0 100.01u {vdd} 200u {vdd} 200.01u 0)
rpd     pdlevel pd 1k
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={trim}
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator

* Pins at the middle of their compliance ranges, through ammeters
vsink0   sink0   0 0.6
vsource0 source0 0 0.465
vin0     sink0 isnk0 0
vout0    isrc0 source0 0
vsink1   isnk1 0 0.6
vsink2   isnk2 0 0.6
vsink3   isnk3 0 0.6
vsource1 isrc1 0 0.465

* Backward Euler, as in the power-down bench
.options method=gear maxord=1 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) i(vin0) i(vout0)
tran 50n 400u 0 0.2u

let pd_v = v(pd)
let sink_a = i(vin0)
let source_a = i(vout0)
wrdata wake.dat pd_v sink_a source_a

* Sink 0 and source 0 50 us after PD falls
meas tran sink_wake find i(vin0) at=250u
meas tran source_wake find i(vout0) at=250u
let iout_ua = 1e6 * sink_wake
print iout_ua
let iout_ua = 1e6 * source_wake
print iout_ua
.endc
.end
