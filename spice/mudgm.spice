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
*  Routing loads between blocks
* ---------------------------------------------------------------------------
* The capacitance that the drawn top's own routing adds to each net, to VDD
* and to VSS, from `make wireload` (runs/wireload.txt): the top extracted
* flat by signoff with capacitance only, less each leaf extracted alone.
* Coupling between two signal nets (at most 6.3 fF on vp, 24 fF between
* awake, sleep and their neighbours) is left out. vp, vcp and vpf run
* between vdd shields, so most of their load returns to VDD.
xwvpd   vp    vdd cparasitic c=40.6f
xwvps   vp    vss cparasitic c=8.3f
xwvnd   vn    vdd cparasitic c=1.1f
xwvns   vn    vss cparasitic c=4.4f
xwvcpd  vcp   vdd cparasitic c=26.5f
xwvcps  vcp   vss cparasitic c=12.0f
xwvnrd  vnr   vdd cparasitic c=0.2f
xwvnrs  vnr   vss cparasitic c=8.2f
xwvpfd  vpf   vdd cparasitic c=18.8f
xwvpfs  vpf   vss cparasitic c=1.9f
xwvnfd  vnf   vdd cparasitic c=0.9f
xwvnfs  vnf   vss cparasitic c=17.2f
xwawd   awake vdd cparasitic c=25.4f
xwaws   awake vss cparasitic c=15.1f
xwsld   sleep vdd cparasitic c=9.1f
xwsls   sleep vss cparasitic c=22.4f
.ends
