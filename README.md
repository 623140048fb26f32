# mudgm

mudgm is a constant-gm bias current generator for an inference accelerator,
on IHP SG13G2 with sg13_lv devices. It delivers four 20 uA sinks and two
20 uA sources to the clock synthesizer, SerDes front end and thermal sensors,
from a 1.08 to 1.32 V analog rail over 0 to 110 C. Its key figure is output
current noise, at most 25 nA rms from 10 kHz to 10 MHz on each output.

A self-biased beta multiplier (K = 4, rppd source resistor Rs with a 4-bit
static trim) sets a current whose gm tracks 1/Rs. A start-up, a cascode bias,
an rhigh/MIM filter on the output mirror gates and a bank of cascoded mirrors
surround it. A 3.3 V variant on sg13_hv devices for the I/O ring,
mudgm_hv, exists as a schematic (Section 4).

## 1 Block diagram

The diagram follows the drawn macro: the core column on the left, the filter
in the middle and the bank on the right, with VDD along the top edge and VSS
along the bottom. Arrows point from the block that drives a net to the
blocks that use it.

```
        PD                          VDD (top edge)
        |
  +-----v----+------------+   vp, vcp   +-----------+          +-----------+
  |  start   |  casbias   |----------------------------------->|           |--> ISNK0
  |          |            |   (over the filter, vdd shields)   |           |--> ISNK1
  +--vn,vcp--+--vn, vcp---+             |           |   vpf    |   bank    |--> ISRC0
  |                       |     vp      |  filter   |--------->| sink ref, |
  |         core          |------------>| rhigh,MIM |   vnf    | 4 sinks,  |
  |      beta mult        |             |           |--------->| 2 sources |--> ISRC1
  |       K=4, Rs         |             |           |   vnr    |           |--> ISNK2
  |                       |             |           |<---------|           |--> ISNK3
  +-----------------------+             +-----------+          +-----------+
       TRIM[3:0]                            VSS (bottom edge)
```

The core is a cascoded PMOS 1:1 mirror over an NMOS pair (MN1 and four MN2
units), with self-biased NMOS cascodes so that MN2 never sees the supply. The
start-up senses a cascoded 1/10 copy of the core current and, until it flows,
raises vn and pulls vcp low. The cascode bias sets vcp by an rppd drop.
The sink reference copies vp into an NMOS diode whose gate vnr is filtered
for the sinks, and the top of its cascode stack biases the sink cascodes.
The sources take the filtered vp. PD high parks the core's gates, holds the
start-up's kick off and reverse biases every output cascode, so that every
bias current stops (doc/datasheet.rst Section 5).

## 2 Pins

The generator has the following pins, all referred to VSS.

| Pin       | Direction | Edge, layer         | Description                                         |
|-----------|-----------|---------------------|-----------------------------------------------------|
| VDD       | supply    | top, TopMetal2      | 1.08 to 1.32 V analog rail                          |
| VSS       | supply    | bottom, TopMetal2   | ground and substrate                                |
| PD        | input     | top, Metal3         | power-down, CMOS levels on VDD, high turns every output and branch off |
| TRIM[3:0] | input     | bottom, Metal2      | static trim code, CMOS levels on VDD, code 8 is mid |
| ISNK[3:0] | output    | right, Metal3       | 20 uA sinks, current flows into the pin             |
| ISRC[1:0] | output    | right, Metal3       | 20 uA sources, current flows out of the pin         |

Each code step raises the output current by 1.98 to 3.04 %, and the range
is 0.832 to 1.206 times the code-8 current (trim bench at the typical
corner, every leaf extracted). doc/datasheet.rst is the
datasheet, with the trim, the application, the layout and the model.

## 3 Results

The table below is from `signoff run signoff/mudgm.toml` in `.ci/run` on a
clean clone, which took 27 min 59 s for all eight configurations, at the locked
corners tt (1.2 V, 27 C, code 8), slow (ss, wcs, 1.08 V, 0 C, code 11) and
fast (ff, bcs, 1.32 V, 110 C, code 4). Every row ran with all five leaves
extracted from their layouts, the core with wire resistance and capacitance
and the start-up, cascode bias, filter and bank with capacitance only, and
with the top's routing loads in spice/mudgm.spice, which the Netlist column
calls drawn. Worst is the worst value over every output, corner, ramp, PD
edge and code step. The rows below the locked ones are the project's own,
beyond the locked limits.

| Row                     | Limit            | Worst    | Corner      | Netlist   | Status                 |
|-------------------------|------------------|----------|-------------|-----------|------------------------|
| function_tt             | 19.2 to 20.8 uA  | 20.11    | tt          | drawn     | met                    |
| function                | 16 to 30 uA      | 17.65    | slow        | drawn     | met                    |
| noise                   | at most 25 nA    | 13.90    | fast        | drawn     | met                    |
| trim                    | 19.2 to 20.8 uA  | 19.72    | slow, 27 C  | drawn     | met                    |
| supply                  | at most 2 %      | 1.02     | slow        | drawn     | met                    |
| mismatch_sinks          | at most 1 %      | 0.59     | tt, 30 runs | drawn     | met                    |
| mismatch_sources        | at most 1 %      | 0.43     | tt, 30 runs | drawn     | met                    |
| mismatch_sink_source    | at most 1 %      | 0.80     | tt, 30 runs | drawn     | met                    |
| startup                 | at most 1 %      | 0.014    | slow        | drawn     | met                    |
| startup_alive           | at least 16 uA   | 17.65    | slow        | drawn     | met                    |
| compliance_sink         | at most 1 %      | 0.73     | fast        | drawn     | met                    |
| compliance_source       | at most 1 %      | 0.13     | slow        | drawn     | met                    |
| supply_current          | at most 100 uA   | 64.3     | tt          | drawn     | met                    |
| startup_idle            | at most 1 uA     | 0.35     | fast        | drawn     | met                    |
| filter_tau              | at most 10 us    | 4.43     | slow        | drawn     | met                    |
| loop_gain               | at most -2 dB    | -6.19    | tt          | drawn     | met                    |
| model_icarus            | at most 2 %      | 1.09     | fast        | drawn     | met                    |
| model_verilator         | at most 2 %      | 1.09     | fast        | drawn     | met                    |
| gm_temperature          | at most 8 %      | 4.01     | slow, 27 C  | drawn     | met (stretch)          |
| psr_1mhz                | at most 2 uA/V   | 1.75     | fast        | drawn     | met (stretch)          |
| startup_ramp_10ms       | at most 1 %      | 0        | fast        | drawn     | open: no value at slow |
| startup_ramp_10ms_alive | at least 16 uA   | 27.29    | fast        | drawn     | open: no value at slow |
| kick_rearm              | at most 0 edges  | 0        | fast        | drawn     | open: no value at slow |
| pd_supply               | at most 1 uA     | 0.245    | tt          | drawn     | met                    |
| pd_supply_fast          | at most 15 uA    | 9.72     | fast        | drawn     | met                    |
| pd_output               | at most 10 nA    | 3.97     | fast        | drawn     | met                    |
| pd_off                  | at most 1 %      | 0.015    | fast        | drawn     | met                    |
| pd_wake                 | at most 1 %      | 0.019    | slow        | drawn     | met                    |
| pd_wake_alive           | at least 16 uA   | 17.67    | slow        | drawn     | met                    |
| pd_ramp_wake            | at most 1 %      | 0.019    | slow        | drawn     | met                    |
| pd_ramp_alive           | at least 16 uA   | 17.67    | slow        | drawn     | met                    |
| pd_brownout_supply      | at most 1 uA     | 0.245    | tt          | drawn     | met                    |
| pd_brownout_supply_fast | at most 15 uA    | 9.72     | fast        | drawn     | met                    |
| pd_brownout_output      | at most 10 nA    | 3.97     | fast        | drawn     | met                    |
| pd_brownout_wake        | at most 1 %      | 0.019    | slow        | drawn     | met                    |
| pd_brownout_alive       | at least 16 uA   | 17.67    | slow        | drawn     | met                    |
| trim_load_0_8           | at most 1 %      | 0.0003   | slow        | drawn     | met                    |
| trim_load_0_15          | at most 1 %      | 0.0007   | slow        | drawn     | met                    |
| trim_load_15_0          | at most 1 %      | 0.0007   | slow        | drawn     | met                    |
| trim_load_dip_0_8       | at least 0.5     | 0.993    | fast        | drawn     | met                    |
| trim_load_dip_0_15      | at least 0.5     | 0.969    | fast        | drawn     | met                    |
| trim_load_dip_15_0      | at least 0.5     | 1.000    | tt          | drawn     | met                    |

The pd rows hold PD high from 150 to 400 us with every pin at the middle of
its compliance range, and run with PD switched through a 10 ns and a 10 us
edge. The three rows of the 10 ms ramp give no value at slow, where the
transient stops on "timestep too small" as the core regenerates out of its
starved state, and in this run at tt too (it ran at tt in an earlier
extraction, at 20.09 uA), so they stand in signoff/pending. The supply rows of tt and slow
give way to the fast rows at fast,
where the lv NMOS leakage sets a floor of about 10 uA. The trim_load rows
step the code while the generator runs. doc/datasheet.rst Section 5 gives
the power-down budget device by device.

Each drawn cell and the whole macro also have a configuration of their own,
which runs the kit's DRC and LVS on the cell and one row with that cell
extracted. The table below is from `signoff run` on each of them in the
same CI run. signoff/mudgm_top.toml extracts the macro flat with its
routing and judges its LEF abstract as well.

| Configuration              | DRC   | LVS   | Area        | Row                                  | Verdict |
|----------------------------|-------|-------|-------------|--------------------------------------|---------|
| signoff/mudgm_core.toml    | clean | match | 8,422 um2   | loop_gain -6.19 dB (tt)              | PASS    |
| signoff/mudgm_start.toml   | clean | match | 339 um2     | startup_idle 0.35 uA (fast)          | PASS    |
| signoff/mudgm_casbias.toml | clean | match | 699 um2     | compliance_sink 0.74 % (fast)        | PASS    |
| signoff/mudgm_filter.toml  | clean | match | 15,408 um2  | filter_tau 4.43 us (slow)            | PASS    |
| signoff/mudgm_bank.toml    | clean | match | 11,869 um2  | compliance_source 0.13 % (slow)      | PASS    |
| signoff/mudgm_top.toml     | clean | match | 48,255 um2  | noise 13.83 nA (fast), LEF           | PASS    |

In the five leaf configurations only the drawn cell is listed, and the
other four leaves enter as their schematic netlists through `[spice]
include`, because signoff holds every listed cell to a layout. The leaves
are judged together in signoff/mudgm.toml, which lists the five leaves and
never the top, since a listed parent would hide their layouts.

`make crossings` repeats every bench at ss with bcs resistors (0 C), ff
with wcs resistors (110 C), ff with bcs resistors (110 C) and ss with wcs
resistors (110 C), all at 1.08 V and each trimmed first, and records the
result in runs/crossings.txt (21 min 23 s with JOBS=4 beside `make budget`). Every
binding row is met there. The stretch row psr_1mhz is missed at ss with bcs
resistors, at 2.70 uA/V on the sources, because of vpf's coupling to vss
and vnf in the drawn filter, and is listed as open; it is at most
1.92 uA/V at the other crossings. At ss with wcs resistors and 110 C it
also runs the power-down, ramp and brown-out benches at code 11, where the
supply current with PD high is 1.82 uA. `make mismatch` runs 300 samples at
each corner on the drawn generator and records the mean and sigma of each
pair in runs/mismatch.txt (14 min 48 s). The sigmas are at most 0.60 %
between sinks, 0.44 % between sources and 0.74 % between a sink and a
source. The sinks run 0.08 % below the sources at tt, 0.59 % below at slow
and 0.45 % above at fast, which is listed as open. Every open item, with its
reason, is in signoff/pending.

Each configuration also plants the faults below in a copy of the project
and requires the named check to fail. The figures are from the same runs
as the results table.

| Fault            | Slip                                                      | Caught by                              |
|------------------|-----------------------------------------------------------|----------------------------------------|
| kick_phase       | start-up kick gate on its own inverter output             | function_tt, 24.3 uA at tt             |
| trim_gate_swap   | trim3 and trim2 on each other's switch in the core        | model_icarus, 18.6 % at tt             |
| model_trim_order | trim bits taken in reverse order in the model             | model_verilator, 25.8 % at fast        |
| core_unit_source | sources of the K-ratio unit MN2C strapped to vss (layout) | LVS of signoff/mudgm_core.toml         |
| kick_ungated     | start-up chain and sense hold left ungated in power-down  | pd_supply, 122.0 uA at tt              |
| top_vnf_track    | vnf routed on vnr's track between filter and bank (top)   | LVS of signoff/mudgm_top.toml          |

## 4 The 3.3 V variant mudgm_hv

mudgm_hv is the same generator on sg13_hv devices for the I/O ring's 3.3 V
rail, VDDH from 2.97 to 3.63 V, over 0 to 110 C. It keeps mudgm's blocks
and power-down: a beta multiplier with K = 4 and the trimmed rppd Rs, the
start-up, the cascode bias, the rhigh/MIM filter and the bank of four
cascoded sinks and two cascoded sources of 20 uA. TRIM and PD come from
the core's 1.2 V domain at VDDL levels. The trim switches stay lv NMOS
driven straight from TRIM, and PD passes through one static level shifter
in the start-up that draws no current in either state. While VDDL is
absent the shifter sets PD low, so the generator runs at code 0 until VDDL
is up and then follows its pins; VDDL may rise before or after VDDH, or
dip, in either PD state. Power-down parks gates only, with no pulls on the
output stacks' middle nodes. The variant exists as a schematic: its five
leaves are xschem/mudgm_hv_*.sch and its top is spice/mudgm_hv.spice, with
wire loads estimated from mudgm's drawn top. Its layout is not drawn yet.

| Pin       | Direction | Description                                                  |
|-----------|-----------|--------------------------------------------------------------|
| VDDH      | supply    | 2.97 to 3.63 V I/O rail, which feeds every branch            |
| VDDL      | supply    | 1.08 to 1.32 V core rail, the level of TRIM and PD; it feeds only the PD input inverter |
| VSS       | supply    | ground and substrate                                         |
| PD        | input     | power-down, VDDL levels, high turns every output and branch off |
| TRIM[3:0] | input     | static trim code, VDDL levels, code 8 is mid                 |
| ISNK[3:0] | output    | 20 uA sinks, current flows into the pin                      |
| ISRC[1:0] | output    | 20 uA sources, current flows out of the pin                  |

The table below is from `signoff run signoff/mudgm_hv.toml` in the same
clean-clone CI run (130 s of rows and 63 s of faults), at the locked
corners tt (3.3 V, VDDL 1.2 V, 27 C), slow (ss, wcs, 2.97 V, VDDL 1.08 V,
0 C) and fast (ff, bcs, 3.63 V, VDDL 1.32 V, 110 C), all at code 8. Every row ran on the schematic netlists of the five
leaves with the top's estimated loads, which the Netlist column calls
schematic. The locked rows run from function_tt to psr_1mhz; the rows after
them are the project's own.

| Row                     | Limit            | Worst    | Corner      | Netlist   | Status          |
|-------------------------|------------------|----------|-------------|-----------|-----------------|
| function_tt             | 19.2 to 20.8 uA  | 20.37    | tt          | schematic | met             |
| function                | 16 to 30 uA      | 17.26    | slow        | schematic | met             |
| noise                   | at most 25 nA    | 7.78     | fast        | schematic | met             |
| trim                    | 19.2 to 20.8 uA  | 19.81    | tt, 27 C    | schematic | met             |
| supply                  | at most 2 %      | 0.162    | fast        | schematic | met             |
| mismatch_sinks          | at most 1 %      | 0.32     | tt, 30 runs | schematic | met             |
| mismatch_sources        | at most 1 %      | 0.31     | tt, 30 runs | schematic | met             |
| mismatch_sink_source    | at most 1 %      | 0.57     | tt, 30 runs | schematic | met             |
| startup                 | at most 1 %      | 0.068    | slow        | schematic | met             |
| startup_alive           | at least 16 uA   | 17.25    | slow        | schematic | met             |
| compliance_sink         | at most 1 %      | 0.50     | slow        | schematic | met             |
| compliance_source       | at most 1 %      | 0.010    | fast        | schematic | met             |
| supply_current          | at most 100 uA   | 66.9     | tt          | schematic | met             |
| startup_idle            | at most 1 uA     | 0.46     | fast        | schematic | met             |
| filter_tau              | at most 10 us    | 5.10     | slow        | schematic | met             |
| loop_gain               | at most -2 dB    | -6.20    | slow        | schematic | met             |
| model_icarus            | at most 2 %      | 0.79     | fast        | schematic | met             |
| model_verilator         | at most 2 %      | 0.79     | fast        | schematic | met             |
| gm_temperature          | at most 8 %      | 0.92     | fast, 27 C  | schematic | met (stretch)   |
| psr_1mhz                | at most 2 uA/V   | 0.29     | fast        | schematic | met (stretch)   |
| pd_supply               | at most 1 uA     | 0.0080   | fast        | schematic | met             |
| pd_output               | at most 10 nA    | 0.60     | fast        | schematic | met             |
| pd_off                  | at most 1 %      | 0.0023   | fast        | schematic | met             |
| pd_wake                 | at most 1 %      | 0.077    | slow        | schematic | met             |
| pd_wake_alive           | at least 16 uA   | 17.25    | slow        | schematic | met             |
| pd_ramp_wake            | at most 1 %      | 0.077    | slow        | schematic | met             |
| pd_ramp_alive           | at least 16 uA   | 17.25    | slow        | schematic | met             |
| pd_brownout_supply      | at most 1 uA     | 0.0080   | fast        | schematic | met             |
| pd_brownout_output      | at most 10 nA    | 0.60     | fast        | schematic | met             |
| pd_brownout_wake        | at most 1 %      | 0.077    | slow        | schematic | met             |
| pd_brownout_alive       | at least 16 uA   | 17.25    | slow        | schematic | met             |
| trim_load_0_8           | at most 1 %      | 0.0016   | slow        | schematic | met             |
| trim_load_0_15          | at most 1 %      | 0.0031   | slow        | schematic | met             |
| trim_load_15_0          | at most 1 %      | 0.0037   | slow        | schematic | met             |
| trim_load_dip_0_8       | at least 0.5     | 0.999    | tt          | schematic | met             |
| trim_load_dip_0_15      | at least 0.5     | 0.998    | fast        | schematic | met             |
| trim_load_dip_15_0      | at least 0.5     | 1.000    | tt          | schematic | met             |
| vddl_order              | at most 1 %      | 0.075    | slow        | schematic | met             |
| vddl_order_alive        | at least 16 uA   | 17.25    | slow        | schematic | met             |
| vddl_absent             | at most 1 %      | 0.080    | slow        | schematic | met             |
| vddl_absent_alive       | at least 13 uA   | 14.40    | slow        | schematic | met             |
| vddl_absent_awake       | at least 90 %    | 99.99    | slow        | schematic | met             |
| vddl_absent_sleep       | at most 10 %     | 0.0051   | slow        | schematic | met             |
| vddl_dip_back           | at most 1 %      | 0.0005   | slow        | schematic | met             |
| vddl_dip_back_alive     | at least 16 uA   | 17.26    | slow        | schematic | met             |
| vddl_dip_off            | at most 10 nA    | 0.60     | fast        | schematic | met             |
| vddl_dip_wake           | at most 1 %      | 0.077    | slow        | schematic | met             |
| vddl_dip_wake_alive     | at least 16 uA   | 17.25    | slow        | schematic | met             |
| release_ratio           | at least 2       | 11.6     | tt          | schematic | met             |

The power-down and brown-out rows are mudgm's, with 1 uA of supply current
at every corner, since the hv devices leak under 1 nA at fast. The VDDL
rows drive VDDH and VDDL from separate sources: VDDL 20 us before and
after VDDH (vddl_order), VDDL held at 0 through 1 us, 100 us and 10 ms
VDDH ramps, where the outputs must be alive at code 0, at least 13 uA, 0.83
of the 16 uA floor (vddl_absent), and a 10 us VDDL dip to 0 with PD low
and with PD high (vddl_dip). A dip with PD high keeps the generator off
through the dip: the shifter holds its state for 10 us without VDDL. The
release row is the start-up's sense copy over its pull-down chain with the
loop running.

The trim bench picks code 7 at tt, 10 at slow and 4 at fast at 27 C. The
locked corners run at code 8, where function is met at slow and fast, so
no function row waits on the lock's codes.

`make crossings VARIANTS=mudgm_hv` (runs/crossings_hv.txt, 2 min 48 s)
runs ss with bcs resistors at 0 C, ff with wcs resistors at 110 C and ss
with wcs resistors at 110 C, all at 2.97 V and each trimmed first, the
start-up's release at ff, 0 C, 3.63 V and code 0 (5.31, with 3.57 uA in
the sense copy against 0.67 uA in the chain), and the PD shifter at ss,
0 C, VDDH 3.63 V and VDDL 1.08 V with the power-down and VDDL benches.
Every row is met there. `make mismatch VARIANTS=mudgm_hv`
(runs/mismatch_hv.txt) runs 300 samples at each corner: sigmas at most
0.46 % between sinks, 0.37 % between sources and 0.62 % between a sink
and a source, with means under 0.05 %. `make stress` (runs/stress_hv.txt)
gives every hv device's largest terminal voltages at fast, at most 3.63 V
on every terminal pair and 2.07 V from source to bulk; doc/datasheet.rst
Section 11 sets them beside the kit's figures. `make budget
VARIANTS=mudgm_hv` (runs/budget_hv.txt) splits noise, with each block's
1/f part, accuracy, supply sensitivity and the power-down current among the
blocks (doc/error_budget.rst Section 6).

signoff/mudgm_hv.toml plants these faults in a copy of the project:

| Fault                 | Slip                                                        | Caught by                          |
|-----------------------|-------------------------------------------------------------|------------------------------------|
| chain_lv_length       | start-up pull-down chain left at the lv design's eight devices | startup_idle, 1.37 uA at fast    |
| shifter_pulldown_side | shifter pull-down MSHK on active with its gate on pdh       | not caught, listed in signoff/pending |

The shifter's leaker and coupling devices bring it up with PD low without
VDDL whichever side MSHK is on, so the second slip changes no row; it stays
in the configuration as a listed miss (doc/design_failures.rst note 43).

## 5 Use

The project needs the sign-off command `signoff`, installed on the machine,
besides ngspice, xschem, Magic, tclsh, Icarus Verilog, Verilator and the IHP
SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off, and SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

The specification asks for a script of the project's own that measures two
of the kit's rules, the latch-up rule LU.b and the wide-line spacing rules.
No such script is kept, because signoff's DRC runs the kit's whole deck
with both rules in it (M1.e, M1.f, Mn.e, Mn.f and TM2.bR for the wide
lines), and the project writes no check that signoff makes.

| Command       | What it does                                                        |
|---------------|---------------------------------------------------------------------|
| `make`        | netlists the leaves, draws the five cells and the top, and runs every bench at tt |
| `make layout` | draws the five leaves and the top from layout/ into build/layout/, and the top's LEF abstract into build/lef/mudgm.lef |
| `make test`   | runs the tcltest suite, `signoff run` on each signoff/ configuration, and prints signoff/pending |

`make crossings`, `make budget`, `make mismatch`, `make stress`,
`make paths` and `make wireload` are longer runs outside CI, whose results
are written to runs/. The first three run each generator named in
VARIANTS (mudgm and mudgm_hv unless set, for example
`make crossings VARIANTS=mudgm_hv`) and fail if any of them did; JOBS
limits the cores that signoff sim takes. `make stress` records the largest
terminal voltages of mudgm_hv's hv devices at fast. `make paths` sums the resistance of each trim and Rs path of the
core and of each mirror's rail path in the bank from signoff's resistance
extraction. `make wireload` gives the capacitance of the top's own routing
on each net between the leaves, from signoff's flat extraction of the top
less each leaf's own, which spice/mudgm.spice carries as its loads.
`make pictures` renews the views of
the drawn cells in doc/ with the KLayout module of $PYTHON_EXE, and
`make plots` renews the datasheet's curves in doc/ from transistor runs with
gnuplot, which it installs from Debian's packages where it is missing.

## 6 Files

| Folder   | Contents                                                       |
|----------|----------------------------------------------------------------|
| xschem/  | the five leaf schematics of mudgm and the five of mudgm_hv, hand-written |
| spice/   | the top levels, hand-written SPICE: mudgm.spice with the drawn top's routing loads, mudgm_hv.spice with estimated loads |
| layout/  | Magic Tcl of the five leaves and the top, the core's and bank's path lists and the snapshot |
| bench/   | ngspice decks, the trim, model and stress command benches, the test fixture and the plot decks; the fixture's vddl parameter (0 for mudgm, VDDL for mudgm_hv, set by each corner of signoff/mudgm_hv.toml) picks the generator under test, so one deck serves both |
| model/   | real-number SystemVerilog model and its testbench              |
| tcl/     | trim search, model fit, result parsing, mismatch statistics, path resistance, routing loads and run drivers |
| tests/   | tcltest suite, its made-up cases and the planted faults        |
| signoff/ | sign-off configurations (mudgm_hv.toml for the variant), locked limits and the pending list |
| doc/     | datasheet, error budget, design review, design failures, plots and views of the cells and the macro |
| runs/    | recorded results of the longer runs                            |
