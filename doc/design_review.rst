Design review
=============

The plan was reviewed before design work began, a second review added two cases on the test mode, and a third review read the schematic after it ran at four corners. A fourth review read the signed-off design with its core drawn, and a fifth the amplifier with its bias, output stage and network drawn as well. Each finding is listed below with its failing case, its severity, the fix taken and the run that covers it. A run marked "not yet run" has no bench yet, and its part is on the pending list (``signoff/pending``). Figures name their bench and say whether they come from the schematic or the extracted amplifier (csa_bias, csa_gm, csa_summing, csa_output and csa_network drawn and extracted, the gates, the ladder and the shifters from their schematics). Unless a row names another run, they come from ``signoff run`` of ``signoff/senseamp.toml`` and ``signoff/core.toml`` in ``.ci/run`` on a clean clone at commit 6da39a1. Figures of ``make crossings`` come from its last run, made when csa_gm and csa_summing alone were drawn and before the fourth review's bench repairs, and say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With VDD on and VDDD at 0 V the shifter latches settle by mismatch, and with an active-low shunt enable a clean 0 opens the shunt.
     - fatal
     - Every control line is active high for a test action, so all zeros is normal mode. Each shifter has an hv clear that forces its latch to 0 while VDDD is absent.
     - Run. failsafe at four corners, VDDD absent at power-up and stepped 1.2 → 0 → 1.08 V: gain error at most 0.038 % (ss_cold), no tie, tap or ladder switch conducting 1 µA.
   * - 2
     - Total gm dips to 0.83 of its end value at each handover (ratio 1.207 for ideal devices), and body effect, DIBL and Zener sizing add to it.
     - serious
     - n pair and Zener NMOS at L = 2 um, PMOS wells on the tail node, Zener from the pair's fingers, n tail ratio centred by a gm sweep over the four corners.
     - Run. openloop on the extracted amplifier at four corners with 5 mV refinement: ratio 1.188 to 1.265 (ss_cold). gmsweep on the extracted csa_gm: gm ratio 1.218 to 1.240. ``make gm-sweep`` with the Zener ±10 % and the tail ratio ±5 % on the schematic of the first cut: worst 1.293 at tt with the tail 5 % wide (``doc/gmsweep.txt``). ``make mismatch``: 1.230 to 1.281 over 20 schematic samples at tt.
   * - 3
     - With I0 = 2.5 uA and Cc = 5.5 pF the GBW at ss_hot is only 14 % above the 2 MHz row.
     - serious
     - I0 = 3 uA and Cc near 5 pF. Output pole placed for the ff_hot peak.
     - Run. openloop on the extracted amplifier: gbw_min 2.42 MHz at ss_hot. stability on the extracted amplifier: 66.8 deg at ff_hot at mid-range, the lowest margin of any corner.
   * - 4
     - Per-device mismatch taken as a pair figure makes the offset 4.24 mV, and a 30-sample sigma can read 1.21 times high.
     - serious
     - Budget from per-instance figures: amplifier 2.9 mV, network and gates 1.0 mV, total 3.1 mV.
     - Run. offset on the extracted amplifier, 30 samples at tt: sigma 0.75, 0.69, 0.68 and 0.81 mV at the four taps. ``make mismatch``, 200 schematic samples at tt: 0.72, 0.66, 0.66 and 0.83 mV (``doc/mismatch.txt``).
   * - 5
     - A 10 MHz tester clock gives SETTLE about two closed-loop time constants, so strobes read an unsettled output.
     - serious
     - Tester clock at most 1 MHz, SETTLE = 16 us, open step 4 us.
     - Run. The lowest open-loop GBW on the extracted amplifier is 2.42 MHz (ss_hot), so the closed-loop time constant 11/(2π·GBW) is 0.72 us and 16 us is 22 time constants. sequence at four corners, the sequencer at 1 MHz with OUT at the top rail when TM rises: every strobe reads within 6.5e-5 mV of its tap's DC reading after a 40 us hold (fourth review, row 2).
   * - 6
     - The always-on gate in R2 cancels the shunt gate's Ron only in part, and the residual peaks between the usual test points.
     - serious
     - Shunt gate Ron at most 150 ohm anywhere in the range at ss_cold, main gate ten unit gates, R2 gate one. Eight shunt common modes including the worst point.
     - Run. tgate bench: 122 ohm at ss_cold, 134 ohm at ss_hot. function bench, now with the sense range's ends: 0.075 % at tt (worst at 2.51 V), 0.091 % at ss_cold, 0.087 % at ss_hot, 0.070 % at ff_hot. The ff_hot figure was 0.98 % at 0 V with a −50 mV sense voltage until the fold nodes were lowered (see the failure notes). ``make crossings`` at REF 1.1 V and 1.3 V at tt, ss_cold and ff_hot (its last run, csa_gm and csa_summing extracted): at most 0.114 % (ss_cold, REF 1.1 V). A 50 mV common-mode sweep is not run.
   * - 7
     - When TM falls during a tap, the seven shifters flip together and a shunt gate turns on before a tie gate is off, shorting the ladder into the shunt.
     - minor
     - hv interlock: a shunt gate closes only after both tie gates are off, and the reverse.
     - Run. abort at four corners, each gate judged by the current of its sense copies: no overlap, and at least 2.1 ns between one pair stopping and the other starting (tt). The planted fault without the cross-coupling reads 1.0 to 2.3 ns of overlap.
   * - 8
     - A release device driven by the weak-inversion core never turns fully off, and settle_us cannot see the leak.
     - minor
     - The start-up injector is released by a mirrored copy of the core current.
     - Run. startup on the extracted amplifier at four corners: every bias line and the output current settled in 1.26 to 1.93 us (ss_cold), and the injector carries at most 0.001 % of the core current. bias_settle on the extracted csa_bias alone: 0.57 to 1.41 us.
   * - 9
     - REF at 0.2 V with a 0 V shunt puts the amplifier inputs at 0.018 V.
     - minor
     - REF range 1.1 V to 1.3 V.
     - Run. ``make crossings`` at REF 1.1 V and 1.3 V at tt, ss_cold and ff_hot (its last run, csa_gm and csa_summing extracted): headroom at least 60.4 mV, open-loop gain at least 121.6 dB, gain error at most 0.114 %.
   * - 10
     - Icarus through d_cosim writes 0 to every input at time 0, so TM low gives no edge for the asynchronous clear.
     - minor
     - Logic benches raise TM at time 0 and drop it at 10 ns.
     - Run. The logic bench raises TM at 0 and drops it at 10 ns, and its reset test fails on any unknown output: 0 failures of 611 checks. The sequence bench starts the same way, and its sequencer walks four taps at every corner.
   * - 11
     - A 5 kohm ladder unit lets tap 3 sag to 0.54·VDD under the network's load.
     - minor
     - Ladder unit of 1 kohm (rppd 2 um by 7.4 um).
     - Run. offset prints each loaded test-node voltage against its expected value: at most 4.0 mV off over 30 samples at tt, and 6.2 mV at ss_hot without mismatch.
   * - 12
     - hv NMOS flicker noise takes the input noise over the 40 nV/rtHz stretch row at ss_hot.
     - minor
     - n pair WL of 800 um², long summing-stage mirror.
     - Run. noise on the extracted amplifier at four corners: 37.4 to 52.6 nV/rtHz (ss_hot), stretch row unmet. On the schematic of the first cut the summing stage's top sources and mirror gave 34 nV/rtHz of 42.0 at tt; after the third review's repairs the mirror is degenerated and ss_hot fell from 55.3 to 52.6.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the ladder enable inverted, the test node floats at (REF + OUT)/2 and every offset row still passes, while the ladder draws about 100 uA in normal mode under the 500 uA row.
     - serious
     - The offset bench measures the test node at every strobe against the tap's loaded voltage (row offset_test_node, at most 20 mV), and the supply bench measures the ladder's current with every line low (row ladder_off, at most 1 uA).
     - Fixed, and run. offset_test_node reads at most 4.0 mV over 30 samples, and offset_test_node_corners at least 1.38 V at every corner with the ladder enable swapped by a planted fault. ladder_off reads at most 0.006 µA, and 76 to 123 µA under the same fault. The sequence bench holds its own strobes to the same test-node check: at most 6.2 mV (ss_hot).
   * - 2
     - VDDD is lost during a tap. A plain cross-coupled shifter keeps its 1, so the shunt stays open and the ladder stays on.
     - serious
     - The shifter's clear is a long PMOS pair from VDD, gated by VDDD, that pulls the node which IN discharges back high when VDDD is absent, and an NMOS driven by that node which pulls the output side low. It overrides the latch and needs no control line to be low first.
     - Fixed, and run. failsafe selects tap 4 with every line at 1.08 V and then removes VDDD with the lines still high. No line is left in test state at any corner, and the gain error afterwards is at most 0.035 % (ss_cold). A planted fault with the clear gated from VDD leaves four lines in test state.

Third review
------------

The schematic was read after its first runs at four corners, with operating points of the open-loop circuit at both common-mode ends. The figures below are from the repaired schematic, made by ``signoff sim signoff/senseamp.toml`` on the bench named, at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ff_hot with the amplifier inputs at 0.1 V: the p pair has 0.151 V of VDS against a saturation voltage of 0.139 V, the top sources 0.266 V against 0.257 V and the mirror 0.343 V against 0.307 V. The fold nodes rise when hot while the p pair's VSG falls, and the top sources run at about 0.27 V of overdrive into a fixed 0.25 V.
     - serious
     - The top sources run at a third of the unit density from their own diode, the mirror at W/L = 48 (192 um by 4 um), the p cascodes at half density. VCN is an MN10 replica standing on half of a p-pair replica plus a PTAT step, so the fold nodes sit midway between the mirror's and the p pair's saturation at every corner (0.29 V at ff_hot, 0.34 V at tt, 0.36 V at ss_cold). VCP is one n unit through 88 kohm, a PTAT drop that follows the top sources' saturation voltage.
     - Run. headroom bench (row headroom, at least 50 mV, from sense copies of the devices, so it runs on the extracted core): smallest margin 129 mV at tt, 97 mV at ss_cold (top sources), 103 mV at ss_hot and 61 mV at ff_hot (mirror, with the p pair at 66 mV). The 100 mV aim is not met at ff_hot and ss_cold (see the failure notes).
   * - 2
     - The class-AB quiescent current moves fourfold, from 39 uA at ss_cold with the inputs at 0.1 V to 161 uA at ff_hot. The floating control carries the right branch's current, which the n pair pulls down with common mode, and the replica floating source carries 0.27 uA against 12.27 uA.
     - moderate
     - The n pair drives PMOS loads mirrored crosswise into the bottom fold, so both summing branches carry the top sources' 12 uA at any common mode. The floating source's NMOS gets its own gate line from a replica of the mirror, degenerated as the mirror is, so it splits the branch current as the control does (within 15 % at every corner).
     - Run. headroom bench, rows output_iq_low (at least 40 uA) and output_iq_high (at most 200 uA): 54 to 68 uA at ss_cold, 87 to 107 uA at tt, 105 to 117 uA at ss_hot and 135 to 160 uA at ff_hot. The spread between corners is the PTAT bias current, 0.69 to 1.45 times its tt value.
   * - 3
     - The startup bench judges only the drop across the core resistor, the fastest node, so a slow VCN, VCP or output bias cannot fail the row.
     - moderate
     - settle_us is the slowest of the core current, VBP and VCP (as drives from VDD), VBN, VCN and the output stage's quiescent current, each within 1 % of its final value.
     - Run. startup on the extracted amplifier: 1.93 us at ss_cold, where the output current is the slowest line. On a 100 us ramp (row startup_slow_ramp) every line is within 1 % at most 1.17 us after VDD reaches its final value.
   * - 4
     - The supply bench runs at one common mode, while the quiescent current moved by 36 % with it at ss_cold.
     - minor
     - idd_ua is the largest of three plateaus with the shunt at 0 V, VDD/2 and VDD.
     - Run. supply on the extracted amplifier: 179 uA at tt. On the schematic at ss_cold the three plateaus are 117, 117 and 113 uA.
   * - 5
     - The start-up pull-up is in strong inversion, so its current grows with supply, and the release margin is 1.38 at ff, −40 °C, 3.6 V with wcs resistors. The Zener carries 7 % of the p tail at 0.1 V at ff_hot.
     - minor
     - The pull-up is 60 um long, a third of the smallest unit current. The Zener is left as it is: its diode is in weak inversion and keeps conducting a small share near either rail when hot, which the GBW ratio includes.
     - Run. A bias-only run at ff, −40 °C, 3.6 V, wcs resistors: the release device can sink 2.8 times the pull-up's current, and SU sits at 26 mV. The Zener's share is measured by the operating point at ff_hot (1.2 uA of 17.4 uA).
   * - 6
     - The crossing runs at 3.6 V and 27 °C or below (ff at −40 °C, tt, and ff_hot with wcs resistors) found the follower's loop gain at −180 deg at its lowest frequency: the open-loop amplifier has a right-half-plane pole near 30 Hz. The class-AB control's NMOS stands at 2.3 V of VDS, and its impact-ionisation current gives the Miller nodes a negative conductance of about 0.9 nS.
     - serious
     - The n control MNA and its replica MNF stand under cascodes MNAC and MNFC, gated from VABNC, a stack of its own one unit above a copy of VABN, so MNA keeps about one VGS of VDS. At 2.7 V only the cascodes' gate sags, and the output current keeps its bias.
     - Run. ``make crossings`` (its last run, csa_gm and csa_summing extracted): at every 3.6 V crossing the stability bench reads at least 76.4, 66.6 and 64.2 deg (ff at −40 °C), and the lowest open-loop gain is 120.2 dB there. New row control_headroom (at least 50 mV) on the class-AB pair and the cascode: 190 mV at ss_cold, 177 mV at worst over the crossings.

Fourth review
-------------

The signed-off design, with csa_gm and csa_summing drawn, was read in full (leaf netlists, layout scripts, decks, posts, model, RTL and documents), its CI was run on a clean clone with an empty HOME, two layout builds were run side by side, and benches kept outside the project were run at the four corners. Figures in the last column come from ``signoff run`` of ``signoff/senseamp.toml`` and ``signoff/core.toml`` with csa_bias, csa_gm, csa_summing, csa_output and csa_network extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Two KLayout runs at once fail about one time in eight. The kit's PCell library writes its preprocessed modules to the system temp folder under fixed names and deletes them after loading, so one run reads a file that the other has removed. A clean-clone CI ended SIGNOFF FAIL when two planted faults built the layout side by side.
     - serious
     - Every KLayout run gets a temp folder of its own (the Makefile's ``KLAYOUT`` and ``flow/run.sh``). CI builds the drawn cells with ``make -j``, so every CI run builds them side by side, and the faults that build the layout run side by side as before.
     - Run. ``make layout-stress``: ten rounds of the five drawn cells, 50 KLayout builds started at once, wrote 50 of 50 GDS files, each round of a cell the same size as the first.
   * - 2
     - sequence_reading compared each strobe with the last microsecond of its own window, so it measured flatness within the strobe. A tail of 20 us had to exceed about 5.5 mV input-referred before the 0.4 mV row failed.
     - serious
     - The tester's clock pauses for 40 us before the edge that ends each strobe, so the tap stays selected until OUT has settled. The reading is the mean over the strobe's four cycles, and sequence_reading is its largest difference from the last microsecond of the stretched strobe, the DC value of the same tap in the same run. The old figure is kept as flatness_mv, held by the row sequence_flatness (at most 0.4 mV).
     - Run. sequence at four corners: sequence_reading at most 6.5e-5 mV (ss_cold), sequence_flatness at most 8.2e-6 mV. Planted fault slow_settling (both Miller capacitors 118 um square, 8.3 times the capacitance): at tt on the extracted core the reading error is 0.758 mV, over the row, while the flatness is 0.278 mV, within it (``signoff sim signoff/senseamp.toml sequence --corner tt`` on a copy with the patch).
   * - 3
     - The openloop post read the DC gain as a magnitude and never its phase, so an amplifier with a right-half-plane pole read 110 dB and passed gain, GBW and ratio. An ``ac`` whose operating point failed left the previous response as the current plot, which was written again under the next common mode's label.
     - serious
     - The gain measurement refuses a first point more than 90 deg from 0. Each ``ac`` keeps its operating point (``keepopinfo``), and the deck writes that point's v(ap), v(am), OUT, shunt voltage, REF and VDD beside the response. The post holds the shunt voltage to the label within 0.5 mV (a stale point is at least 5.5 mV away), both inputs to it within 20 mV and OUT to the output range. The model's transistor runs write and are held the same way.
     - Run. Tests with a negative gain, a right-half-plane pole, a point carrying its neighbour's response and operating point, OUT at either rail, inputs off the label and a missing vector. The first sign-off run with all five cells extracted hit the case: at ss_cold the operating point at 2.35 V failed, and the deck wrote the 2.30 V response again under the new label. The bench now starts each operating point with gmin stepping (see the failure notes), and openloop reads 111.2 dB at least (ff_hot), 2.42 MHz at least (ss_hot) and a ratio of at most 1.265 (ss_cold).
   * - 4
     - The datasheet promises −110 mV of sense with the shunt at 0 V and the top of the range with INP at VDD, while the function bench drove −50 mV and +100 mV only.
     - moderate
     - The function bench drives −(REF − 0.1 V)/10 with the shunt at 0 V (−110 mV at REF = 1.2 V) and (VDD − 0.1 V − REF)/10 with INP at VDD, beside its eight common modes. Sense copies of the p pair on their nets' voltages give the pair's VSD over its saturation voltage on the low end's plateau (pair_low_mv).
     - Run. function at four corners: gain error at most 0.091 % (ss_cold), 0.075 % at tt. pair_low_mv: 133 mV at tt, 269 mV at ss_cold, 19 mV at ss_hot and −31 mV at ff_hot. At the range's low end the amplifier's inputs sit at 9 mV, 91 mV below the edge of the headroom row, and at ff_hot the p pair runs just into triode there, yet the loop gain holds the gain error at the range's end within the rows.
   * - 5
     - The GBW ratio's margin at ss_cold is 1.263 against 1.30 at nominal, while mismatch ran at tt only (at most 1.281 of 20). ``doc/gmsweep.txt`` predated the summing stage's rework.
     - moderate
     - ``make mismatch`` runs 20 open-loop samples at ss_cold beside those at tt. ``make gm-sweep`` was rerun on the current netlists.
     - Run. ``make gm-sweep`` on the schematic: nominal gm ratio 1.218 (ss_cold) to 1.240 (tt), at most 1.297 with the n tail 5 % wide (tt) (``doc/gmsweep.txt``). ``make mismatch`` on the schematic at 097db62: GBW ratio 1.232 to 1.270 over 20 samples at ss_cold (1.252 nominal) and 1.231 to 1.282 over 20 at tt, no sample outside its rows (``doc/mismatch.txt``).
   * - 6
     - failsafe and abort counted a gate as off below 0.5 V of drive. An hv NMOS at ff 125 °C has a threshold near 0.45 V, so a wide tie gate could pass tens of µA while counted off. The noise bench's operating point with seven shifter latches was checked only by its gain.
     - minor
     - Each judged switch has sense copies of its two halves, driven from its gate lines through unity buffers, with the whole supply across each (``benches/gate_sense.inc``). A switch conducts above 1 µA, and abort interpolates its edges on the logarithm of that current. The noise bench runs an operating point first and stops if any shifter output sits more than 100 mV from its normal-mode rail. The shunt gate's "not fully on" state in failsafe is still read from its drive, since it is a question of resistance, not of leakage.
     - Run. failsafe at four corners: no switch conducts in normal mode or after VDDD is lost, gain error at most 0.039 % (ss_cold). abort at four corners: no overlap, at least 2.1 ns between one pair stopping and the other starting (tt). noise at four corners: every shifter output within 0.6 µV of its rail. Tests count a switch at 20 µA as on and one at 0.5 µA as off.

The documents were read against the runs. The README's results table carried run times in its bench column and called the sequencer, the model and the flow unbuilt, this file quoted figures of earlier runs, and the datasheet's test-mode table left two cells empty. The README's and the datasheet's figures now name the run that made them, and a test renders the datasheet with docutils and fails on any message. ``make typical`` runs every bench at tt in one ``signoff sim`` call, so they share the cores.

Fifth review
------------

The amplifier with csa_bias, csa_output and csa_network drawn was read (the three layout scripts, their extracted netlists, the decks and posts changed since the fourth review and the printed figures of a clean-clone CI run), and figures were recomputed from that run's raw files. openloop was rerun at the three crossings of process and passives, with 20 mismatch samples at the worst of them. Figures in the last column come from ``signoff sim`` on the extracted amplifier at commit ee829c6 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - openloop holds OUT at REF at every point, so dc_gain, gbw and gbw_ratio are judged at one output level. The stability bench's follower, with OUT at the common mode, read 3.09, 4.43 and 3.22 MHz at 0.1 V, VDD/2 and VDD − 0.1 V at ff_hot, and its loop gain with OUT at 0.1 V was about 35 dB under mid-range.
     - moderate
     - A new bench, ends, shares openloop's circuit (``benches/openloop.inc``) and runs six points: OUT at 0.1 V and at VDD − 0.1 V, each with the amplifier's inputs at 0.1 V, VDD/2 and VDD − 0.1 V. Project rows gbw_out_low, gbw_out_high (at least 2 MHz) and dc_gain_out_low, dc_gain_out_high (at least 70 dB) hold them at every corner, and the datasheet gives GBW against output level. The locked rows still judge GBW against common mode with OUT at REF.
     - Run. ends at four corners in the CI run on a clean clone at commit 55eb8b0: the lowest GBW is 2.16 MHz with OUT at 0.1 V and 2.02 MHz with OUT at VDD − 0.1 V (both at ss_hot, the latter with the inputs at 0.1 V), and the lowest DC gain 81.3 dB and 84.6 dB (ff_hot), against 2.47 MHz and 112.7 dB with OUT at REF.
   * - 2
     - The GBW ratio had no room for mismatch at the cold corners: 1.265 nominal at ss_cold on the extracted amplifier and 1.274 at ss_cold with bcs passives, where 20 mismatch samples read 1.241 to 1.303 (σ 0.0168), so about one part in twenty would miss the product's main figure.
     - serious
     - The n pair's load mirrors MD1 to MD4 (40/2 um) put a pole near 10 MHz on the n pair's path and took about 5 % off its share at the unity-gain frequency, so the tail had been centred on GBW against the DC balance of the pairs. The loads are now 28/1.4 um, at the same W/L, and the n tail 51.9/8 um. The spread came mostly from the ratio of the two tail currents, and most of that from the VBN diode MN3 (8/4 um): MN3 is now 24/12 um, its source MP3 32/8 um and the n tail twice as long, each at its old W/L. The gm sweep of signoff/core.toml is now one circuit swept twice with the input difference reversed, so that it holds under mismatch, and a new row gm_ratio_mismatch holds the input stage's mean plus three sigma over 20 samples at ss_cold within 1.25. The causes and the attempts that were dropped are in the failure notes.
     - Run. openloop at four corners: 1.239 (ss_cold), 1.199 (tt), 1.213 (ss_hot), 1.180 (ff_hot). At the crossings of process and passives 1.239 (ss_cold_bcs), 1.185 (ss_hot_bcs), 1.200 (ff_hot_wcs). ``make mismatch``, 20 samples each: 1.217 to 1.265 at ss_cold (σ 0.0154, nominal plus 3σ 1.285) and 1.219 to 1.261 at ss_cold with bcs passives (σ 0.0135, nominal plus 3σ 1.279), so every sample and both bounds stay within 1.30 (``doc/mismatch.txt``). Three figures moved the wrong way with the change: bias_settle from 1.41 to 2.01 µs (the larger VBN diode), gbw_out_high from 2.04 to 2.02 MHz and the noise at ss_hot from 55.6 to 57.6 nV/√Hz (the shorter loads' flicker), all in the CI run at commit 55eb8b0. The larger tail devices did not narrow the spread much (σ 0.0168 before at the crossing), so the room comes from the recentred nominal. gmsweep over 20 samples at ss_cold: 1.207 to 1.217, σ 0.0028. ``make gm-sweep`` (``doc/gmsweep.txt``): nominal 1.212 (ss_cold) to 1.245 (ss_hot), at most 1.303 with the n tail 5 % wide (ss_hot). ``make crossings`` on the same netlists: 1211 figures, the GBW ratio at most 1.240 (ss_cold with REF at 1.3 V). Four are missed or failed: the two known startup figures on a 100 µs ramp, gbw_out_high at 1.97 MHz at ff_hot with wcs passives, and a failsafe run at ff, 3.6 V, −40 °C that stopped on its time step. The last two are not mended and are listed in the README and the failure notes.
   * - 3
     - network_cmrr read 138.8 dB from a capacitance-only extraction with no samples. At DC the drawn network is exact, so the row could not see a ratio error in the drawing, and R1 moved from the centre slots to the row ends would have read the same.
     - serious
     - A command bench (``benches/network_gradient.py``) places each extracted rppd unit by its chain and position, matched between the extracted netlist, the schematic and the GDS, and scales it by a linear sheet-resistance gradient in x, one in y and a radial quadratic one, each 0.5 % per 100 um. network_cmrr now holds the worst DC rejection under the three gradients at three common modes, network_cmrr_50k keeps the old 50 kHz figure at the same 80 dB, and network_offset holds the sigma of AP − AM over 25 samples at tt within 1.0 mV, the network's and gates' share of the offset budget. A planted fault moves R1 from the array's centre to the row ends.
     - Run. network_gradient at four corners on commit 49bdfe3: the drawn network reads the bench's 200 dB floor under every gradient, since each arm's R1 and R2 share a centroid and the n arm mirrors the p arm. network_offset: σ 0.323 mV over 25 samples. The planted fault ratio_ends reads 70.5 dB at every corner (x gradient), while its 50 kHz figure rises to 141.5 dB.
   * - 4
     - Lesser: ``make test`` on a fresh clone failed one test before ``make netlist``; the stability and headroom decks still called csa_bias undrawn; ``doc/crossings.txt`` and the datasheet's plots predated the three new layouts; csa_output's extraction had two floating nets at one nulling resistor's head; layout/csa_bias.py copied a row helper from layout/csa_summing.py; the noise bench judged mid-range only, while the model's records read more with the shunt at VDD; the datasheet lacked the inputs' current against common mode and the drift of offset and gain.
     - minor
     - The crossings test builds the netlists it reads. The decks take csa_bias from the configuration. The floating nets are the nulling resistors' bodies, which Magic extracts as nets of their own (every rppd body in the five cells does), carrying only about 3.8 fF to the substrate. The row helpers are one Channel class in ``layout/draw.py``, and both GDS files came out identical. The noise bench runs .noise with the shunt at 0 V, VDD/2 and VDD and gives the worst as input_nv. ``make drift`` writes ``doc/drift.rst`` with the inputs' current, the offset drift over 20 samples and the gain drift. ``make crossings`` and ``make plots`` were rerun on the new netlists.
     - Run. ``make test`` in a fresh clone with an empty HOME before any build. noise in the CI run at commit 55eb8b0: the shunt at VDD reads the most at every corner, 57.6 nV/√Hz at ss_hot against 52.5 at VDD/2, and 44.8 at tt. ``make drift`` on the schematic at commit 3a78f4a: offset drift σ 0.76 to 0.90 µV/°C over the three common modes, gain drift −0.91 to 1.53 ppm/°C.
