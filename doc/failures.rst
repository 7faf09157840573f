Design failures
===============

Each failure met while the first cut was brought up, with its cause and its fix. Figures are from the schematic, made with ``signoff sim`` on the bench and at the corner named.

Input stage
-----------

GBW ratio over the limit at tt
   With the n tail at 28 um (seven fingers) the openloop bench read a GBW ratio of 1.31 at tt. The n pair carried more than its share of the tail current near the upper rail, so the dip at the low-side handover was deeper than the Zener floor. The tail was cut to 24 um (six fingers), which gave 1.215.

GBW ratio spread at ss_cold
   The gm sweep (``make gm-sweep``) showed the 24 um n tail centred on tt alone. At ss_cold the nominal ratio was 1.260, and with the tail ratio 5 % low it reached 1.324, over the 1.30 limit. The optimum tail ratio moves with the slope factors, which differ most at the cold corner. The tail was widened to 25.2 um (3.15 bias units, 9.5 uA). The gm sweep's worst nominal ratio fell to 1.233 and its worst case over the Zener and tail excursions to 1.290 (tt, tail 5 % wide). The openloop bench's worst corner moved from ss_cold at 1.246 to ff_hot at 1.219.

Bias
----

Gain error near ground at ff_hot
   The function bench read 0.98 % at ff_hot with the shunt at 0 V and a −50 mV sense voltage, against at most 0.1 % at every other point and corner. The amplifier inputs sit at 0.064 V there. VCN was nearly flat over temperature while the n cascodes' VGS falls when hot, so the fold nodes rose to 0.415 V at ff_hot, and the p pair's tail at 0.47 V left its transistors 55 mV of drain-source voltage, out of saturation. The pair's offset moved by 0.8 mV between 0.06 V and 0.11 V of input, which the noise gain of 11 turned into the gain error. R2 in the VCN leg was cut from 11 to 9.3 core units, which puts the fold nodes at 0.26 V at ss_cold and 0.34 V at ff_hot, and R4 from 81 um to 52 um to keep 0.25 V across R3 for the p cascodes. The ff_hot gain error fell to 0.094 % and the lowest open-loop gain at ff_hot rose from 84 dB to 98 dB.

Benches
-------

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

Time step at the abort edge
   The abort bench stopped with 'timestep too small' at the bias node 0.6 ns after every control line fell together at tt. The current tolerance was the limit, not a circuit fault: ``.options abstol=1e-10`` in the abort deck lets it through, and the edge times agree within 0.01 ns with a run at a smaller maximum step.

Time step at the ladder
   With 2 ns control edges, 9 of 30 offset samples stopped with 'timestep too small' at a ladder node when the tie and tap gates closed together. The bench's control edges are now 5 ns, still sharp against a 1 MHz tester clock.

Expected test-node voltage
   The first expected value of each loaded tap took the ladder's ends at VDD and ground. The top enable switch drops about 12 mV at tt and the tap gate a few more, so tap 4 read 17 to 21 mV off across the corners, against a 20 mV row. The expected value now includes the nominal switch and tap-gate resistances, and the good circuit reads at most 6.2 mV off (ss_hot, nominal). With the ladder's enable swapped, so that the test node floats, the worst tap reads at least 1.3 V off at every corner, and tap 2, the one nearest REF, still reads about 30 mV off.
