sequence: whole amplifier run through one test sequence by the sequencer in Icarus through d_cosim
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

.include $ROOT/benches/reference.inc

* shunt at mid-supply carrying 2.5 A, which holds OUT at the top rail in normal mode before and after the test
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1
isense cm_src inp 2.5

* tester: 1 MHz clock rising at 0.5 us plus whole microseconds, TM raised again once the amplifier is up
* TM is high at 0 and falls at 10 ns, because d_cosim gives a TM low from t = 0 no edge to clear on
vclock clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
rclock clock_source clock 50
vtm tm_source 0 pwl(0 {vddd} 10n {vddd} 15n 0 5u 0 5.005u {vddd})
rtm tm_source tm 50

* sequencer inputs through kit buffers, as its synthesised input pins
xbufclock clock_in clock vddd 0 sg13g2_buf_1
xbuftm tm_in tm vddd 0 sg13g2_buf_1

* one threshold at half the logic supply, since an unknown band turns one clock edge into two
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd}
ainputs [tm_in clock_in] [tm_digital clock_digital] logic_in

* the deck's control block compiles the vvp into the run folder, the working directory that sim_args is read from
.model sequencer d_cosim simulation="ivlng" sim_args=["csa_sequencer.vvp"]
asequencer [tm_digital clock_digital]
+ [ladder_digital shunt_digital tie_digital tap3_digital tap2_digital tap1_digital tap0_digital strobe_digital]
+ sequencer
aoutputs [ladder_digital shunt_digital tie_digital tap3_digital tap2_digital tap1_digital tap0_digital strobe_digital]
+ [ladder_logic shunt_logic tie_logic tap3_logic tap2_logic tap1_logic tap0_logic strobe] logic_out

* control lines through kit buffers on the logic supply
xbufladder ladder_en ladder_logic vddd 0 sg13g2_buf_1
xbufshunt shunt_off shunt_logic vddd 0 sg13g2_buf_1
xbuftie tie_en tie_logic vddd 0 sg13g2_buf_1
xbuftap0 tap0 tap0_logic vddd 0 sg13g2_buf_1
xbuftap1 tap1 tap1_logic vddd 0 sg13g2_buf_1
xbuftap2 tap2 tap2_logic vddd 0 sg13g2_buf_1
xbuftap3 tap3 tap3_logic vddd 0 sg13g2_buf_1

.save v(vdd) v(vddd) v(out) v(ref) v(strobe) v(xdut.test) v(xdut.sh_on) v(xdut.tie_on)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.control
shell iverilog -g2012 -o csa_sequencer.vvp $ROOT/rtl/csa_sequencer.sv
if $shellstatus ne 0
  echo "Error: iverilog failed on the sequencer"
  quit 1
end

* the sequence ends at 96.5 us, and a sequencer that restarted would strobe again by 117 us
tran 50n 120u 0 100n
write sequence.raw v(vdd) v(vddd) v(out) v(ref) v(strobe) v(xdut.test) v(xdut.sh_on) v(xdut.tie_on)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.endc
.end
