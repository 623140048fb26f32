* ---------------------------------------------------------------------------
*  mudgm_hv.spice    top level of the 3.3 V variant for the I/O ring
* ---------------------------------------------------------------------------
* Hand-written. The five leaves are netlisted from xschem/ by the Makefile.
* The generator runs from VDDH; VDDL, the core rail, is the level of TRIM and
* PD and feeds only the start-up's PD input and level shifter. TRIM drives
* the lv trim switches of the core straight from the pins. Inner nets carry
* the names of mudgm's, so one bench probes both.

.subckt mudgm_hv vddh vddl vss pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---------------------------------------------------------------------------
*  Blocks
* ---------------------------------------------------------------------------
xcore  vddh vss trim0 trim1 trim2 trim3 vcp vp vn awake sleep                           mudgm_hv_core
xstart vddh vddl vss vp vcp vn pd awake sleep                                         mudgm_hv_start
xcas   vddh vss vn vcp awake                                                          mudgm_hv_casbias
xfilt  vddh vss vp vpf vnr vnf awake sleep                                            mudgm_hv_filter
xbank  vddh vss vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep        mudgm_hv_bank

* ---------------------------------------------------------------------------
*  Estimated routing loads between blocks
* ---------------------------------------------------------------------------
* Not drawn yet. Each net takes the load that mudgm's drawn top gives it
* (runs/wireload.txt) times 1.5, for the larger hv leaves, split between VDDH
* and VSS as there. Junction areas come from the kit's device wrappers, which
* fill as, ad, ps and pd from w and ng.
xwvpd   vp    vddh cparasitic c=61f
xwvps   vp    vss  cparasitic c=12f
xwvnd   vn    vddh cparasitic c=2f
xwvns   vn    vss  cparasitic c=7f
xwvcpd  vcp   vddh cparasitic c=40f
xwvcps  vcp   vss  cparasitic c=18f
xwvnrd  vnr   vddh cparasitic c=1f
xwvnrs  vnr   vss  cparasitic c=12f
xwvpfd  vpf   vddh cparasitic c=28f
xwvpfs  vpf   vss  cparasitic c=3f
xwvnfd  vnf   vddh cparasitic c=1f
xwvnfs  vnf   vss  cparasitic c=26f
xwawd   awake vddh cparasitic c=38f
xwaws   awake vss  cparasitic c=23f
xwsld   sleep vddh cparasitic c=14f
xwsls   sleep vss  cparasitic c=34f
.ends
