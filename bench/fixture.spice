* ---------------------------------------------------------------------------
*  fixture.spice    test conditions around one mudgm
* ---------------------------------------------------------------------------
* Hand-written. Decks feed "supply" and "load" from {vdd} at the top level and
* include spice/mudgm.spice, spice/mudgm_hv.spice and the leaves of both
* generators (build/xschem/mudgm_leaves.spice and mudgm_hv_leaves.spice) as
* well as this file.

* ---------------------------------------------------------------------------
*  Generator under test
* ---------------------------------------------------------------------------
* One deck serves both generators. The corners of mudgm_hv set vddl, the
* level of its core rail VDDL and of TRIM and PD; mudgm runs from one rail,
* leaves vddl at 0 and takes TRIM and PD at {vdd}. signoff's own .param lines
* come last in a run and override these defaults. ngspice expands the
* subcircuits of both branches of an .if block before it drops one, so every
* deck includes the leaves of both generators (see the Makefile). mudgm's
* branch comes first, so its mismatch draws are those of a deck without the
* variant.
.param vddl=0
.param vlogic={vddl > 0 ? vddl : vdd}
.csparam hv={vddl > 0}

* The generator under test, pins in the order of mudgm. For mudgm_hv, "vdd" is
* VDDH and VDDL comes from an ideal source at the corner's vddl, whose current
* the F source draws from "vdd", so a deck's ammeter reads both rails.
.subckt mudgm_generator vdd vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.if (vddl == 0)
xgen  vdd vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm
.else
vvddl vddl vss {vddl}
fvddl vdd  vss vvddl -1
xgen  vdd vddl vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_hv
.endif
.ends

* The leaves wired as in the top, less its routing loads, with the start-up's
* supply on a pin of its own (vstart) for bench/kick.sp. In mudgm_hv, VDDL
* feeds only the start-up, so its current is counted on vstart.
.subckt mudgm_generator_metered vdd vstart vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.if (vddl == 0)
xcore  vdd    vss trim0 trim1 trim2 trim3 vcp vp vn awake sleep                   mudgm_core
xstart vstart vss vp vcp vn pd awake sleep                                      mudgm_start
xcas   vdd    vss vn vcp awake                                                  mudgm_casbias
xfilt  vdd    vss vp vpf vnr vnf awake sleep                                    mudgm_filter
xbank  vdd    vss vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep mudgm_bank
.else
vvddl  vddl   vss {vddl}
fvddl  vstart vss vvddl -1
xcore  vdd    vss trim0 trim1 trim2 trim3 vcp vp vn awake sleep                   mudgm_hv_core
xstart vstart vddl vss vp vcp vn pd awake sleep                                 mudgm_hv_start
xcas   vdd    vss vn vcp awake                                                  mudgm_hv_casbias
xfilt  vdd    vss vp vpf vnr vnf awake sleep                                    mudgm_hv_filter
xbank  vdd    vss vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep mudgm_hv_bank
.endif
.ends

* ---------------------------------------------------------------------------
*  Trim pins, static, driven from the logic level through 1 kohm
* ---------------------------------------------------------------------------
.subckt mudgm_trim_drive trim0 trim1 trim2 trim3 params: code=8
vbit0 bit0 0 {vlogic * (code - 2 * floor(code / 2))}
vbit1 bit1 0 {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2 0 {vlogic * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3 0 {vlogic * floor(code / 8)}
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
.ends

* The same pins following a logic rail, as a register on VDDL would drive them
* while that rail ramps, dips or is absent (the VDDL sequencing benches). Each
* bit's braces stand in parentheses: ngspice pastes a brace expression into a
* B-source without them, which gave bit 0 of code 8 as -8 V.
.subckt mudgm_trim_follow rail trim0 trim1 trim2 trim3 params: code=8
bbit0 bit0 0 v = v(rail) * ({code - 2 * floor(code / 2)})
bbit1 bit1 0 v = v(rail) * ({floor(code / 2) - 2 * floor(code / 4)})
bbit2 bit2 0 v = v(rail) * ({floor(code / 4) - 2 * floor(code / 8)})
bbit3 bit3 0 v = v(rail) * ({floor(code / 8)})
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
.ends

* ---------------------------------------------------------------------------
*  Power-down pin, held low through 1 kohm
* ---------------------------------------------------------------------------
.subckt mudgm_pd_low pd
vlow low 0 0
rlow low pd 1k
.ends

* ---------------------------------------------------------------------------
*  Consumers
* ---------------------------------------------------------------------------
* Each output sees the diode-connected input of its consumer and 1 pF of wire.
* The consumers of mudgm_hv, in the I/O ring, are hv devices of the same
* diode voltage; lv devices would see VDDH.
* The ammeter vsense, at the pin, reads the current that the generator delivers,
* positive in the pin's own direction, and hsense copies it to the node "sense"
* (1 V per A) for .noise.
.subckt mudgm_sink_consumer pin load sense
vsense near pin 0
.if (vddl == 0)
xinput near near load load sg13_lv_pmos w=20u l=1u ng=2
.else
xinput near near load load sg13_hv_pmos w=40u l=1u ng=4
.endif
cwire  near 0 1p
hsense sense 0 vsense 1
.ends

.subckt mudgm_source_consumer pin sense
vsense pin near 0
.if (vddl == 0)
xinput near near 0 0 sg13_lv_nmos w=10u l=1u ng=2
.else
xinput near near 0 0 sg13_hv_nmos w=20u l=1u ng=2
.endif
cwire  near 0 1p
hsense sense 0 vsense 1
.ends

* ---------------------------------------------------------------------------
*  Generator with its supply resistance, trim drive and six consumers
* ---------------------------------------------------------------------------
.subckt mudgm_fixture supply load sense0 sense1 sense2 sense3 sense4 sense5 params: code=8
rsupply supply vdd 10
xtrim   trim0 trim1 trim2 trim3 mudgm_trim_drive code={code}
xpd     pd mudgm_pd_low
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm_generator
xsink0  isnk0 load sense0 mudgm_sink_consumer
xsink1  isnk1 load sense1 mudgm_sink_consumer
xsink2  isnk2 load sense2 mudgm_sink_consumer
xsink3  isnk3 load sense3 mudgm_sink_consumer
xsrc0   isrc0 sense4      mudgm_source_consumer
xsrc1   isrc1 sense5      mudgm_source_consumer
.ends

* ---------------------------------------------------------------------------
*  Output pins held at their compliance midpoints
* ---------------------------------------------------------------------------
* Each pin has an ammeter of its own (vsink0 to vsource1), positive in the
* pin's own direction, read from a deck as i(v.XNAME.vsink0). The midpoints
* are those of the compliance ranges: 0.35 to 0.85 V for mudgm's sinks, 0.2
* to 0.73 V for its sources, 0.6 to 2.37 V for both of mudgm_hv.
.param sink_mid={vddl > 0 ? 1.485 : 0.6}
.param source_mid={vddl > 0 ? 1.485 : 0.465}
.subckt mudgm_midpoints isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
vsinks   sinks   0 {sink_mid}
vsources sources 0 {source_mid}
vsink0   sinks isnk0   0
vsink1   sinks isnk1   0
vsink2   sinks isnk2   0
vsink3   sinks isnk3   0
vsource0 isrc0 sources 0
vsource1 isrc1 sources 0
.ends
