Design failures
===============

Each failure met while the first cut was brought up, with its cause and its fix. Figures are from the schematic, made with ``signoff sim`` on the bench and at the corner named.

Input stage
-----------

GBW ratio over the limit at tt
   With the n tail at 28 um (seven fingers) the openloop bench read a GBW ratio of 1.31 at tt. The n pair carried more than its share of the tail current near the upper rail, so the dip at the low-side handover was deeper than the Zener floor. The tail was cut to 24 um (six fingers), which gave 1.215.

GBW ratio spread at ss_cold
   The gm sweep (``make gm-sweep``) showed the 24 um n tail centred on tt alone. At ss_cold the nominal ratio was 1.260, and with the tail ratio 5 % low it reached 1.324, over the 1.30 limit. The optimum tail ratio moves with the slope factors, which differ most at the cold corner. The tail was widened to 25.2 um (3.15 bias units, 9.5 uA). The gm sweep's worst nominal ratio fell to 1.233 and its worst case over the Zener and tail excursions to 1.290 (tt, tail 5 % wide). The openloop bench's worst corner moved from ss_cold at 1.246 to ff_hot at 1.219.

GBW ratio at the cold corners after layout
   With all five amplifier cells extracted the openloop bench read a GBW ratio of 1.265 at ss_cold and 1.274 at ss_cold with bcs passives, and 20 mismatch samples at that crossing reached 1.303. The input stage alone read 1.218 at ss_cold in the gm sweep. Comparing the two sweeps point by point showed the cause: GBW per unit of gm was 1.043 where the p pair works alone and 0.98 to 0.99 wherever the n pair carries signal (ss_cold, extracted amplifier, 1.063 against 0.985 at tt). The n pair's current reaches the bottom fold through the load mirrors MD1 to MD4 (40/2 um in moderate inversion), whose pole near 10 MHz takes about 5 % off the n pair's share at the unity-gain frequency, and the extracted wiring on NP and NM takes another 1 to 2 %. The n tail had been set to make up for this at tt, so the DC balance and the GBW balance disagreed, and at ss_cold the p end set the highest GBW and the upper dip the lowest. The loads were shortened to 28/1.4 um at the same W/L, which moves the mirror pole about twice as far out. The openloop bench on the extracted amplifier then read 1.239 at ss_cold, 1.199 at tt, 1.213 at ss_hot and 1.180 at ff_hot (``signoff sim signoff/senseamp.toml openloop`` at four corners, commit ee829c6). The loads' flicker noise rises with their smaller area.

Centring the n tail on the GBW alone
   With the 40/2 um loads kept, widening the n tail to 52.8/8 um brought the extracted amplifier to 1.241 at ss_cold and 1.247 at ss_cold with bcs passives. The gm sweep of the input stage then read 1.263 at ss_hot, over the gm_ratio row's 1.26, because the tail was making up for the mirror's pole rather than balancing the pairs. The tail went back to 51.9/8 um once the loads were shortened.

Deeper weak inversion of the p pair
   The p pair's effective slope factor rises from 1.67 at ss_cold to 1.74 at ff_hot (a pair of 400/1 um at IC near 0.25), while the n pair's falls, so the balance of the two ends moves by about 9 % between the cold and hot corners. A p pair of 800/0.5 um with its Zener half to match halved that drift and read a GBW ratio of at most 1.228 on the extracted amplifier, but it lowered the pair's VSG by about 100 mV, and the headroom bench read −31 mV of pair margin at ff_hot against the 50 mV row. The p pair was left at 400/1 um.

Mismatch of the tail ratio
   A sensitivity run of the input stage with each device's threshold stepped by ±2 mV showed that the spread of the gm ratio came from the current ratio of the two tails, and mostly from the VBN diode MN3 (8/4 um, 1.24 mV of threshold sigma): 0.0128 of 0.0158 at tt, with the n tail MNT, the VBN source MP3 and the p tail next. MN3 was redrawn at 24/12 um and MP3 at 32/8 um, each at its old W/L so that VBN and every other line it feeds keep their voltage, and the n tail at 51.9/8 um. The threshold sigma of the first two falls by three and by two, and the estimate of the gm ratio's sigma at tt from the same sensitivities falls from 0.016 to 0.007.

Gm sweep at tt with the long n tail
   The first operating point of the gm sweep failed at tt with the 8 um n tail ("Transient op failed, timestep too small") under reltol=1e-7. At 1e-6 it converges, and the figures at the other three corners agree to five digits.

Bias
----

Gain error near ground at ff_hot
   The function bench read 0.98 % at ff_hot with the shunt at 0 V and a −50 mV sense voltage, against at most 0.1 % at every other point and corner. The amplifier inputs sit at 0.064 V there. VCN was nearly flat over temperature while the n cascodes' VGS falls when hot, so the fold nodes rose to 0.415 V at ff_hot, and the p pair's tail at 0.47 V left its transistors 55 mV of drain-source voltage, out of saturation. The pair's offset moved by 0.8 mV between 0.06 V and 0.11 V of input, which the noise gain of 11 turned into the gain error. R2 in the VCN leg was cut from 11 to 9.3 core units, which puts the fold nodes at 0.26 V at ss_cold and 0.34 V at ff_hot, and R4 from 81 um to 52 um to keep 0.25 V across R3 for the p cascodes. The ff_hot gain error fell to 0.094 % and the lowest open-loop gain at ff_hot rose from 84 dB to 98 dB.

Summing stage and bias, after the schematic's review
----------------------------------------------------

Fold nodes following the p pair
   The first VCN for the repaired fold stood an MN10 replica directly on a p-pair replica, so the fold nodes followed the p pair's VSG one for one. They sat at 0.42 V at every corner, above the p pair's drain limit at ff_hot (margin −36 mV). Halving the p-pair replica with an rppd divider and adding MNC's current through it as a PTAT step put the fold nodes between the mirror's and the p pair's saturation, 0.29 V at ff_hot and 0.36 V at ss_cold.

Mirror pole after widening the mirror
   A 480 um by 5 um mirror, degenerated by 2 kohm, gave the lowest noise (51.2 nV/rtHz at ss_hot) but its gate capacitance put a pole near 14 MHz. The phase margin fell to 57 deg at ss_cold and the lowest GBW at ss_hot to 2.16 MHz. The mirror is now 240 um by 5 um with the same degeneration, which reads the same noise to 0.2 nV/rtHz.

Degenerated n-pair loads
   Source resistors of 15 to 20 kohm under the n-pair loads cut their noise, but a degenerated diode presents 1/gm + R, so the loads' pole fell to an estimated 13 MHz and the phase margin near VDD fell to 61 deg at tt and ss_cold. The resistors were removed and the loads lengthened to 2 um against their flicker noise. The zero-nulling resistors went from 4 to 5.8 kohm, which moved the Miller zero into the left half-plane and gave back about 5 deg at every corner.

GBW ratio after the n-pair loads
   With unit n-pair mirrors the GBW ratio read 1.255 at ss_cold, its dip at the upper handover, since the n pair's signal now passes a mirror with a little loss. The n tail is fixed by the drawn input stage, so the mirrors' outputs were made 2.5 % wider instead. The ratio read 1.200 to 1.234 over the four corners (1.220 at most before the repair), and outputs 5 % wide overshot to 1.256 at ss_hot. The 4 um mirror that came later (see the negative DC loop gain below) raised the p-side ends, and the outputs are now 1.5 % wide (40.6 um), for 1.219 to 1.255 on the schematic.

Headroom against noise at ff_hot
   The p pair and the mirror are both in weak inversion at ff_hot, and each needs about 4·UT (0.14 V) of VDS out of the 0.49 V between the p pair's tail and ground with the inputs at 0.1 V. The 2 kohm degeneration that keeps the mirror's noise down takes another 50 mV. The smallest margin at ff_hot is therefore 60 mV (mirror) and 66 mV (p pair), under the 100 mV aim and over the 50 mV row. At ss_cold the top sources have 96 mV, because their PTAT drop is smallest when cold. Noise at ss_hot is 51.7 nV/rtHz, below the 55.3 nV/rtHz of the design before the repair, and the offset sigma fell from 0.78 to 1.00 mV to 0.52 to 0.73 mV.

Negative DC loop gain at 3.6 V
   The crossing runs found the follower's loop gain at −180 deg at its lowest frequency at 3.6 V: ff at 27 °C and −40 °C, tt at 27 °C, and ff_hot with wcs resistors. After the fold repair ff_hot showed it too with the inputs at mid-range. The loop gain falls from about 100 dB at DC with its phase rising to −90 deg near 30 Hz, so the open-loop amplifier has a right-half-plane pole there. The follower stays stable (one open-loop pole in the right half-plane and one encirclement of −1), but the amplifier would latch without feedback. The conductance matrix of the Miller nodes GP and GN at ff_hot has one negative eigenvalue, −0.9 nS. Raising GN moves about 40 nS more current at GP than at GN, and the difference leaves through the class-AB control's NMOS, which stands at 2.3 V of VDS at 3.6 V: its impact-ionisation current to the substrate grows with VDS. That outweighs the cascodes' output conductance of about 17 nS on each node. A 1 V source in series with that device's drain cleared the sign at tt and 3.6 V, and one in series with the PMOS did not. Buffering the output devices' gates changed nothing, and 2 µS added at a bottom fold node also restored the sign. The mirror was shortened from 5 um to 4 um (192 um wide, the same W/L), which raises the fold nodes' conductance enough at the four corners, and the stability bench reads 69 deg or more there. At the 3.6 V crossings the sign stayed wrong. The n control MNA and its replica MNF now stand under cascodes, MNAC and MNFC, whose gate VABNC is a stack of its own, one unit above a copy of VABN. MNA keeps about one VGS of VDS and the cascode takes the rest, and the cascode's source no longer moves with GN. On the schematic at tt and 3.6 V the stability bench then reads 82.6, 73.6 and 73.0 deg, and at ff, −40 °C, 3.6 V 78.6, 68.3 and 65.5 deg. The lowest open-loop gain at tt and 3.6 V fell from 126.7 dB, which the negative conductance had raised, to 120.9 dB. A mirror 3 um long had cleared ff_hot with more margin but took the GBW ratio to 1.29 at tt.

Cascode gate stacked on VABN
   The first cascode for the class-AB control took its gate from one more diode on top of the VABN stack. At 2.7 V and ss_cold that stack needed 2.68 V, its current source fell into triode with 18 mV of VDS, VABN sagged and MNA carried 0.34 uA in place of 3.9 uA. The output stage's quiescent current fell from 55 to 29 uA, under the 40 uA row. VABNC now comes from a separate source and stack, MBN5 with MBN4, MBN6 and MBN7, so at low supply only the cascode gate sags, and the cascodes keep 0.30 V of VDS against 0.11 V of saturation there. The output current at ss_cold and 2.7 V reads 54.2 uA.

Floating source after the mirror's degeneration
   The floating source's NMOS gate line is a replica of the mirror and of MNF. Once the mirror was degenerated by 2 kohm, the mirror's gate sat about 36 mV above the replica's, and the floating source split 78 % to 22 % at tt against the control's 50 % to 50 %. The left branch still carried the full 12 uA, so the mirror's accuracy was unchanged, but X1 rose and left MP9 49.7 mV of headroom at ff_hot with wcs resistors, under the 50 mV row. Six RS units in series under the replica (RBF1 to RBF6, at a sixth of the mirror's current) put its gate where the mirror's is. The split is now within 15 % of the control's at every corner, and MP9 has 101 mV at that crossing. With the 5 um mirror the same resistor had taken the Miller nodes' DC conductance below zero at ff_hot, and with the 4 um mirror it does not.

Model
-----

GBW with the output pole alone
   The first model took gm_total over the Miller integrator with the output pole and the nulling zero alone, and read 12 to 21 % above the transistors' open loop. The summing stage's bottom mirror and the n pair's load mirror both put a pole near 8 MHz at tt, close to the 3 to 4 MHz crossing. With the fold pole and both mirror poles fitted from csa_opamp's transfer runs, the model bench reads at most 6.6 % (ff_hot) over the extracted core.

Mismatch in two-copy sweeps
   The model's gm and network sweeps first used two copies of the circuit, one for each sign of the input difference. Under mismatch each copy draws its own devices, so the difference between them was not a gm. Each sweep is now one circuit swept twice with the difference reversed. The gm sweep of signoff/core.toml (benches/gmsweep.py) used two copies too until its mismatch row was added, and is now swept twice in the same way.

Benches
-------

Open-loop bench out of memory on the extracted core
   With csa_gm and csa_summing extracted, the openloop run at ff_hot was killed at 6.5 GB: ngspice keeps every AC analysis as a plot, and each of the hundred sweeps held every node of the extracted netlists. The openloop and stability decks now save only the nodes that their figures use.

Start-up on a slow ramp
   On a 100 us VDD ramp the startup bench read 8.8 us at tt and 20 us at ff_hot, counted from VDD reaching 2.7 V. The bias follows VDD until the ramp ends, about 18 us later at tt, so that count measures the ramp and not the start-up. The bench now also prints the settling after VDD reaches 99 % of its final value, and the project row startup_slow_ramp holds that to 5 us on a 100 us ramp. The slow ramp runs with a 50 ns step limit, still 1 % of the row.

Operating points of the open-loop sweep
   On the extracted core each of the hundred or so operating points of the openloop sweep took about 650 Newton iterations: the direct iteration never converged, even with 1000 iterations allowed, and ngspice's dynamic gmin stepping then took about 550. Source stepping alone (``.options noopiter gminsteps=0``) takes about 220, and the openloop run at tt fell from 333 s to 157 s with the same figures to five digits.

Time step at the shifters' clear
   After the class-AB cascodes were added, the failsafe bench stopped with 'timestep too small' at VBP at tt and ss_cold, 0.35 us after the logic supply began to fall with the test lines high, where four shifters' latches flip together. It stopped at the same instant with gmin raised and with a smaller iteration limit. Runs with a 1 Tohm shunt on every node and with the trapezoidal method both pass the edge with the same waveforms within 2 mV, and VBP dips by 15 mV and recovers. The failsafe deck now carries the shunt, as the openloop deck does.

Stability sweep above the dominant pole
   After the summing stage was repaired, the stability post stopped at ff_hot: the loop gain's phase at 1 kHz, the first point, was −92.6 deg, where the post expects a negative-feedback loop to start within 90 deg of zero. With 120 dB of gain the dominant pole lies near 2 Hz, so 1 kHz is already past it. The sweep now starts at 10 mHz, well below the pole, and the post's sign check is unchanged.

Stability margins from one point
   The stability deck ran three AC analyses in one control block, and ngspice drops the vectors of a plot once the next analysis starts. All three phase margins were computed from the last analysis. The loop state is now kept in ``set`` variables and each margin is taken right after its own analysis.

Noise operating point after the tail change
   After the n tail was widened, the noise bench's operating point failed: gmin stepping and source stepping both stopped on singular rppd internal nodes, and the fallback transient operating point ended in 'timestep too small'. A 1 Tohm shunt on every node (``.options rshunt=1e12``) lets it converge. Its noise is below 1 pV/rtHz at a 10 kohm node, so the figures are unchanged to three digits.

Operating points on the extracted input stage
   Once the benches simulated the extracted csa_gm, the openloop and stability operating points at ss_cold failed gmin and source stepping and were found only by ngspice's transient fallback (66 times in the openloop run). The extraction draws the stage as 214 units with their junctions instead of eight devices. More DC iterations (``itl1=1000``) did not help, and more gmin and source steps made it fail outright. A shunt on every node lets it converge: 1 Tohm in the openloop deck, 100 Gohm in the stability deck, whose first operating point still fell back with 1 Tohm. The ss_cold figures agree with the fallback's within 0.02 % (``signoff sim signoff/senseamp.toml stability --corner ss_cold``: unity-gain frequency at VDD − 0.1 V 3.1477 MHz against 3.1472 MHz).

Test inputs not reproducible from the commit
   The measurement tests read ngspice raw files that were produced outside the test run and ignored by git, so a clean clone had no inputs. The test session now simulates every deck under ``tests/cases`` before the tests run, and fails on an ngspice error.

Operating points with the shifters' latches
   With the supply at its full value from time 0, the operating point of the whole circuit failed in 6 of 30 offset mismatch samples after the n-tail change (gmin and source stepping stopped at the bias node), and in the supply bench once the ladder enable was swapped for a planted fault. The seven level-shifter latches and the weak-inversion bias give the solver several states to choose from. The offset, supply and function benches now ramp VDD and the shunt's common mode from 0 V in 1 us, so the operating point is the trivial one and the circuit powers up as it does on the chip.

Operating points of the drift run
   Fresh operating points of csa_top with the shunt at VDD, one for each point, failed at −40 °C or 27 °C in 12 of 20 mismatch samples of ``make drift`` (gmin and source stepping stopped at the bias node), and a DC sweep of the shunt in steps of VDD/2 still failed in 3 of 20. Each temperature is now one DC sweep of the shunt from 0 V to VDD in steps of VDD/32, each point starting from the last, and every sample converges.

Time step at the abort edge
   The abort bench stopped with 'timestep too small' at the bias node 0.6 ns after every control line fell together at tt. The current tolerance was the limit, not a circuit fault: ``.options abstol=1e-10`` in the abort deck lets it through, and the edge times agree within 0.01 ns with a run at a smaller maximum step.

Time step at the ladder
   With 2 ns control edges, 9 of 30 offset samples stopped with 'timestep too small' at a ladder node when the tie and tap gates closed together. The bench's control edges are now 5 ns, still sharp against a 1 MHz tester clock.

Expected test-node voltage
   The first expected value of each loaded tap took the ladder's ends at VDD and ground. The top enable switch drops about 12 mV at tt and the tap gate a few more, so tap 4 read 17 to 21 mV off across the corners, against a 20 mV row. The expected value now includes the nominal switch and tap-gate resistances, and the good circuit reads at most 6.2 mV off (ss_hot, nominal). With the ladder's enable swapped, so that the test node floats, the worst tap reads at least 1.3 V off at every corner, and tap 2, the one nearest REF, still reads about 30 mV off.

Difference network layout
-------------------------

Arm imbalance from the track order
   In the first cut of csa_network every channel gave one arm the track nearer the heads over its whole length, the p arm in row A's channels and the n arm in row B's. The two arms' total wiring capacitance agreed within 0.03 fF, but node for node the p arm's half next to its gate carried 0.17 fF more and its half next to REF 0.17 fF less, and the network bench read 120.4 dB at 50 kHz at tt on the extracted cell. Each arm now takes the near track on the left of its own centre and the far one on its right, so the arms' wiring is mirrored node for node apart from the two links that step over R1, and the bench reads 139.9 dB at tt (``signoff sim signoff/core.toml network --corner tt``).

Reference resistance in the network bench
   With REF from its 10 ohm source and OUT from an ideal source, the network bench read 100.7 dB at DC and at 50 kHz alike, on the extracted cell and the schematic. The 10 ohm adds 1e-4 to one R2 only, which the bench cannot tell from a drawn imbalance. OUT is now driven through 10 ohm as well, and the schematic reads the bench's 200 dB floor.

Noise shares on the extracted network
   Once the main benches simulated the extracted csa_network, the noise bench stopped with "the network resistors make almost no noise", because it summed the network's resistors and gates by their schematic names, which the extraction replaces by numbers. The deck now writes its noise plot, and ``csa.post.noise`` sums every resistor and MOS under the network and the shunt gates by kind, with counts checked. At tt it reads 19.08 nV/rtHz for the network and 1.37 nV/rtHz for the gates, as the old deck did on the schematic.

Network rejection blind to the drawn ratio
   The network's row read the rejection at 50 kHz of a capacitance-only extraction with no mismatch, where the drawn network is exact at DC whatever the order of its units, so R1 moved from the middle of the array to the row ends would have passed unseen (fifth design review, item 3). The network_gradient bench now places each extracted unit on the drawing by following the arms' chains in the extraction, the schematic and the GDS, scales its body by sheet-resistance gradients of 0.5 % per 100 um in x, in y and radially, and judges the DC rejection in network_cmrr, while the 50 kHz figure keeps its bar as network_cmrr_50k. The drawn array reads the bench's 200 dB floor under all three gradients at the four corners. The planted fault with R1 at the row ends reads 70.5 dB under the x gradient, and 141.5 dB at 50 kHz against 138.8 dB for the drawn array, both at ss_hot (``signoff sim signoff/core.toml network_gradient network`` at commit 49bdfe3 and on a patched copy of it).

Bias and output stage layout
----------------------------

Start-up probes on the extracted bias cell
   The startup bench read the injector's and the core branch's currents from the schematic's device names (``@n.xdut.xbias.xmni`` and ``xmn2``). The extraction renumbers the devices, so those probes fail once csa_bias is simulated from its layout. Both start-up benches now drive sense copies of MNI and R1 from the nets' voltages (VBP, SU, RS) and read the copies, as the headroom bench does.

Resistor units off the drawing grid
   RA and R3 split into 158/3 and 340/6 um units gave lengths off the 5 nm grid, which shifted every shape drawn above them, and DRC reported about 72,000 off-grid errors on every layer. The units are now 52.665 and 56.665 um, within 0.01 um of the schematic's totals.

Miller nodes left open
   The first csa_output failed LVS with CP and CN split into four nets. The Metal1 meant to join each nulling resistor's inner head to its via stack was offset the wrong way and stopped 0.43 um short of the head. It now runs over the head, and LVS matches.

Stability bench in the core configuration
   In ``signoff/core.toml``, which lists only the drawn cells, every corner of the stability bench stopped with "unknown subckt csa_bias". The deck now includes the bias netlist, as the headroom deck does, and the main configuration replaces that copy with its own. Since csa_bias is drawn, both configurations supply its extracted netlist, and the include is gone.

Sign-off runs
-------------

Start-up fault patch after the row helpers moved
   When the row, tie and block helpers of layout/csa_bias.py moved into layout/draw.py, the planted start-up fault's patch no longer applied to the script, so its [[fault]] entry could not have been built. ``git apply --check`` on every patch in tests/cases/faults found it before a sign-off run. The patch was made again against the new script, and on a patched copy bias_settle reads 23.2 us at tt, caught as before.

Mismatch table with a sample row
   ``make mismatch`` first stopped after its open-loop samples, because the table's post required exactly one row on each open-loop figure, and benches/mismatch.toml adds a sample row on gbw_ratio beside the binding one. The post now asks that each figure have a row, and holds a sample to every row on it.

Two KLayout builds side by side
   A clean-clone CI run ended in SIGNOFF FAIL when two planted faults built the layout at the same time, and two ``make layout`` builds side by side failed 2 times in 16. The kit's PCell library writes its preprocessed modules to the system temp folder under fixed names and deletes them after loading, so one run read a file the other had removed. Every KLayout run now gets a temp folder of its own, CI builds the drawn cells with ``make -j``, and ``make layout-stress`` runs ten side-by-side builds of every drawn cell.

Gm sweep of the faulted input stage at tt
   With the Zener's gate tied to its source, the gm sweep's first operating point at 0.1 V failed gmin and source stepping at tt, so the planted fault gave no figure there and was not counted as caught. A 100 Gohm shunt on every node let it converge, but moved the good stage's gm_ratio from 1.2401 to 1.2448 at tt, so it was not kept. The sweep now runs down from VDD − 0.1 V, whose operating point converges at every corner with the Zener on or off, with ``itl1`` and ``itl2`` at 500, and the good stage reads 1.2401 as before.

Sequence bench time step
   The sequence bench took about 11 minutes a corner on the extracted core. With any XSPICE device in the circuit, ngspice drops the whole circuit's ``trtol`` from 7 to 1, and the clock input's kit buffer switched its inner nodes in tens of ps at every clock edge. Together they held the median step to 79 ps, about 110 steps per microsecond. The deck sets ``xtrtol=7``, as every other bench runs, and the clock reaches the bridge without the input pin's buffer, whose delay is nothing at 1 MHz. A run of 30 us at tt then took 1870 steps against 5020, and the figures moved by at most 2.5 nV (see the fourth design review).

Operating points with the extracted bias
   With csa_bias drawn, the openloop bench at ss_cold failed source stepping at every common mode and reached each operating point only by ngspice's transient fallback, about 17 s a point. The run passed the 30-minute limit, and at 2.35 V the fallback failed too, so the deck wrote the 2.30 V response again under the new label, which the openloop post now refuses. The model's decks, which refuse a transient fallback, stopped for the same reason at tt and ss_cold. The schematic bias converged by source stepping, which the decks used alone because it was quicker than gmin stepping with that bias. With gmin stepping back (``.options noopiter`` only), every point converges by dynamic gmin stepping at all four corners, and openloop and model together take 8.8 minutes on eight runs at once.

GBW with OUT at the top end at ff_hot with wcs passives
   ``make crossings`` on the netlists of commit 55eb8b0 read gbw_out_high at 1.97 MHz at ff_hot with wcs passives, against the project row's 2 MHz, with the amplifier's inputs at 0.1 V and OUT at VDD − 0.1 V. The wcs passives raise R and C, which set the GBW, and the output stage leaves less gain with OUT near the top rail. At the four sign-off corners the row reads at least 2.02 MHz (ss_hot). Not mended yet. The crossing is listed here and in the README.

Failsafe run at ff, 3.6 V, −40 °C
   The same ``make crossings`` run stopped the failsafe bench at ff, 3.6 V and −40 °C with a time step too small at VBP, 0.5 us into VDDD's fall during tap 4, so that crossing gave no figure. The previous crossings run, made before csa_bias, csa_output and csa_network were drawn, ran it through, and the four sign-off corners run through in CI. Not mended yet.

CI time
   The aim is 30 minutes of wall time on 8 cores and 120 CPU-minutes for the whole ``.ci/run``. The first clean-clone run with the core drawn took 41.5 minutes, bound by the sequence bench (about 11 minutes a corner) and by the Zener gate fault, which reran the openloop bench at four corners. The second attempt cut the sequence bench to about 3 minutes a corner (see "Sequence bench time step"), aimed the Zener gate fault at the gm sweep of the extracted csa_gm, the start-up fault at the bias cell's own start-up bench, took larger time steps in the abort, supply, failsafe, offset, startup and sequence benches, and ran the two configurations side by side. With csa_bias, csa_output and csa_network drawn as well, the clean-clone run of 6da39a1 took 31.7 minutes and 171.5 CPU-minutes, so the aim is still missed and stays in the pending list. The openloop bench, about 100 gmin-stepped operating points a corner, takes 8.3 minutes at tt and bounds the benches, the slow-settling fault bounds the faults, and the offset bench's 34 transients of the whole circuit take a quarter of the CPU time. Reaching 120 CPU-minutes needs the offset samples from operating points rather than transients, which the shifters' latches made fragile before, or fewer open-loop points; neither was tried here.
