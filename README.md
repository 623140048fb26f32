# mudgm

mudgm is a constant-gm bias current generator for an inference accelerator,
on IHP SG13G2 with sg13_lv devices. It delivers four 20 uA sinks and two
20 uA sources to the clock synthesizer, SerDes front end and thermal sensors,
from a 1.08 to 1.32 V analog rail over 0 to 110 C. Its key figure is output
current noise, at most 25 nA rms from 10 kHz to 10 MHz on each output.

A self-biased beta multiplier (K = 4, rppd source resistor Rs with a 4-bit
static trim) sets a current whose gm tracks 1/Rs. A start-up, a cascode bias,
an rhigh/MIM filter on the output mirror gates and a bank of cascoded mirrors
surround it.

## 1 Block diagram

Arrows point from the block that drives a net to the blocks that use it.

```
                    VDD
  TRIM[3:0] ---> +-----------+  vp                  +-----------+  vpf  +-----------+
                 |   core    |--------------------->|  filter   |------>|           |--> ISRC[1:0]
  +-------+  vn  | beta mult |                      | rhigh,MIM |  vnf  |   bank    |
  | start |----->| K=4, Rs   |                      |           |------>| sink ref  |--> ISNK[3:0]
  +-------+      +-----------+                      +-----------+       | 4 sinks   |
   ^ vp  | vcp      ^ vcp  | vp, vn                       ^ vnr         | 2 sources |
   |     v          |      v                              +-------------|           |
   |            +-----------+                                           |           |
   +------------|  casbias  |------------------ vcp, vcn -------------->|           |
                +-----------+                                           +-----------+
                    VSS
```

The core is a cascoded PMOS 1:1 mirror over an NMOS pair (MN1 and four MN2
units), with self-biased NMOS cascodes so that MN2 never sees the supply. The
start-up senses a cascoded 1/10 copy of the core current and, until it flows,
raises vn and pulls vcp low. The cascode bias sets vcp by an rppd drop and
vcn from replicas of the sink stack. The sink reference copies vp into an
NMOS diode whose gate vnr is filtered for the sinks, and the sources take the
filtered vp.

## 2 Pins

The generator has the following pins, all referred to VSS.

| Pin       | Direction | Description                                         |
|-----------|-----------|-----------------------------------------------------|
| VDD       | supply    | 1.08 to 1.32 V analog rail                          |
| VSS       | supply    | ground and substrate                                |
| TRIM[3:0] | input     | static trim code, CMOS levels on VDD, code 8 is mid |
| ISNK[3:0] | output    | 20 uA sinks, current flows into the pin             |
| ISRC[1:0] | output    | 20 uA sources, current flows out of the pin         |

Each code step raises the output current by 2.0 to 2.9 %, and the range is
0.833 to 1.207 times the code-8 current (trim bench at the typical corner,
schematic).

## 3 Results

The table below is from `signoff run signoff/mudgm.toml` on schematic
netlists (no block is drawn yet), at the locked corners tt (1.2 V, 27 C),
slow (ss, wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 110 C), each at trim
code 8. Worst is the worst value over every output, corner and ramp.

| Row                  | Limit            | Worst    | Corner      | Netlist   | Status                 |
|----------------------|------------------|----------|-------------|-----------|------------------------|
| function_tt          | 19.2 to 20.8 uA  | 19.88    | tt          | schematic | met                    |
| function             | 16 to 30 uA      | 30.44    | fast        | schematic | pending, see below     |
| noise                | at most 25 nA    | 14.73    | fast        | schematic | met                    |
| trim                 | 19.2 to 20.8 uA  | 19.63    | slow, 27 C  | schematic | met                    |
| supply               | at most 2 %      | 0.94     | slow        | schematic | met                    |
| mismatch_sinks       | at most 1 %      | 0.42     | tt, 30 runs | schematic | met                    |
| mismatch_sources     | at most 1 %      | 0.53     | tt, 30 runs | schematic | met                    |
| mismatch_sink_source | at most 1 %      | 0.68     | tt, 30 runs | schematic | met                    |
| startup              | at most 1 %      | 0.012    | slow        | schematic | met                    |
| startup_alive        | at least 16 uA   | 16.30    | slow        | schematic | met                    |
| compliance_sink      | at most 1 %      | 0.50     | slow        | schematic | met                    |
| compliance_source    | at most 1 %      | 0.11     | slow        | schematic | met                    |
| supply_current       | at most 100 uA   | 69.7     | tt          | schematic | met                    |
| startup_idle         | at most 1 uA     | 0.34     | fast        | schematic | met                    |
| filter_tau           | at most 10 us    | 4.42     | slow        | schematic | met                    |
| loop_gain            | at most -2 dB    | -6.20    | fast        | schematic | met                    |
| model_icarus         | at most 2 %      | none     |             |           | pending, not built     |
| model_verilator      | at most 2 %      | none     |             |           | pending, not built     |
| gm_temperature       | at most 8 %      | 3.82     | slow, 27 C  | schematic | met (stretch)          |
| psr_1mhz             | at most 2 uA/V   | 3.35     | slow        | schematic | missed (stretch)       |

Row function misses only because the fast corner still runs code 8. The trim
bench picks code 11 at slow and code 4 at fast, where the outputs are 17.6
and 27.6 uA (`signoff sim signoff/mudgm.toml dc --corner fast --at trim=4`,
schematic). `make crossings` repeats every bench at ss with bcs resistors and
ff with wcs resistors at 1.08 V, each trimmed first, and records the result in
runs/crossings.txt. Every open item, with its reason, is in signoff/pending.

## 4 Use

The project needs the sign-off command `signoff`, installed on the machine,
besides ngspice, xschem, tclsh and the IHP SG13G2 PDK under PDK_ROOT. Only
a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make`      | netlists the leaves from xschem and runs every bench at tt          |
| `make test` | runs the tcltest suite, `signoff run` on each signoff/ configuration, and prints signoff/pending |

`make crossings` and `make budget` are longer runs outside CI, whose results
are written to runs/.

## 5 Files

| Folder   | Contents                                                       |
|----------|----------------------------------------------------------------|
| xschem/  | the five leaf schematics, hand-written                         |
| spice/   | the top level, hand-written SPICE                              |
| bench/   | ngspice decks, the trim command bench and the test fixture     |
| tcl/     | trim search, result parsing and run drivers                    |
| tests/   | tcltest suite, its made-up cases and the planted faults        |
| signoff/ | sign-off configuration, locked limits and the pending list     |
| doc/     | error budget, design review and design failures                |
| runs/    | recorded results of the longer runs                            |
