offset: whole amplifier in test mode, both network inputs tied to each ladder tap in turn
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

* supply ramped from 0 V, as the operating point at full supply fails for some mismatch samples
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 {vddd}
xdut vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cload out 0 10p

.include $ROOT/benches/reference.inc

* shunt at mid-supply with no current, cut off by the shunt gates in test mode
vcm cm_src 0 pwl(0 0 1u {vdd/2})
rwire cm_src inn 10m
rshunt inp inn 0.1

* test sequence: open at 10 us, each tap 16 us settle, 4 us strobe, 1 us break
vopen open_source 0 pwl(0 0 10u 0 10.005u {vddd})
vtie tie_source 0 pwl(0 0 14u 0 14.005u {vddd})
vtap0 tap0_source 0 pwl(0 0 14u 0 14.005u {vddd} 34u {vddd} 34.005u 0)
vtap1 tap1_source 0 pwl(0 0 35u 0 35.005u {vddd} 55u {vddd} 55.005u 0)
vtap2 tap2_source 0 pwl(0 0 56u 0 56.005u {vddd} 76u {vddd} 76.005u 0)
vtap3 tap3_source 0 pwl(0 0 77u 0 77.005u {vddd} 97u {vddd} 97.005u 0)

* control lines through kit buffers on the logic supply
xbufladder ladder_en open_source vddd 0 sg13g2_buf_1
xbufshunt shunt_off open_source vddd 0 sg13g2_buf_1
xbuftie tie_en tie_source vddd 0 sg13g2_buf_1
xbuftap0 tap0 tap0_source vddd 0 sg13g2_buf_1
xbuftap1 tap1 tap1_source vddd 0 sg13g2_buf_1
xbuftap2 tap2 tap2_source vddd 0 sg13g2_buf_1
xbuftap3 tap3 tap3_source vddd 0 sg13g2_buf_1

.save v(vdd) v(out) v(ref) v(xdut.test) v(xdut.sh_on) v(xdut.tie_on)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.control
* a looser truncation-error factor than the default 7 drops a quarter of the steps at the control edges, where
* nothing is read; every reading agrees with the default's to 0.2 nV
option trtol=20
tran 50n 98u 0 250n
write offset.raw v(vdd) v(out) v(ref) v(xdut.test) v(xdut.sh_on) v(xdut.tie_on)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.endc
.end
