* ---------------------------------------------------------------------------
*  mudgm.spice    top level of the constant-gm bias generator
* ---------------------------------------------------------------------------
* Hand-written. The five leaves are netlisted from xschem/ by the Makefile.

.subckt mudgm vdd vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---------------------------------------------------------------------------
*  Blocks
* ---------------------------------------------------------------------------
xcore  vdd vss trim0 trim1 trim2 trim3 vcp vp vn awake sleep                            mudgm_core
xstart vdd vss vp vcp vn pd awake sleep                                                mudgm_start
xcas   vdd vss vn vcp awake                                                            mudgm_casbias
xfilt  vdd vss vp vpf vnr vnf awake sleep                                              mudgm_filter
xbank  vdd vss vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep          mudgm_bank

* ---------------------------------------------------------------------------
*  Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* The nets between blocks stay top-level routing, so these loads remain
* after the leaves are drawn. Estimate: 0.1 fF/um over the run of each net.
* vcp and vpf run between VDD shields, so their load returns to VDD. Their
* load to VSS alone set 2.1 uA/V of the sources' 1 MHz supply coupling.
xwvp   vp  vss cparasitic c=50f
xwvn   vn  vss cparasitic c=30f
xwvcp  vcp vdd cparasitic c=50f
xwvnr  vnr vss cparasitic c=30f
xwvpf  vpf vdd cparasitic c=60f
xwvnf  vnf vss cparasitic c=80f
.ends
