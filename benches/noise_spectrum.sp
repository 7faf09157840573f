noise spectrum of csa_top at gain 10, referred to the shunt, 10 Hz to 1 MHz
.include $ROOT/spice/csa_opamp.spice
.include $ROOT/spice/csa_top.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.include $ROOT/benches/normal_mode.inc
.include $ROOT/benches/reference.inc

* the noise bench's circuit with the shunt at mid-range, the sense voltage behind the 0.1 ohm shunt
vcm inn 0 {vdd/2}
vshunt sense inn dc 0 ac 1
rshunt sense inp 0.1
xsense vdd 0 vddd inp inn ref out ladder_en shunt_off tie_en tap0 tap1 tap2 tap3 csa_top
cout out 0 10p

.options rshunt=1e12

.control
noise v(out, ref) vshunt dec 10 10 1meg
setplot noise1
let gain = onoise_spectrum/inoise_spectrum

* a wrong gain means a wrong operating point, so the spectrum is refused
if abs(gain[0] - 10) > 0.5
  echo "Error: gain at 10 Hz is $&gain[0], not 10"
  quit 1
end

write noise_spectrum.raw inoise_spectrum onoise_spectrum

* 10 kHz is point 30 of ten a decade from 10 Hz, the noise bench's figure for comparison
if abs(frequency[30]/10k - 1) > 1e-6
  echo "Error: point 30 lies at $&frequency[30] Hz, not 10 kHz"
  quit 1
end
let input_10k_nv = inoise_spectrum[30]*1e9
print input_10k_nv
.endc
.end
