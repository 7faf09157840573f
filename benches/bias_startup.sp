bias_startup: csa_bias alone under the gate load of the blocks it feeds, VDD ramps from 0 V to the corner supply
.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vbp vbn vcp vcn vdd 0 csa_bias

* gate load of csa_gm and csa_summing, each device copied with drain, source and bulk on its rail, so its
* whole channel hangs on the line and loads it at least as much as the device in its circuit does
* VBP: p tail MPT, the summing stage's class-AB bias sources MBN1, MBF1 and MBN5
xl_mpt vdd vbp vdd vdd sg13_hv_pmos w=64u l=4u ng=16
xl_mbn1 vdd vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xl_mbf1 vdd vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=4
xl_mbn5 vdd vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=4
* VBN: n tail MNT, the top sources' bias MNB, the class-AB bias MBP1
xl_mnt 0 vbn 0 0 sg13_hv_nmos w=25.2u l=4u ng=6
xl_mnb 0 vbn 0 0 sg13_hv_nmos w=8u l=4u ng=2
xl_mbp1 0 vbn 0 0 sg13_hv_nmos w=8u l=4u ng=2
* VCP and VCN: the summing stage's p cascodes MP9, MP10 and n cascodes MN9, MN10
xl_mp9 vdd vcp vdd vdd sg13_hv_pmos w=96u l=1u ng=24
xl_mp10 vdd vcp vdd vdd sg13_hv_pmos w=96u l=1u ng=24
xl_mn9 0 vcn 0 0 sg13_hv_nmos w=48u l=1u ng=12
xl_mn10 0 vcn 0 0 sg13_hv_nmos w=48u l=1u ng=12

* distribution to the blocks, the estimated wire load of a net that leaves a block
cw_vbp vbp 0 20f
cw_vbn vbn 0 20f
cw_vcp vcp 0 20f
cw_vcn vcn 0 20f

* the injector's and the core branch's currents from sense copies driven by their nets' voltages,
* since the extracted cell renames its devices
xs_mni s_mni_d s_mni_g 0 0 sg13_hv_nmos w=2u l=2u ng=1
es_mni_d s_mni_d 0 vbp 0 1
es_mni_g s_mni_g 0 xdut.su 0 1
xs_r1 s_r1 0 0 rppd w=1u l=53.9u b=0
es_r1 s_r1 0 xdut.rs 0 1

.csparam ramp={ramp}
.save v(vdd) v(xdut.rs) v(vbp) v(vbn) v(vcp) v(vcn) @n.xs_mni.nsg13_hv_nmos[ids] i(es_r1)
.control
let stop = ramp + 23u
tran 5n $&stop 0 5n

* core current seen as the drop across the core resistor; the p lines as drives from VDD
let core = v(xdut.rs)
let vbp = v(vdd) - v(vbp)
let vbn = v(vbn)
let vcp = v(vdd) - v(vcp)
let vcn = v(vcn)
let injector = @n.xs_mni.nsg13_hv_nmos[ids]
let branch = -i(es_r1)
settype current injector branch
write bias_startup.raw v(vdd) core vbp vbn vcp vcn injector branch
.endc
.end
