* ---------------------------------------------------------------------------
*  fixture.spice    test conditions around one mudgm
* ---------------------------------------------------------------------------
* Hand-written. Decks feed "supply" and "load" from {vdd} at the top level and
* include spice/mudgm.spice as well as this file.

* ---------------------------------------------------------------------------
*  Trim pins, static, driven from the supply level through 1 kohm
* ---------------------------------------------------------------------------
.subckt mudgm_trim_drive trim0 trim1 trim2 trim3 params: code=8
vbit0 bit0 0 {vdd * (code - 2 * floor(code / 2))}
vbit1 bit1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3 0 {vdd * floor(code / 8)}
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
* The ammeter vsense, at the pin, reads the current that the generator delivers,
* positive in the pin's own direction, and hsense copies it to the node "sense"
* (1 V per A) for .noise.
.subckt mudgm_sink_consumer pin load sense
vsense near pin 0
xinput near near load load sg13_lv_pmos w=20u l=1u ng=2
cwire  near 0 1p
hsense sense 0 vsense 1
.ends

.subckt mudgm_source_consumer pin sense
vsense pin near 0
xinput near near 0 0 sg13_lv_nmos w=10u l=1u ng=2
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
xdut    vdd 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 mudgm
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
* pin's own direction, read from a deck as i(v.XNAME.vsink0).
.subckt mudgm_midpoints isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
vsinks   sinks   0 0.6
vsources sources 0 0.465
vsink0   sinks isnk0   0
vsink1   sinks isnk1   0
vsink2   sinks isnk2   0
vsink3   sinks isnk3   0
vsource0 isrc0 sources 0
vsource1 isrc1 sources 0
.ends
