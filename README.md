# agarail_senseamp

A rail-to-rail current-sense amplifier, hard IP for a power-management chip on IHP SG13G2. It senses a shunt at any common mode from 0 V to VDD and drives the housekeeping ADC with

    OUT = REF + 10·(INP − INN)

from a 2.7 V to 3.6 V supply over −40 °C to 125 °C. The input stage is a weak-inversion constant-gm stage: complementary sg13_hv pairs share their tails through a diode-connected PMOS/NMOS Zener, which takes the spare current at mid-range and hands it to the surviving pair near either rail. The unity-gain bandwidth therefore stays within 30 % from rail to rail. The rest is plain: a beta-multiplier bias with start-up, a folded-cascode summing stage, a class-AB output stage with Miller compensation into 10 pF and an rppd difference network for the gain of 10. A test mode ties both inputs to one of four ladder taps, so the offset can be read as the pairs hand over.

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

Figures are from the schematic with estimated wire loads, made by `signoff run signoff/senseamp.toml` (every bench at the four corners, offset with 30 mismatch samples at tt). They were made before csa_gm was drawn. The section Layout compares the rows that the extraction moves, GBW, its ratio and the phase margins, which the specification judges on the extracted core.

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| dc_gain | ≥ 70 dB | 98.2 dB (115.9 at best) | ff_hot | openloop |
| gbw | ≥ 2 MHz | 2.54 MHz | ss_hot | openloop |
| gbw_ratio | ≤ 1.30 | 1.220 (1.204 at best) | ff_hot | openloop |
| gbw_ratio_stretch | ≤ 1.20 | 1.220, unmet | ff_hot | openloop |
| pm_low, pm_mid, pm_high | ≥ 55° | 78.5°, 75.9°, 78.2° | ff_hot, ff_hot, ss_cold | stability |
| offset_tap1 to offset_tap4 | σ ≤ 4 mV | 1.00, 0.80, 0.82, 0.78 mV | tt, 30 samples | offset |
| startup | ≤ 5 µs | 1.36 µs | tt | startup |
| supply_current | ≤ 500 µA | 155 µA | tt | supply |
| noise_stretch | ≤ 40 nV/√Hz | 55.3 nV/√Hz (42.0 at tt), unmet | ss_hot | noise |
| function_typical | ≤ 0.5 % | 0.074 % | tt | function |
| function | ≤ 1.5 % | 0.094 % | ff_hot | function |
| test_sequence, model_gbw, logic_bench, setup_slack, hold_slack, route_violations | | not built yet | | |

The project adds rows of its own for the test mode and the shunt gates:

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| offset_test_node | ≤ 20 mV | 2.6 mV | tt, 30 samples | offset |
| shunt_gate_ron | ≤ 150 Ω | 134 Ω | ss_hot | tgate |
| ladder_off | ≤ 1 µA | 0.006 µA | ff_hot | supply |
| failsafe_gain | ≤ 1.5 % | 0.047 % | ss_hot | failsafe |
| failsafe_gates | 0 | 0 | every corner | failsafe |
| failsafe_tap_loss | 0 | 0 | every corner | failsafe |
| abort_overlap | 0 ns | 0 ns, with at least 2.2 ns between the gates | every corner | abort |

Six planted faults, each a patch in `tests/cases/faults/`, are caught by the same run: the Zener NMOS gate tied to its source (gbw_ratio reads 2.02), the start-up injector cut (startup reads 23 µs), the ladder enable swapped (ladder_off reads 123 µA and offset_test_node 1.95 V), the shifters' clear gated from VDD (failsafe_tap_loss reads 4) and the interlock without its cross-coupling (abort_overlap reads 1.5 ns).

Corners: tt (3.3 V, 27 °C, VDDD 1.2 V), ss_cold and ss_hot (2.7 V, −40 °C and 125 °C, passives wcs, VDDD 1.08 V), ff_hot (3.6 V, 125 °C, passives bcs, VDDD 1.32 V). The stretch rows gate nothing. Every row not met, and every part not built yet (the test sequencer, the Python model, the OpenROAD flow, the drawn core and the planted faults), is listed in `signoff/pending`, which CI prints.

## Use

Two commands, from a clone on a machine with the tools below:

    make typical     # builds the netlists and the layout, and runs every bench at tt, printing its figures
    make test        # installs the Python packages and runs the measurement tests

`.ci/run` builds everything from source, the netlists and the drawn cells' GDS, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. With csa_gm simulated from its extraction, `signoff run signoff/senseamp.toml -j 3` takes about 40 minutes, half of it for the planted faults, and `signoff run signoff/core.toml` about one minute.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout 0.30 | draws csa_gm from the kit's PCells (`make layout`) and renders its figure (`make layout-png`) |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` (sg13_hv MOS, rppd, cap_cmim, sg13g2_stdcell) |
| Python 3.11 | numpy, scipy and pytest from PyPI, pinned in `requirements.txt` |

## Cells

| cell | view | contents |
|---|---|---|
| csa_bias | xschem | beta multiplier (K = 4, weak inversion, rppd), start-up released by a copy of the core current, VBP, VBN, VCP, VCN |
| csa_gm | xschem, layout | complementary input pairs, tails, diode-connected PMOS/NMOS Zener |
| csa_summing | xschem | folded cascode with cascoded mirrors, floating class-AB control |
| csa_output | xschem | class-AB output, Miller cap_cmim with zero-nulling rppd |
| csa_network | xschem | rppd difference network from one 5 kohm unit, always-on gates in R2 |
| csa_ladder | xschem | 32 rppd units of 1 kohm between hv enable switches, taps at 1, 11, 21 and 31 units |
| csa_tgate | xschem | hv transmission gate |
| csa_shifter | xschem | 1.2 V to VDD level shifter with both outputs, cleared to 0 while VDDD is absent |
| csa_interlock | xschem | break-before-make between the shunt gates and the tie gates |
| csa_opamp | SPICE | csa_gm, csa_summing and csa_output |
| csa_top | SPICE | the whole IP: bias, amplifier, network, eight gates, ladder, seven shifters, interlock |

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

csa_gm is drawn by `layout/csa_gm.py`, a KLayout script that places the kit's PCells one at a time and draws every wire itself, with helpers shared by the drawn cells in `layout/draw.py`. `make layout` writes `build/gds/csa_gm.gds`. Each pair is an ABBA row of two-finger units with 20 µm fingers and a dummy at either end, and each Zener half is a row of the same units beside its pair. The p pair and the Zener PMOS share one n-well on TP, tied below, between and above their rows. The p tail sits in its own VDD well as four bias units. Every NMOS row has a substrate tie strip along it, and the n pair's two strips are the only ties within 20 µm of it.

![csa_gm layout](doc/layout_csa_gm.png)

The figure is rendered from the GDS by `make layout-png` (`layout/png.py`). The cell measures 18 431 µm² and its extraction adds 1069 fF of wiring capacitance.

`signoff/core.toml` signs the drawn cell off: DRC, LVS and extraction, the project's gm_ratio row (at most 1.26) on the extracted cell through the gmsweep bench, and the planted substrate-tie fault, which LU.b flags on all 22 n pair units. The main configuration simulates the extracted csa_gm in every bench. Its rows moved as follows, worst over the four corners, from `signoff sim signoff/senseamp.toml openloop stability` on the extracted cell against the schematic run of the section Results.

| row | schematic, estimated wire loads | extracted csa_gm | worst corner |
|---|---|---|---|
| gbw | 2.54 MHz | 2.54 MHz | ss_hot |
| gbw_ratio | 1.220 | 1.231 | ff_hot |
| pm_low, pm_mid, pm_high | 78.5°, 75.9°, 78.2° | 78.9°, 75.8°, 78.4° | ff_hot, ff_hot, ss_cold |
| gm_ratio | 1.235 | 1.235 | tt |

## Benches

Each bench is a plain ngspice deck in `benches/`. Control lines are driven through sg13g2_buf_1 on VDDD, REF through 10 ohm, the shunt as 0.1 ohm from its common-mode source, and OUT carries 10 pF. CPU time is for one corner (one sample for offset), measured with `signoff sim` on this machine.

| bench | what it runs | figures | CPU time |
|---|---|---|---|
| openloop | csa_bias and csa_opamp with the network's load and 10 pF, DC servo, AC at 50 mV common-mode steps, refined in 5 mV steps around each local minimum | gain_min_db, gbw_min_mhz, gbw_ratio | 126 s |
| stability | follower loop gain by voltage injection at 0.1 V, VDD/2 and VDD − 0.1 V | pm_low_deg, pm_mid_deg, pm_high_deg | 15 s |
| offset | csa_top walked through the four taps as the test sequence does | tap1_mv to tap4_mv, node1_mv to node4_mv, node_error_mv | 12 s a sample |
| startup | csa_top, VDD from 0 V to the corner's supply in 1 µs (parameter `ramp`) | settle_us, leak_pct | 13 s |
| supply | csa_top in normal mode | idd_ua, ladder_ua | 7 s |
| noise | csa_top, .noise at 10 kHz referred to the shunt, with each group's share | input_nv | 5 s |
| function | csa_top, eight shunt common modes from 0 V to VDD, two sense voltages each | gain_error_pct | 6 s |
| tgate | one shunt gate swept from 0 V to VDD at 10 µA | ron_ohm | 1 s |
| failsafe | csa_top with VDDD absent at power-up, stepped off and back to 1.08 V, then lost during tap 4 | gain_error_pct, gates_on, lines_stuck | 14 s |
| abort | csa_top, every control line falls during tap 4's strobe, then all rise and fall together | overlap_ns, gap_ns | 18 s |

The gmsweep bench of `signoff/core.toml` (`benches/gmsweep.py`, measured by `csa.post.gmsweep`) runs a DC gm(Vcm) sweep of the extracted csa_gm into the summing stage and gives gm_ratio, largest over smallest gm from 0.1 V to VDD − 0.1 V. `make gm-sweep` runs it on the schematic at the four corners with the Zener width ±10 % and the n tail ratio ±5 % as well. Its result is in `doc/gmsweep.txt`, written by that target.

`make crossings` runs each bench above once at the crossings that the specification's ranges allow beyond the four corners: ss at 3.6 V and −40 °C, ff at 2.7 V and 125 °C, ff at 3.6 V and −40 °C, tt at 2.7 V and 3.6 V, each process corner with the other end's passives (`benches/crossings.toml`), REF at 1.1 V and 1.3 V at tt, ss_cold and ff_hot, and the startup bench on a 100 µs VDD ramp (parameter `ramp`) at the four corners. It runs JOBS benches at a time (default 3) and writes `doc/crossings.txt`, where every figure is held to its row and a run that failed is listed as such.

`make mismatch` runs the offset bench with OFFSET_SAMPLES mismatch samples (default 200) and the openloop bench with OPENLOOP_SAMPLES (default 20) at tt, and writes `doc/mismatch.txt`: the offset's mean and sigma at each tap against its row, and every open-loop sample against the dc_gain, gbw and gbw_ratio rows. It has not been run with the full counts yet, so `doc/mismatch.txt` does not exist yet.

`make kit-rules` measures two of the kit's rules on every GDS in `build/gds` with `layout/kit_rules.py`, apart from the sign-off DRC: LU.b (every point of N+ Activ outside NWell within 20 µm of a substrate tie) and the wide-metal spacing rules M1.e to M5.f and TM2.bR. CI runs it after the layout is built.

## Documents

- `doc/design_review.rst`: findings of the design reviews, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
