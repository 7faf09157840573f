network_offset: offset of the difference network alone at the top of the common-mode range
vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc

* the offset is some hundred microvolts on volts, so the operating point is solved far below the usual tolerances
.option reltol=1e-9 abstol=1e-15 vntol=1e-12

* SP = SN at VDD - 0.1 V through the shunt gates' 100 ohm, the farthest common mode from REF at every corner;
* OUT held at REF through 10 ohm, as in the network deck
vsp sp_source 0 {vdd - 0.1}
vsn sn_source 0 {vdd - 0.1}
rsp sp_source sp 100
rsn sn_source sn 100
vout out_source 0 {ref}
rout out_source out 10

xnetwork sp sn ref out ap am vdd 0 csa_network

.control
op
* AP - AM, which the amplifier reads as its own offset; with the differential gain of 10/11 it gives
* the rejection at DC, floored at 200 dB as in the network deck
let offset_mv = 1000*(v(ap) - v(am))
let span = v(sp) - v(ref)
let size = abs(offset_mv)/1000 + 1e-10*span*10/11
let cmrr_db = 20*log10(span*10/11/size)
print offset_mv cmrr_db
.endc
.end
