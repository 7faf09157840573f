agarail_senseamp datasheet
==========================

Rail-to-rail current-sense amplifier for IHP SG13G2, hard IP of a power-management chip.

Description
-----------

agarail_senseamp reads the voltage across a shunt resistor at any common mode from 0 V to VDD and drives the chip's housekeeping ADC with

.. math::

   V_\mathrm{OUT} = V_\mathrm{REF} + 10\,(V_\mathrm{INP} - V_\mathrm{INN})

from a supply of 2.7 V to 3.6 V over −40 °C to 125 °C. The input stage is a weak-inversion constant-gm stage: complementary sg13_hv pairs share their tails through a diode-connected PMOS/NMOS Zener, which takes the spare current at mid-range and hands it to the surviving pair near either rail, so the unity-gain bandwidth stays within 30 % from rail to rail. A folded-cascode summing stage and a class-AB output stage with Miller compensation drive 10 pF. The gain of 10 is set by an rppd difference network. A test mode, run by a small sequencer on sg13g2_stdcell at 1.2 V, ties both network inputs to each of four ladder taps in turn, so that a tester can read the offset at four common modes.

The IP is two blocks. csa_top is the analog macro on VDD (sg13_hv MOS, rppd, cap_cmim), whose signal path (bias, input stage, summing stage, output stage and difference network) is drawn and extracted. csa_sequencer is synthesisable SystemVerilog for the 1.2 V logic domain, placed and routed with the chip's logic.

Block diagram
-------------

.. code-block:: text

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
    csa_sequencer (VDDD) ──► LADDER_EN, SHUNT_OFF, TIE_EN, TAP[3:0] ──► csa_shifter × 7 ──► interlock, gates, ladder

Pins
----

csa_top:

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Pin
     - Range
     - Function
   * - VDD, VSS
     - 2.7 V to 3.6 V, 0 V
     - analog supply and ground
   * - INP, INN
     - 0 V to VDD
     - shunt sense inputs, Kelvin-connected across the shunt
   * - REF
     - 1.1 V to 1.3 V
     - output reference, from a source of 10 Ω or less
   * - OUT
     - 0.1 V to VDD − 0.1 V
     - REF + 10·(INP − INN), into 10 pF and the ADC
   * - VDDD
     - 1.2 V ± 10 %, or absent
     - supply of the test control lines
   * - LADDER_EN, SHUNT_OFF, TIE_EN, TAP0 to TAP3
     - VDDD logic
     - test-mode lines from csa_sequencer, all low in normal mode

csa_sequencer (sg13g2_stdcell, VDDD):

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Pin
     - Direction
     - Function
   * - TM
     - in
     - test mode; low clears every output at once and holds the sequencer idle
   * - CLK
     - in
     - tester clock, up to 1 MHz for the timing below
   * - LADDER_EN, SHUNT_OFF, TIE_EN
     - out
     - ladder enable, shunt gates off, tie gates on
   * - TAP[3:0]
     - out
     - one-hot tap select, TAP[k − 1] for tap k
   * - STROBE
     - out
     - high while the tester reads OUT

Electrical characteristics
--------------------------

VDD from 2.7 V to 3.6 V, −40 °C to 125 °C, REF 1.2 V, OUT into 10 pF, unless the conditions say otherwise. Min and max are the extremes over the four sign-off corners, tt (3.3 V, 27 °C), ss_cold and ss_hot (2.7 V, −40 °C and 125 °C, passives wcs) and ff_hot (3.6 V, 125 °C, passives bcs); typ is tt. A value in the typ column alone is a single figure at tt: a sigma over mismatch samples, or a figure that no analog corner bears on. "Extracted amplifier" means csa_bias, csa_gm, csa_summing, csa_output and csa_network from their extracted layouts (capacitance only), with the gates, the ladder and the shifters from their schematics. The table is generated from the sign-off run that it names, and the limits are the specification's or, for rows of the project's own, the project's.

.. include:: characteristics.rst

The open-loop gain and the GBW are given with OUT at REF over the whole common-mode range (openloop bench), and with OUT at 0.1 V and at VDD − 0.1 V at common modes of 0.1 V, VDD/2 and VDD − 0.1 V (ends bench). The output stage leaves less gain as OUT nears either rail, so a full-scale sense current costs bandwidth. In the sign-off run at commit 55eb8b0 on the extracted amplifier, the lowest GBW with OUT at an end at those three common modes is 2.02 MHz at ss_hot (inputs at 0.1 V, OUT at VDD − 0.1 V), where the openloop row with OUT at REF reads 2.47 MHz, and the lowest DC gain is 81.3 dB at ff_hot (inputs and OUT at 0.1 V). With OUT at an end and the amplifier's inputs inside a handover region, as at a full-scale sense with the shunt near a rail, the GBW falls below 2 MHz at ss_hot and at ss, 125 °C and 3.6 V. The 2 MHz floor holds with OUT at REF.

The crossings between the corners (ss at 3.6 V and −40 °C, ff at 2.7 V and 125 °C and at 3.6 V and −40 °C, tt at 2.7 V and 3.6 V, each process corner with the other end's passives, REF at 1.1 V and 1.3 V) are run by ``make crossings`` and listed in the generated table ``doc/crossings.txt``. Offset over 200 mismatch samples is run by ``make mismatch`` on the schematic, and the GBW ratio over 20 samples on the extracted amplifier at ss_cold and at ss_cold with bcs passives, where it has the least room. Its last run gives 1.217 to 1.265 at ss_cold and 1.219 to 1.261 with bcs passives, and the nominal ratio plus three sigma of the samples is 1.285 and 1.279, within the 1.30 limit (``doc/mismatch.txt``, netlists of commit ee829c6).

Input current and drift
~~~~~~~~~~~~~~~~~~~~~~~

The input current and the temperature drifts come from ``make drift``, which sweeps csa_top in normal mode on the schematic netlists, the shunt's common mode on INN from 0 V to VDD and INP from −50 mV to +100 mV above it, at −40 °C, 27 °C and 125 °C in one run. Each input carries its arm of the difference network, (V_INP − V_REF)/110 kΩ into INP and (V_INN − V_OUT)/110 kΩ into INN, and the shunt's Kelvin leads carry it. The offset is (OUT − REF)/11 with both inputs on one level, and its drift is taken from the −40 °C and 125 °C points over 20 mismatch samples at tt, each keeping its one draw at the three temperatures. The gain drift is taken the same way at tt, ss and ff at their supplies without mismatch. Min and max of the input current are over the four sign-off corners (ss_cold, ss_hot and ff_hot are the ss and ff runs at −40 °C and 125 °C), and typ is tt.

.. include:: drift.rst

Typical curves
--------------

The figures are drawn by ``make plots`` (``csa/plots.py``) from fresh runs of the benches at the four corners on the netlists named in each title (those of commit 55eb8b0), and from the 30 offset samples of the sign-off run at commit 55eb8b0.

.. figure:: plots/gbw_common_mode.png

   Unity-gain bandwidth against common mode, transistors and model, with 1.30 times each corner's lowest GBW.

.. figure:: plots/phase_margin.png

   Phase margins of the follower at 0.1 V, VDD/2 and VDD − 0.1 V.

.. figure:: plots/loop_gain_tt.png

   Follower loop gain at tt.

.. figure:: plots/gain_error.png

   Gain error against the shunt's common mode.

.. figure:: plots/offset_taps.png

   Offset at each test tap over the 30 mismatch samples of the sign-off run (extracted amplifier).

.. figure:: plots/noise_spectrum.png

   Input-referred noise from 10 Hz to 1 MHz.

.. figure:: plots/startup.png

   Start-up as VDD ramps from 0 V in 1 µs.

Test mode
---------

The offset test needs only TM and CLK. With TM low the sequencer holds every line low, which is normal mode. When TM rises, the sequencer takes it through two flops and then walks the steps below, one line of the table per step. OUT is read by the tester during each strobe.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 10 10 10

   * - Step
     - Cycles
     - SHUNT_OFF
     - LADDER_EN
     - TIE_EN
     - TAP
     - STROBE
   * - idle, TM low
     - any
     - 0
     - 0
     - 0
     - 0
     - 0
   * - synchronise TM
     - 2
     - 0
     - 0
     - 0
     - 0
     - 0
   * - open
     - 4
     - 1
     - 1
     - 0
     - 0
     - 0
   * - select tap k
     - 16
     - 1
     - 1
     - 1
     - k
     - 0
   * - strobe
     - 4
     - 1
     - 1
     - 1
     - k
     - 1
   * - break
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
   * - close, after tap 4
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
   * - done, until TM falls
     - any
     - 0
     - 0
     - 0
     - 0
     - 0

Select, strobe and break repeat for taps 1 to 4. At 1 MHz a whole test takes about 91 µs from TM's rise. The taps sit at 1, 11, 21 and 31 units of the 32-unit ladder between VDD and VSS, so at 3.3 V the common modes are about 0.10 V, 1.13 V, 2.17 V and 3.20 V, loaded a little towards REF by the network. The settle step is 16 µs, 18 closed-loop time constants at the 2 MHz floor, and the open step gives OUT 4 µs to leave a rail.

During a strobe both network inputs sit on the same tap, so the amplifier runs at its noise gain of 11 and

.. math::

   V_\mathrm{OUT} - V_\mathrm{REF} = 11\,V_\mathrm{OS}(V_\mathrm{tap}),

where V_OS is the input offset at the tap's common mode, the network's ratio mismatch included. The tester averages OUT − REF over the strobe and divides by 11. A TM that falls at any point returns every line to 0 at once; the interlock in the VDD domain turns a shunt gate on only after both tie gates are off, so the shunt and the ladder never conduct together. The sequence bench runs the whole circuit with the sequencer in Icarus through ngspice's d_cosim at the four corners and checks the strobe count, the test node at each strobe and each strobe's reading against the settled offset (rows test_sequence, sequence_test_node and sequence_reading above).

Application notes
-----------------

Shunt
   Connect INP and INN to the shunt's own sense terminals. Each input sees 10 kΩ through its shunt gate into the amplifier's input, which stands at (10·V_CM + V_REF)/11, so an input draws (V_CM − V_REF)/110 kΩ, about 19 µA with the shunt at 3.3 V (see Input current and drift). The difference network's own ratio sets the gain. The shunt gate's resistance adds to R1, and R2 carries an always-on gate of a tenth of the shunt gate's width at its inner end, so the ratio holds as the gate's resistance moves with corner and common mode. With REF at 1.2 V, OUT's range of 0.1 V to VDD − 0.1 V gives a sense range of −110 mV to +140 mV at 2.7 V and +230 mV at 3.6 V. The function bench drives both ends of that range at every corner, −110 mV with the shunt at 0 V and the top with INP at VDD, within the gain error given above. At the low end the amplifier's inputs stand at 9 mV, below the 0.1 V edge of the open-loop rows, and at ff_hot the p pair runs 31 mV into triode there, yet the loop gain still holds the gain (function bench of the run named above).

REF
   REF returns the non-inverting arm's R2, which carries (V_CM − V_REF)/110 kΩ, at most about 23 µA with the shunt at 3.6 V and REF at 1.1 V. Drive it from a source of 10 Ω or less that can sink and source that current. A resistance r in series with REF drops the arm's current across itself, which reaches OUT in full, and unbalances the arms by r/100 kΩ. Every bench drives REF through 10 Ω.

ADC load
   OUT is stable into 10 pF at every corner, as the phase margins above show. A sampling ADC's kick-back was not simulated. It should settle within the closed-loop bandwidth at the gain of 10, about a tenth of the GBW, or OUT should be buffered by an RC that keeps the load near 10 pF.

VDDD absent
   Each level shifter's bleeder holds its output at 0 while VDDD is absent, which is normal mode, and the amplifier works on VDD alone. The failsafe bench powers VDD with VDDD absent, steps VDDD off and back to its low end, and removes it in the middle of a test with every line high. No tie or tap gate is left on, and the gain error with VDDD off is in the table above (failsafe_gain).

Start-up
   The bias starts itself on VDD. On a 1 µs ramp every bias line and the output stage's current settle within 1 % in the time given above; on a slow ramp the bias follows VDD and settles within the time given for a 100 µs ramp after VDD stops.

Layout
------

Every cell on the signal path, csa_bias, csa_gm, csa_summing, csa_output and csa_network, is drawn by a KLayout script (``layout/CELL.py``) that places the kit's PCells one at a time, and is signed off by ``signoff run signoff/core.toml``: DRC with zero errors, an LVS match and capacitance extraction, with rows on each extracted cell (gm_ratio and gm_ratio_mismatch, fold_headroom, bias_settle and output_pm) and three on the network (network_cmrr, network_cmrr_50k and network_offset). The beta multiplier's 1:4 pair and its mirror are common-centroid with dummies, the input pairs are ABBA rows with dummies, the Zener halves sit beside the pairs they share a tail with, the top sources and the mirror are common-centroid, the output stage's p and n paths are mirror images with their Miller capacitors' bottom plates on OUT, and the network's two arms are interleaved in one rppd array about a common centroid. With every extracted rppd unit's body scaled at its drawn place by a sheet-resistance gradient of 0.5 % per 100 µm, in x, in y or radially, the network's DC common-mode rejection stays at the bench's 200 dB floor at the four corners (network_gradient bench, ``signoff sim`` at commit 49bdfe3, extracted layout). Its offset over 25 mismatch samples of the extracted network at tt has a sigma of 0.32 mV at VDD − 0.1 V of common mode (network_offset bench, ``signoff sim`` with 25 samples at commit 49bdfe3, extracted layout). Every figure in this datasheet marked "extracted amplifier" simulates those five cells from their extracted layouts, with estimated wire loads on the nets between them. The shunt, tie and tap gates, the ladder and the shifters are simulated from their schematics. The figures are rendered from the GDS by ``make layout-png``.

The sign-off of the drawn cells in the run that made the electrical characteristics gives:

.. include:: core.rst

.. figure:: layout_csa_bias.png

   csa_bias.

.. figure:: layout_csa_gm.png

   csa_gm.

.. figure:: layout_csa_summing.png

   csa_summing.

.. figure:: layout_csa_output.png

   csa_output.

.. figure:: layout_csa_network.png

   csa_network.
