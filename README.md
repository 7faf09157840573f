# agarail_senseamp

A rail-to-rail current-sense amplifier, hard IP for a power-management chip on IHP SG13G2. It senses a shunt at any common mode from 0 V to VDD and drives the housekeeping ADC with

    OUT = REF + 10·(INP − INN)

from a 2.7 V to 3.6 V supply over −40 °C to 125 °C. The input stage is a weak-inversion constant-gm stage: complementary sg13_hv pairs share their tails through a diode-connected PMOS/NMOS Zener, which takes the spare current at mid-range and hands it to the surviving pair near either rail. The unity-gain bandwidth therefore stays within 30 % from rail to rail. The rest is plain: a beta-multiplier bias with start-up, a folded-cascode summing stage with cascoded mirrors, a class-AB output stage with Miller compensation into 10 pF and an rppd difference network for the gain of 10. The n pair's currents reach the summing stage's bottom fold through PMOS mirrors, so both summing branches, and with them the class-AB control, carry the same 12 µA at any common mode. Those mirrors are 1.4 µm long, so that their pole stays far enough above the unity-gain frequency for the n pair's share of the GBW to match its share of the gm, and the ratio of the two tail currents is set by long, large devices, since its mismatch moves the handover more than any other. A test mode ties both inputs to one of four ladder taps, so the offset can be read as the pairs hand over.

The datasheet, `doc/datasheet.rst`, is the reference for integrating the IP: its pins, electrical characteristics over the corners, typical curves, the test procedure and application notes.

```
        shunt gate        R1 10 kΩ              R2 100 kΩ
 INP ─────[TG]───── SP ───/\/\/───┬─────────────/\/\/────────── REF
                                  │ AP
                          ┌───────┴─────────────────────────────┐
                          │ csa_opamp                           │
                          │ csa_gm ─► csa_summing ─► csa_output ├──┬── OUT (10 pF, ADC)
                          └───────┬─────────────────────────────┘  │
                                  │ AM                             │
 INN ─────[TG]───── SN ───/\/\/───┴─────────────/\/\/──────────────┘
        shunt gate        R1 10 kΩ              R2 100 kΩ

 SP, SN ──[TG tie gates]── test node ──[TG tap gates × 4]── csa_ladder (32 × 1 kΩ, on in test only)
 csa_bias (beta multiplier, start-up) ──► every analog block
 LADDER_EN, SHUNT_OFF, TIE_EN, TAP[3:0] (1.2 V) ──► csa_shifter × 7 ──► csa_interlock, gates, ladder
```

## Results

Every figure below comes from `signoff run -v signoff/senseamp.toml` in `.ci/run` on a clean clone at commit 55eb8b0, unless the row says otherwise. That configuration simulates csa_bias, csa_gm, csa_summing, csa_output and csa_network from their extracted layouts (capacitance only) in every bench, with estimated wire loads on the nets between them and the gates, the ladder and the shifters from their schematics, so "extracted amplifier" below means exactly that. signoff's printout and its `spec/values.csv` label these rows "on the schematic" (`schematic`), while the netlists in the run folders hold the five cells extracted and only the gates, the ladder and the shifters as schematics. The offset rows are a mismatch run of 30 fixed-seed samples at tt on the same netlists.

| row | limit | result | worst corner | from | bench |
|---|---|---|---|---|---|
| dc_gain | ≥ 70 dB | 112.7 dB (122.4 at best) | ff_hot | extracted amplifier | openloop |
| gbw | ≥ 2 MHz | 2.47 MHz (3.76 at best) | ss_hot | extracted amplifier | openloop |
| gbw_ratio | ≤ 1.30 | 1.239 (1.180 at best) | ss_cold | extracted amplifier | openloop |
| gbw_ratio_stretch | ≤ 1.20 | 1.239, unmet at ss_cold and ss_hot, met at tt (1.199) and ff_hot (1.180) | ss_cold | extracted amplifier | openloop |
| pm_low, pm_mid, pm_high | ≥ 55° | 77.1°, 69.4°, 74.8° | ff_hot, ff_hot, ss_cold | extracted amplifier | stability |
| offset_tap1 to offset_tap4 | σ ≤ 4 mV | 0.64, 0.53, 0.49, 0.79 mV | tt, 30 samples | extracted amplifier | offset |
| startup | ≤ 5 µs | 1.91 µs | ss_hot | extracted amplifier | startup |
| supply_current | ≤ 500 µA | 174 µA | tt | extracted amplifier | supply |
| noise_stretch | ≤ 40 nV/√Hz | 57.6 nV/√Hz (41.6 at best), unmet, the largest over the shunt at 0 V, VDD/2 and VDD | ss_hot | extracted amplifier | noise |
| function_typical | ≤ 0.5 % | 0.075 % | tt | extracted amplifier | function |
| function | ≤ 1.5 % | 0.091 % | ss_cold | extracted amplifier | function |
| test_sequence | 4 strobes | 4 | every corner | extracted amplifier, sequencer RTL in Icarus | sequence |
| model_gbw | ≤ 10 % | 4.55 % (3.68 at best) | ff_hot | model against extracted amplifier | model |
| logic_bench | 0 failures | 0 of 611 checks | | RTL in Icarus | logic |
| setup_slack | ≥ 0 ns | 15.30 ns | slow | routed sequencer | flow |
| hold_slack | ≥ 0 ns | 0.125 ns | fast | routed sequencer | flow |
| route_violations | 0 | 0 | | routed sequencer | flow |

The project adds rows of its own for the headroom and quiescent current of the amplifier, the open loop with OUT at either end of its range, the test mode, the model and the shunt gates:

| row | limit | result | worst corner | from | bench |
|---|---|---|---|---|---|
| headroom | ≥ 50 mV | 60.7 mV (112.3 at best) | ff_hot | extracted amplifier | headroom |
| control_headroom | ≥ 50 mV | 192 mV | ss_cold | extracted amplifier | headroom |
| output_iq_low | ≥ 40 µA | 53.1 µA | ss_cold | extracted amplifier | headroom |
| output_iq_high | ≤ 200 µA | 157.5 µA | ff_hot | extracted amplifier | headroom |
| dc_gain_out_low, dc_gain_out_high | ≥ 70 dB | 81.3 dB, 84.6 dB | ff_hot | extracted amplifier | ends |
| gbw_out_low, gbw_out_high | ≥ 2 MHz | 2.16 MHz, 2.02 MHz | ss_hot | extracted amplifier | ends |
| startup_slow_ramp | ≤ 5 µs | 1.21 µs after VDD reaches its final value on a 100 µs ramp | ss_cold | extracted amplifier | startup |
| offset_test_node | ≤ 20 mV | 2.4 mV | tt, 30 samples | extracted amplifier | offset |
| offset_test_node_corners | ≤ 20 mV | 6.2 mV | ss_hot | extracted amplifier | offset |
| sequence_test_node | ≤ 20 mV | 6.2 mV | ss_hot | extracted amplifier, sequencer RTL in Icarus | sequence |
| sequence_reading | ≤ 0.4 mV | 0.00006 mV against the tap's DC reading after a 40 µs hold | ss_cold | extracted amplifier, sequencer RTL in Icarus | sequence |
| sequence_flatness | ≤ 0.4 mV | 0.00001 mV within the strobe's own window | ss_cold | extracted amplifier, sequencer RTL in Icarus | sequence |
| sequence_taps | 4 taps | 4 | every corner | extracted amplifier, sequencer RTL in Icarus | sequence |
| model_gbw_ratio | ≤ 1.30 | 1.216 (1.174 at best) | ss_cold | model | model |
| shunt_gate_ron | ≤ 150 Ω | 134 Ω | ss_hot | schematic | tgate |
| ladder_off | ≤ 1 µA | 0.006 µA | ff_hot | extracted amplifier | supply |
| failsafe_gain | ≤ 1.5 % | 0.038 % | ss_cold | extracted amplifier | failsafe |
| failsafe_gates | 0 | 0 | every corner | extracted amplifier | failsafe |
| failsafe_tap_loss | 0 | 0 | every corner | extracted amplifier | failsafe |
| abort_overlap | 0 ns | 0 ns | every corner | extracted amplifier | abort |

`signoff run -v signoff/core.toml`, in the same CI run, signs the drawn cells off:

| row or check | limit | result | worst corner | from | bench |
|---|---|---|---|---|---|
| drc | no violation | none in any of the five cells | | layout | |
| lvs | match | 19 devices and 6 ports of csa_bias, 8 and 10 of csa_gm, 41 and 12 of csa_summing, 6 and 5 of csa_output, 48 and 8 of csa_network | | layout | |
| gm_ratio | ≤ 1.26 | 1.245 (1.212 at best) | ss_hot | extracted csa_gm | gmsweep |
| gm_ratio_mismatch | mean + 3σ ≤ 1.25 | 1.220 | ss_cold, 20 samples | extracted csa_gm | gmsweep |
| fold_headroom | ≥ 50 mV | 70.7 mV (112.3 at best) | ff_hot | extracted csa_summing | headroom |
| bias_settle | ≤ 5 µs | 2.01 µs (1.69 at best) | ss_hot | extracted csa_bias | bias_startup |
| output_pm | ≥ 55° | 69.4° (76.3 at best) | ff_hot | extracted csa_output | stability |
| network_cmrr | ≥ 80 dB | 200 dB, the bench's floor, under each of three gradients | every corner | extracted csa_network, gradients applied | network_gradient |
| network_cmrr_50k | ≥ 80 dB | 138.8 dB (140.6 at best) | ss_hot | extracted csa_network | network |
| network_offset | σ ≤ 1.0 mV | 0.32 mV | tt, 25 samples | extracted csa_network | network_offset |

Nine planted faults, each a patch in `tests/cases/faults/` and eleven fault entries in all, are caught by the same runs, each aimed at the shortest run that catches it. In `signoff/senseamp.toml`: the Miller capacitors drawn 118 µm square in the schematic and in csa_output's layout script, so the strobes read before the follower settles while each reading stays flat within its window (sequence_reading), the Zener NMOS gate tied to its source in the schematic and in csa_gm's layout script (model_gbw_ratio, through the model), the ladder enable swapped (ladder_off, and offset_test_node_corners at every corner), the shifters' clear gated from VDD (failsafe_tap_loss), the interlock without its cross-coupling (abort_overlap) and the sequencer's break cycle between taps removed (logic_bench). In `signoff/core.toml`: the same Zener fault (gm_ratio of the extracted csa_gm), the start-up injector cut in the schematic and in csa_bias's layout script (bias_settle), the n pair's substrate ties removed from csa_gm (DRC, LU.b on all 22 n-pair units) and each arm's R1 moved from the middle of csa_network's array to the row ends (network_cmrr).

Corners: tt (3.3 V, 27 °C, VDDD 1.2 V), ss_cold and ss_hot (2.7 V, −40 °C and 125 °C, passives wcs, VDDD 1.08 V), ff_hot (3.6 V, 125 °C, passives bcs, VDDD 1.32 V). The stretch rows gate nothing. Every row not met, and every part not built yet, is listed in `signoff/pending`, which CI prints.

At 3.6 V the class-AB control's NMOS would stand at 2.3 V of VDS, where its impact-ionisation current gave the Miller nodes a negative conductance and the open-loop amplifier a right-half-plane pole near 30 Hz at 27 °C and below. That device and its replica are therefore cascoded from a bias stack of their own (see the failure notes and the third design review), and the crossing runs at 3.6 V read a phase margin of at least 64.2°.

The noise bench reads the most with the shunt at VDD at every corner, 44.8 nV/√Hz at tt against 39.1 at 0 V and 40.5 at VDD/2, and 57.6 at ss_hot (CI run at commit 55eb8b0). There the n pair's current reaches the fold through the PMOS load mirrors MD1 to MD4, whose noise the p pair's path at 0 V does not have.

## Use

Two commands, from a clone on a machine with the tools below:

    make typical     # builds the netlists and the layout, and runs every bench at tt, printing its figures
    make test        # installs the Python packages and runs the measurement tests

`.ci/run` builds everything from source, the netlists and the drawn cells' GDS (side by side, with `make -j`), runs `make test`, then `signoff run` on every configuration in `signoff/` side by side, prints each run's log whole, and prints `signoff/pending`. On a clean clone at commit 55eb8b0 with an empty HOME and nothing else running on 8 cores, `.ci/run` took 28.1 minutes and 151.5 CPU-minutes (user 150.4 and system 1.1, as `time` prints them), with SIGNOFF PASS for both configurations, all 11 fault entries caught and 427 tests passed. A second clean-clone run, at commit 64225e9 after the command benches took one shared ngspice runner, passed the same way in 29.3 minutes and 156.0 CPU-minutes (user 154.9, system 1.1), and `make test` run first on a fresh clone with an empty HOME passed its 427 tests. Two later clean-clone runs, at commits cc4d691 and 70729ad, which changed documents only, passed the same way in 30.6 and 31.1 minutes and 167.6 and 164.3 CPU-minutes. Neither the 30-minute aim nor the 120 CPU-minute aim is met from run to run, so `ci_time` stays in `signoff/pending`. Earlier clean-clone runs took 31.7, 30.2 and 29.0 minutes and 171.5, 168.4 and 154.3 CPU-minutes (commits 6da39a1, e0a9d42 and 4446912), so the wall time sits about at its aim and the CPU time stays well over it. In the run at 55eb8b0, `signoff run signoff/core.toml` finished after about 8 minutes beside the other configuration, whose benches took 15.5 minutes and its seven planted faults 11.6 minutes. The openloop bench, with about 100 operating points a corner each reached by gmin stepping, the slow-settling fault, which reruns the sequence bench at four corners, and the offset bench's 34 runs still take most of the CPU time.

`make layout-stress` builds every drawn cell ten times at once, each in a folder of its own, and fails unless every build writes its GDS and every round of a cell matches the first in size.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models, and d_cosim for the sequence bench |
| Icarus Verilog 13 | the sequencer's self-checking bench (`make logic`) and its run inside ngspice through d_cosim |
| OpenROAD flow scripts | the kit's stock flow for the sequencer (`flow/run.sh`, `make flow`), with Yosys and OpenROAD, under `$FLOW_HOME` |
| KLayout 0.30 | draws csa_bias, csa_gm, csa_summing, csa_output and csa_network from the kit's PCells (`make layout`), each run in a temp folder of its own, and renders their figures (`make layout-png`) |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` (sg13_hv MOS, rppd, cap_cmim, sg13g2_stdcell) |
| Python 3.11 | numpy, scipy, pytest, matplotlib (for `csa/plots.py`), the klayout module (for `layout/kit_rules.py`) and docutils (for the datasheet's render test) from PyPI, pinned in `requirements.txt` |

## Cells

| cell | view | contents |
|---|---|---|
| csa_bias | xschem, layout | beta multiplier (K = 4, weak inversion, rppd), start-up released by a copy of the core current, VBP, VBN, VCN from an MN10 replica on half a p-pair replica, VCP from a PTAT drop |
| csa_gm | xschem, layout | complementary input pairs, tails, diode-connected PMOS/NMOS Zener |
| csa_summing | xschem, layout | folded cascode with cascoded mirrors, n-pair loads mirrored into the bottom fold, degenerated mirror, floating class-AB control with its replica, the n side of both cascoded |
| csa_output | xschem, layout | class-AB output, Miller cap_cmim with zero-nulling rppd |
| csa_network | xschem, layout | rppd difference network from one 5 kohm unit, always-on gates in R2 |
| csa_ladder | xschem | 32 rppd units of 1 kohm between hv enable switches, taps at 1, 11, 21 and 31 units |
| csa_tgate | xschem | hv transmission gate |
| csa_shifter | xschem | 1.2 V to VDD level shifter with both outputs, cleared to 0 while VDDD is absent |
| csa_interlock | xschem | break-before-make between the shunt gates and the tie gates |
| csa_opamp | SPICE | csa_gm, csa_summing and csa_output, with estimated wire loads on the nets between them |
| csa_top | SPICE | the whole IP: bias, amplifier, network, eight gates, ladder, seven shifters, interlock |
| csa_sequencer | SystemVerilog (`rtl/`) | the test sequencer on sg13g2_stdcell at 1.2 V: TM synchronised by two flops and clearing every line at once, open, four taps of settle, strobe and break, close |

Ports of csa_top:

| port | range | function |
|---|---|---|
| VDD, VSS | 2.7 V to 3.6 V, 0 V | supply |
| INP, INN | 0 V to VDD | shunt sense inputs |
| REF | 1.1 V to 1.3 V | output reference |
| OUT | 0.1 V to VDD − 0.1 V | REF + 10·(INP − INN), into 10 pF and the ADC |
| VDDD | 1.2 V ± 10 % | supply of the test control lines |
| LADDER_EN, SHUNT_OFF, TIE_EN, TAP[3:0] | 1.2 V logic | test-mode lines, all low in normal mode |

## Layout

Every cell on the amplifier's signal path, csa_bias, csa_gm, csa_summing, csa_output and csa_network, is drawn by one KLayout script a cell (`layout/CELL.py`), which places the kit's PCells one at a time and draws every wire itself, with helpers shared by all in `layout/draw.py`. `make layout` writes `build/gds/CELL.gds`, and every KLayout run has a temp folder of its own, because the kit's PCell library writes its modules to the temp folder under fixed names. CI builds the cells side by side with `make -j`, and `make layout-stress` runs ten side-by-side builds of every drawn cell (its last run wrote 50 of 50, each round of a cell the same size as the first). No GDS or extraction output is committed. The test-mode cells (csa_tgate, csa_ladder, csa_shifter, csa_interlock) are simulated from their schematics.

In csa_gm each pair is an ABBA row of two-finger units with 20 µm fingers and a dummy at either end, and each Zener half is a row of the same units beside the pair it shares a tail with. The n tail is one six-finger device 8 µm long between dummies of its length. The p pair and the Zener PMOS share one n-well on TP, tied below, between and above their rows, apart from the p tail's VDD well. Every NMOS row has a substrate tie strip along it.

In csa_summing the top sources MP7/MP8 are common-centroid over six rows, with their bias diode taking one unit in the middle of each. The mirror MN11/MN12 is common-centroid over four rows, with its degeneration resistors RS1/RS2 beside it between shorted dummies, and the replica's six series units beside those. The n-pair loads MD1 to MD4 are interdigitated and mirrored about the row's centre, the cascodes are interdigitated pairs, and the floating source sits beside the class-AB control it copies, each n device between it and its cascode. PMOS rows share one VDD well with ntap1 strips, ptap1 strips run between the NMOS rows, and every net is strapped on Metal2 to a Metal3 spine in a channel on the left, where the ports are labelled.

In csa_bias the beta multiplier's pair MN1 : MN2 is common-centroid over five rows of two-finger units with 10 µm fingers, 10 of MN1 among 40 of MN2 with a dummy at each row end. Its mirror MP1/MP2 is an ABBA centre flanked by the VBN source MP3, and the next row mirrors the VCN source MP4 and the p-pair replica's source MP4B about its centre, all from the same 4 µm unit. R1 stands between two dummy units that are shorted to VSS, beside the divider RA/RB and R3, all as series units 1 µm wide on one foot line. The VBN diode MN3 (six 4 µm fingers, 12 µm long) and its source MP3 (two four-finger units 8 µm long) are drawn at the unit's W/L but nine and four times its area, since they set the ratio of the input stage's tail currents. The VBN diode, the VCP sink and the MN10 replica MNC share one n row, the VCP diode MP6 sits in the VDD well, and the p-pair replica MP5 has a well of its own on Q. The start-up (pull-up, release device and injector) is placed about 7 µm above the rest with its own substrate tie and well. Every net, inner ones too, is labelled on its Metal3 spine, so that the benches can probe them in the extracted cell.

In csa_output the p path lies left of a vertical axis and the n path is its mirror image on the right. MPO is a row of twelve two-finger units with 5 µm fingers between dummies in a VDD well over an ntap1 strip, and MNO a row of four such units between dummies above a ptap1 strip. Their sources run down on Metal1 to the tie strips, and every drain strip rises through six vias to one Metal2 band of 3.3 µm over both rows, which a Metal3 riser of 3 µm on the axis carries to the Miller capacitors. CCP and CCN are cap_cmim plates of 41 µm, and their bottom plates on Metal5 form one plate on OUT, whose 10 pF hides their capacitance to the substrate, so CP and CN see only the top plates. RZP and RZN lie along the axis below the capacitors, their CP and CN heads towards it, each joined by a via stack and a TopMetal1 strap to its top plate, and their far heads drop to the gate tracks of their rows. The capacitor's side is the constant MILLER at the top of the script.

The extracted csa_output holds two nets that join no device, net_n29_86_9_7 and net_7_86_9_7 in the simulated netlist. They are the bodies of RZP and RZN and no stray piece of the drawing. Magic extracts the body of every rppd unit as a net of its own, apart from the two heads that the resistor joins, and gives it the body's capacitance, so each unit of csa_bias, csa_summing and csa_network has such a net too. Each body of csa_output carries 3.8 fF to the substrate and at most 0.15 fF to its gate track, to OUT and to the CP or CN head beside it. Left off the resistor, that capacitance would act with the body's 5.7 kΩ near 7 GHz, over three decades above the loop's unity gain of 3.4 to 3.9 MHz (stability bench at tt, extracted core), and the coupling from one head to a neighbour through a floating body is under 0.01 fF. In a deck without a shunt option, such as the headroom bench, ngspice finds these capacitor-only nets singular in the operating point and settles them by gmin stepping.

In csa_network the 44 rppd units of both arms stand in two rows of 22 at a 3 µm pitch, with a dummy tied to VSS at either end of each row and a ptap1 strip beyond it. The p arm takes the even places of the lower row and the odd places of the upper row, and the n arm the others, so both arms are centred on the array and the n arm is the p arm mirrored about the centre line. The four R1 units hold the middle of the array. Units are joined head to head by Metal1 risers and Metal2 tracks in the channels above and below each row, and each arm takes the track nearer the heads on the left of its own centre and the farther one on its right, so the two arms' wiring is mirrored node for node. Only the two links that step over R1 differ, where the arms share the near and far tracks out. The always-on gates sit above the centre, NMOS beside a central ptap1 strip and PMOS outside them in wells of their own with ntap1 strips, and the supply rails run across the top.

| cell | area | wiring capacitance | figure |
|---|---|---|---|
| csa_bias | 35 046 µm² | 1195 fF | ![csa_bias](doc/layout_csa_bias.png) |
| csa_gm | 19 095 µm² | 1108 fF | ![csa_gm](doc/layout_csa_gm.png) |
| csa_summing | 28 752 µm² | 1941 fF | ![csa_summing](doc/layout_csa_summing.png) |
| csa_output | 5 317 µm² | 111 fF | ![csa_output](doc/layout_csa_output.png) |
| csa_network | 8 704 µm² | 568 fF | ![csa_network](doc/layout_csa_network.png) |

The areas and wiring capacitances are from `signoff run signoff/core.toml`. The figures are rendered from the GDS by `make layout-png` (`layout/png.py`). `signoff/core.toml` signs the five cells off: DRC with zero errors, LVS, capacitance extraction, and one row on each extracted cell, a figure that its drawing could spoil.

| row | cell | bench | limit | result | worst corner |
|---|---|---|---|---|---|
| gm_ratio | csa_gm | gmsweep | ≤ 1.26 | 1.245 | ss_hot |
| gm_ratio_mismatch | csa_gm | gmsweep | mean + 3σ ≤ 1.25 | 1.220 | ss_cold, 20 samples |
| fold_headroom | csa_summing | headroom | ≥ 50 mV | 70.7 mV | ff_hot |
| bias_settle | csa_bias | bias_startup | ≤ 5 µs | 2.01 µs | ss_hot |
| output_pm | csa_output | stability | ≥ 55° | 69.4° | ff_hot |
| network_cmrr | csa_network | network_gradient | ≥ 80 dB | 200 dB | every corner |
| network_cmrr_50k | csa_network | network | ≥ 80 dB | 138.8 dB | ss_hot |
| network_offset | csa_network | network_offset | σ ≤ 1.0 mV | 0.32 mV | tt, 25 samples |

Its planted faults are the n pair's substrate ties removed from csa_gm (DRC, LU.b on all 22 n-pair units), the Zener NMOS's gate tied to its source in the schematic and in csa_gm's layout script (gm_ratio, about 2.0 at every corner), the start-up injector cut in the schematic and in csa_bias's layout script (bias_settle, 23 µs at tt; at ff_hot the core starts by leakage alone in 2.4 µs) and each arm's R1 moved from the middle of csa_network's array to the row ends, the p arm's to the right and the n arm's to the left, with DRC and LVS still clean (network_cmrr, 70.5 dB at every corner). `signoff/senseamp.toml` simulates the five extracted cells in every bench. The nets between them carry estimated wire loads in the parent SPICE (20 fF on the bias lines, the amplifier's inputs and the network's outer nets, 10 fF between the amplifier's stages, 50 fF on OUT) until the macro is assembled.

The network bench (`benches/network.sp`) drives the extracted network alone as csa_top does, SP and SN through 100 Ω, REF and OUT each from 10 Ω at 1.2 V, and AP and AM loaded by 1 pF each. It reads AP − AM for a common-mode signal on SP = SN against that for a differential one, at 10 Hz and 50 kHz and at common modes of 0.1 V, VDD/2 and VDD − 0.1 V. The row network_cmrr_50k asks for 80 dB at 50 kHz, which keeps the imbalance of the arms' wiring capacitance at a sixth of the mismatch that the design review measured as 64 dB for the whole amplifier at tt. The extracted cell reads 138.8 dB (ss_hot) to 140.6 dB (ff_hot), and the schematic reads 200 dB, the bench's floor. With no gradient and no mismatch the drawn network is exact at DC, so this bench cannot see a ratio error in the drawing.

The network_gradient bench (`benches/network_gradient.py`, measured by `csa/network.py`) judges the drawn ratio as a gradient would spoil it. It places each extracted rppd unit on the drawing by following the arms' chains of units from SP, SN, REF and OUT in the extracted netlist, in the schematic and in the GDS, where KLayout's netlist extractor joins Metal1, Via1 and Metal2 from the heads of every PolyRes body. The three must agree in their chains, end nets and dummies, or the bench stops without a figure. Each unit's body is then lengthened by the mean over it of a sheet-resistance gradient of 0.5 % per 100 µm, in x, in y, and radially from the centroid of the 44 units with the square of the distance. Three copies of the netlist are simulated together, and their rejection is read as in the network bench at 1 Hz, worst of the three common modes. The row network_cmrr takes the worst of the three gradients, and at 80 dB allows a ratio error of 1.1e-3 between the arms, about half the sigma of their mismatch. The gradient's size is an estimate, not a measurement of this kit. A plastic package's in-plane stress changes by the order of 100 MPa within a millimetre of a die's edge, a strain of about 6e-4 in silicon, which p+ poly with a gauge factor of 20 to 30 turns into 1 to 2 % per mm, or at most about 0.2 % per 100 µm. Heat moves rppd far less, by the kit's tc1 of 170 ppm/K. The bench takes two and a half times the stress estimate. With `signoff sim signoff/core.toml network_gradient network --corner tt,ss_cold,ss_hot,ff_hot` at commit 49bdfe3 on the extracted cell, the drawn network reads the bench's 200 dB floor under all three gradients at the four corners. Each arm's R1 and R2 share a centroid, which cancels a linear gradient within the arm, and the n arm mirrors the p arm, so the y and radial gradients act alike on both arms. With the planted fault applied to a copy of the same commit, R1 at the row ends, the same command reads 70.5 dB under the x gradient at every corner and the bench's floor under the other two, while the 50 kHz figure rises to 141.5 dB (ss_hot). The bench takes about 2 s a corner.

The network_offset bench (`benches/network_offset.sp`) holds SP = SN at VDD − 0.1 V, the common mode farthest from REF at every corner, with OUT at REF, and prints AP − AM, which enters the offset (OUT − REF)/11 one to one. The row network_offset asks for a sigma of at most 1.0 mV over 25 mismatch samples at tt, the share that the offset budget (Rail-to-rail current-sense amplifier: architecture, section Budgets) gives the network and its gates. With `signoff sim signoff/core.toml network_offset --corner tt --samples 25` at commit 49bdfe3 on the extracted cell, the samples read −0.80 to 0.54 mV, with a mean of 0.045 mV and a sigma of 0.323 mV, a ratio mismatch of 2.0e-3 sigma between the arms. The worst sample's DC rejection is 67.1 dB. The 25 samples take about 5 CPU-seconds, and the planted fault, which rebuilds csa_network and reruns the gradient bench at the four corners, about 5 s.

`make kit-rules` measures two of the kit's rules on every GDS in `build/gds` with `layout/kit_rules.py`, apart from the sign-off DRC, and CI runs it: LU.b (every point of N+ Activ outside NWell within 20 µm of a substrate tie) and the wide-metal spacing rules M1.e to M5.f and TM2.bR. The farthest N+ point lies 6.8 µm from a tie in csa_bias, 12.0 µm in csa_gm, 13.9 µm in csa_summing, 6.0 µm in csa_output and 2.0 µm in csa_network. The closest space beside a wide line is 0.30 µm on Metal2 and Metal3 in csa_bias and csa_summing and 0.40 µm on Metal2 in csa_gm and csa_network, against 0.24 µm, and csa_output has no other metal within the rules' reach of a wide line.

## Benches

Each bench is a plain ngspice deck in `benches/`. Control lines are driven through sg13g2_buf_1 on VDDD, REF through 10 ohm (parameter `ref`, 1.2 V unless a crossing run sets it), the shunt as 0.1 ohm from its common-mode source, and OUT carries 10 pF. Wall time is for one corner at tt (one sample for offset) with the extracted amplifier, one thread each, in the CI run that made the results above, where the two configurations' runs shared the eight cores.

| bench | what it runs | figures | time |
|---|---|---|---|
| openloop | csa_bias and csa_opamp with the network's load and 10 pF, DC servo, AC at 50 mV common-mode steps, refined in 5 mV steps around each local minimum; each point's operating point is written beside its response and held to its label | gain_min_db, gbw_min_mhz, gbw_ratio | 499 s |
| ends | the openloop circuit (`benches/openloop.inc`) with INN and the sense voltage set so that OUT sits at 0.1 V and at VDD − 0.1 V, amplifier common mode at 0.1 V, VDD/2 and VDD − 0.1 V, one AC from 0.1 Hz at each of the six points; each point's operating point is written beside its response and held to its label | gain_out_low_db, gain_out_high_db, gbw_out_low_mhz, gbw_out_high_mhz | 20 s (`signoff sim` at commit 2a3ceb1) |
| stability | follower loop gain by voltage injection at 0.1 V, VDD/2 and VDD − 0.1 V, from 10 mHz | pm_low_deg, pm_mid_deg, pm_high_deg | 50 s |
| headroom | operating points of the open-loop circuit with the amplifier inputs 0.1 V from either rail; sense copies of the pairs, top sources, cascodes, mirror, class-AB control and output devices, driven from the nets' voltages, report each device's saturation voltage and current | margin_mv, pair_mv, fold_mv, control_mv, iq_min_ua, iq_max_ua | 34 s |
| offset | csa_top walked through the four taps as the test sequence does | tap1_mv to tap4_mv, node1_mv to node4_mv, node_error_mv | 132 s a sample |
| startup | csa_top, VDD from 0 V to the corner's supply in 1 µs (parameter `ramp`); the slowest of the core current, VBP, VBN, VCP, VCN and the output stage's current, the currents read from sense copies | settle_us, settle_after_ramp_us, leak_pct | 38 s |
| supply | csa_top in normal mode, the shunt at 0 V, VDD/2 and VDD in turn | idd_ua (the largest), ladder_ua | 35 s |
| noise | csa_top with the shunt at 0 V, VDD/2 and VDD in turn, the ends and middle of the specification's common-mode range (the amplifier inputs then sit at REF/11, (5·VDD + REF)/11 and (10·VDD + REF)/11), each an operating point whose shifter outputs must sit within 100 mV of their rails, then .noise at 10 kHz referred to the shunt; `csa.post.noise` reads each level's noise and, at the worst level, the network's and the gates' shares from the noise plots | input_low_nv, input_mid_nv, input_high_nv, input_nv (the largest), shifter_rail_low_mv to shifter_rail_high_mv | 29 s (`signoff sim` at c483fc7, two corners at once) |
| function | csa_top, the sense range's two ends (−(REF − 0.1 V)/10 with the shunt at 0 V, (VDD − 0.1 V − REF)/10 with INP at VDD) and eight shunt common modes from 0 V to VDD, two sense voltages each; the p pair's headroom at the low end from sense copies | gain_error_pct, pair_low_mv | 66 s |
| tgate | one shunt gate swept from 0 V to VDD at 10 µA | ron_ohm | under 1 s |
| failsafe | csa_top with VDDD absent at power-up, stepped off and back to 1.08 V, then lost during tap 4; a switch conducts above 1 µA through sense copies with the whole supply across them | gain_error_pct, gates_on, lines_stuck | 59 s |
| abort | csa_top, every control line falls during tap 4's strobe, then all rise and fall together; the shunt and tie gates judged by the current of their sense copies | overlap_ns, gap_ns | 81 s |
| sequence | csa_top run through one test by csa_sequencer compiled by Icarus inside ngspice through d_cosim, the tester clock at 1 MHz from 50 Ω, paused for 40 µs before each strobe's end so that the tap settles to its DC value, OUT at the top rail when TM rises | strobes, taps, node_error_mv, reading_error_mv, flatness_mv | 186 s |
| logic | command: the sequencer's self-checking bench against a reference model of the test-mode table, and its reset test, in Icarus | failures | under 1 s |
| flow | command: the kit's stock OpenROAD flow on the sequencer at 20 ns, slow and fast corners, 5 % derate, then the flow's KLayout deck | setup_slack_ns, hold_slack_ns, violations | 56 s |
| model | command: block runs of csa_gm into the summing stage, csa_opamp and the network, the Python model, and the transistors' open loop at the same common modes | gbw_error_pct, gbw_ratio | 114 s |

The sequence bench leaves the sequencer's input pin buffer out of the clock path and sets ngspice's `xtrtol` to 7, the time-step tolerance of every other bench, which ngspice otherwise drops to 1 for the whole circuit once any XSPICE device is present. At tt this took the bench from 7.7 to 2.5 minutes, and moved its figures by at most 2.5 nV (`signoff sim signoff/senseamp.toml sequence --corner tt` before and after; rail_mv, node_error_mv and the other readings agree to five digits). The abort, supply, failsafe, offset, startup and sequence benches take larger maximum time steps than before, at most 20 ns to 250 ns, where the edges set the step anyway. At tt their figures moved by at most 0.0002 % of gain error (failsafe) and 3 ns of settling (startup), and the offset samples agree to seven digits. The offset bench also takes a truncation-error factor (`trtol`) of 20 against the default 7, which drops a quarter of its steps at the control edges, where nothing is read, and moves its readings at tt by at most 0.2 nV.

The ends bench shares its circuit with openloop through `benches/openloop.inc`, and its post (`csa.post.ends`) holds each point's operating point to its label as openloop's does, with OUT within 20 mV of the level asked for. It keeps the amplifier's inputs at the common modes of the open-loop rows, so two of its six points put INN outside the pins' range: with the inputs at 0.1 V and OUT at VDD − 0.1 V, INN sits (VDD − REF)/10 below 0 V (0.21 V at tt), and with the inputs at VDD − 0.1 V and OUT at 0.1 V about as far above VDD. They are kept as the input stage at the edge of its range with the output at the far rail. In use the shunt stays within 0 V to VDD, and where OUT sits at the opposite end the amplifier's inputs then stand at least 0.29 V from the rail at tt. In the CI run at commit 55eb8b0 the lowest GBW with OUT at an end at the bench's three common modes (0.1 V, VDD/2 and VDD − 0.1 V) is 2.02 MHz at ss_hot, inputs at 0.1 V and OUT at VDD − 0.1 V, against the 2.47 MHz of the openloop row with OUT at REF, and the lowest DC gain 81.3 dB at ff_hot, inputs and OUT at 0.1 V, against 112.7 dB. At those three common modes the GBW with OUT at VDD − 0.1 V keeps 1 % of room at ss_hot. With OUT at an end and the amplifier's inputs inside a handover region, as at a full-scale sense with the shunt near a rail, the GBW falls below 2 MHz at ss_hot and at ss, 125 °C and 3.6 V. The 2 MHz floor holds with OUT at REF. Each corner took 15 s to 20 s, two corners at a time (`signoff sim` at commit 2a3ceb1).

The gmsweep bench of `signoff/core.toml` (`benches/gmsweep.py`, measured by `csa.post.gmsweep`) runs a DC gm(Vcm) sweep of the extracted csa_gm into the summing stage and gives gm_ratio, largest over smallest gm from 0.1 V to VDD − 0.1 V. One circuit is swept twice, with the input difference reversed the second time, so that a mismatch sample is the same devices in both sweeps, and the row gm_ratio_mismatch holds the mean plus three sigma of 20 samples at ss_cold within 1.25, which is 1.30 less 4 %. The summing and output stages add 2.3 % to the input stage's ratio at ss_cold, where the open-loop GBW ratio has its least room (1.239 against the gm sweep's 1.212), and they added 3.9 % before the n-pair loads were shortened. `make gm-sweep` runs it on the schematic at the four corners with the Zener width ±10 % and the n tail ratio ±5 % as well, without the samples. Its result is in `doc/gmsweep.txt`, written by that target.

The bias_startup bench (`benches/bias_startup.sp`, measured by `csa.post.bias_startup`) ramps VDD from 0 V in 1 µs into the extracted csa_bias alone, loaded by copies of the tail, bias and cascode devices that its lines drive in csa_gm and csa_summing (drain, source and bulk on the rail, which loads a line at least as much as the device does) and 20 fF of distribution on each line. It gives bias_settle, the slowest of the core current, VBP, VBN, VCP and VCN to settle within 1 % after VDD reaches 2.7 V, in about 10 s a corner. Both start-up benches read the injector's and the core branch's currents from sense copies driven by their nets' voltages, since the extracted cell renames its devices.

`make crossings` runs each bench above once at the crossings that the specification's ranges allow beyond the four corners: ss at 3.6 V and −40 °C, ff at 2.7 V and 125 °C, ff at 3.6 V and −40 °C, tt at 2.7 V and 3.6 V, each process corner with the other end's passives (`benches/crossings.toml`), REF at 1.1 V and 1.3 V at tt, ss_cold and ff_hot, and the startup bench on a 100 µs VDD ramp at the four corners. It runs JOBS benches at a time (default 3) and writes `doc/crossings.txt`, where every figure is held to its row and a run that failed is listed as such. Its last run, `make crossings JOBS=5` on the netlists of commit 55eb8b0 with all five amplifier cells extracted (47 minutes, 228 CPU-minutes, beside `make plots`), holds 1211 figures to their rows with 4 missed or failed. Two are the known misses on the 100 µs ramp: the startup row's figure, counted from VDD reaching 2.7 V, reads 18.3 µs at tt and 25.0 µs at ff_hot, because the bias follows VDD until the ramp ends. That row is defined on a 1 µs ramp, and the project row startup_slow_ramp, counted from the end of the ramp, reads at most 1.8 µs over every crossing. The other two are new and not mended. The project row gbw_out_high reads 1.97 MHz at ff_hot with wcs passives, against 2 MHz, with the inputs at 0.1 V and OUT at VDD − 0.1 V: the wcs passives lower the GBW by R and C, and the output stage's gain near the top rail lowers it further. The failsafe bench stopped at ff, 3.6 V and −40 °C with a time step too small at VBP 0.5 µs into VDDD's fall during tap 4, so that case gave no figure. Both are in the failure notes. Elsewhere the GBW ratio is at most 1.240 (ss_cold with REF at 1.3 V), the GBW at least 2.65 MHz (ff_hot with wcs passives), the headroom at least 55.5 mV (ff_hot with wcs passives), the class-AB control's at least 179 mV (ss_cold with bcs passives), the phase margin at least 67.4° (ss_cold with bcs passives) and 68.6° at 3.6 V (ff at −40 °C), the open-loop gain at least 112.5 dB and the gain error at most 0.114 % (ss_cold with REF at 1.1 V).

`make mismatch` runs the offset bench with OFFSET_SAMPLES mismatch samples (default 200) at tt on the schematic, as the specification's offset rows are a schematic mismatch run, and the openloop bench with OPENLOOP_SAMPLES (default 20) on the extracted amplifier at ss_cold and at ss_cold with bcs passives, where the GBW ratio has its least room (`benches/mismatch.toml` adds the sample row there). It writes `doc/mismatch.txt`: the offset's mean and sigma at each tap against its row, every open-loop sample against the dc_gain, gbw and gbw_ratio rows, and for each corner the nominal GBW ratio plus three sigma of the samples against 1.30. OFFSET_SAMPLES=0 leaves the offset out, and the table says so. Its last run, `make mismatch OFFSET_SAMPLES=0` on the netlists of commit ee829c6 (the two open-loop runs one after the other on 8 cores, 37 minutes), gives GBW ratios from 1.217 to 1.265 over the ss_cold samples (nominal 1.239, σ 0.0154, nominal plus 3σ 1.285) and from 1.219 to 1.261 at ss_cold with bcs passives (nominal 1.239, σ 0.0135, 1.279), with no sample outside its rows. The offset's 200 samples were not rerun in that run. Their last run, at commit 097db62 on the schematic before the tail devices were enlarged and the n-pair loads shortened, gave a sigma of 0.72, 0.66, 0.66 and 0.83 mV at the four taps, and the 30 samples of the CI run give the figures in the results table above.

`make plots` draws the datasheet's figures into `doc/plots` with `csa/plots.py`. It runs the openloop, stability, function and startup benches and `benches/noise_spectrum.sp` (the noise bench's circuit, .noise from 10 Hz to 1 MHz, added by `benches/plots.toml`) afresh at tt, ss_cold, ss_hot and ff_hot on the netlists of `signoff/senseamp.toml`, and reads the offset samples that `make mismatch` left, without rerunning them; it stops if they are missing. The figures are GBW against common mode with 1.30 times the lowest GBW of each corner, the phase margins at the three common modes, the follower's loop gain at tt, the gain error against the shunt's common mode, the offset at each tap, the input-referred noise spectrum and the start-up waveforms, each with its limits from the rows and a title naming the netlists that were simulated. The layout figures come from `make layout-png`, which `make plots` runs first. PLOT_OFFSET names another offset run, such as the 30 samples that a sign-off run leaves in `build/signoff/senseamp`, with OFFSET_SAMPLES its count. The figures in `doc/plots` were last drawn by `make plots PLOT_JOBS=2 PLOT_OFFSET=<clone>/build/signoff/senseamp OFFSET_SAMPLES=30` on the netlists of commit 55eb8b0, with all five amplifier cells extracted and the offset taken from the 30 samples of the CI run at commit 55eb8b0, in 21 minutes (41 CPU-minutes) beside `make crossings`.

## Model

`csa/model.py` carries what CI cannot simulate in full. It reads like its equations: GBW(Vcm) is the crossing of gm_total(Vcm), split into the p and n pairs' shares through the summing stage, over the Miller integrator 1/(2π·f·Cc) with the output pole and the fold poles; the gain error comes from A_OL(Vcm), the network's ratio and its feedback factor with the gates; the offset against common mode is Vos(Vcm) = (gm_p·Vos_p + gm_n·Vos_n)/(gm_p + gm_n) plus the summing stage's share; the input noise adds the follower's and the network's .noise in power. Every parameter comes from block runs at the same corner, made by the model bench (`benches/model.py`) through signoff's header and netlists: a DC gm sweep of csa_gm into the summing stage in 5 mV steps, csa_opamp's transfer runs for Cc and the poles, a sweep of the network with its gates and the blocks' noise. The bench then runs the transistors' open loop at 0.1 V, every 0.2 V and VDD − 0.1 V of amplifier common mode and prints the model's largest GBW error there (row model_gbw) and the model's own GBW ratio (row model_gbw_ratio, which the Zener gate fault moves too).

`make records` uses the model for the records too long for CI, written as generated tables in `doc/records/`: the offset reading against the shunt's common mode in 10 mV steps (nominal on the extracted core, sigma over RECORD_SAMPLES mismatch samples of the schematic), the gain error over the full shunt range and the input noise spectrum from 10 Hz to 1 MHz, each at the four corners. Its tables were last written when csa_gm and csa_summing alone were drawn, and have not been rewritten since.

`make drift` gives the datasheet's input current and temperature drifts from `benches/drift.sp` (configuration `benches/drift.toml`, measured by `csa.post.drift`) on the schematic netlists. It sweeps csa_top in normal mode, the shunt's common mode on INN from 0 V to VDD in steps of VDD/32 with INP at −50 mV, 0, +50 mV and +100 mV from it, each pin through an ammeter, at −40 °C, 27 °C and 125 °C in one run, so that a mismatch sample keeps its one draw at all three. Each sweep steps from point to point, because a fresh operating point with the shunt at VDD failed for 12 of 20 mismatch samples. The target runs DRIFT_SAMPLES mismatch samples (default 20) at tt, and tt, ss at 2.7 V with wcs passives and ff at 3.6 V with bcs passives without mismatch, DRIFT_JOBS at a time (default 2). `csa.drift` then writes `doc/drift.rst`, which the datasheet includes: the current into INP and INN at the four corners, the drift of the offset (OUT − REF)/11 with both inputs on one level over the samples, and the drift of the gain between −50 mV and +100 mV, both from the −40 °C and 125 °C points, with any run that failed listed. Its last run, at commit 3a78f4a, took about 2 minutes beside `make crossings`, and the one before it, at commit fc3e1ec, 1.8 minutes (3.1 CPU-minutes). The inputs draw −11.9 µA to 23.7 µA over the four corners, the offset drifts by a sigma of at most 0.90 µV/°C (largest 2.01 µV/°C of 20 samples) and the gain by −0.91 to 1.53 ppm/°C.

## Documents

- `doc/design_review.rst`: findings of the design reviews, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/datasheet.rst`: the datasheet, with its generated tables `doc/characteristics.rst` and `doc/core.rst` (`make characteristics`) and its figures in `doc/plots/` (`make plots`).
- `doc/crossings.txt`, `doc/mismatch.txt`, `doc/gmsweep.txt`, `doc/drift.rst` and `doc/records/`: generated tables of the runs outside CI.
