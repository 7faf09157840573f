import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import ngspice_run

# the gm sweeps' inputs differ by +2 half and by -2 half
HALF = 1e-3
GM_STEP = 0.005
RAIL_MARGIN = 0.1
HOLD_LIMIT = 1e-3

DELTA = 1e-3
NETWORK_STEP = 0.01
NETWORK_MARGIN = 0.02
NETWORK_RUNS = ("base", "inp", "inn", "out")

# transistor AC points, in amplifier input common mode, from 0.1 V in 0.2 V steps and at VDD - 0.1 V;
# each takes a source-stepped operating point of the extracted core, 1 s to 3.5 s
AC_STEP = 0.2

# noise at both ends of the shunt's common-mode range and in the middle, the ends for the records only
NOISE_POINTS = {"low": 0.0, "mid": 0.5, "high": 1.0}

# what each kind of run simulates
RUNS = {
    "signoff": ("gm", "transfer", "network", "noise", "openloop"),
    "records": ("gm", "transfer", "network", "noise"),
    "offset": ("gm", "network"),
}

# one circuit swept twice, with the input difference reversed between the sweeps, so that a
# mismatch sample keeps its draw; the servo holds OUT at REF by feeding GN, so it takes the
# stage's output current, and the zero-volt sources between csa_gm and csa_summing carry each
# pair's drain currents
GM_DECK = """\
model: gm of csa_gm into csa_summing with each pair's share, {corner}
.include {header}
* the operating points need a 1 Tohm shunt on every node to converge at ss_cold
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 rshunt=1e12
.include {netlist}

vsupply vdd 0 {vdd}
vcm cm 0 dc {high}
vplus plus cm dc {half}
vminus minus cm dc {minus_half}
rplus plus inp 10
rminus minus inm 10
xbias vbp vbn vcp vcn vdd 0 csa_bias
xgm inp inm dnp dnm dpp dpm vbp vbn vdd 0 csa_gm
vnp np dnp 0
vnm nm dnm 0
vpp dpp pp 0
vpm dpm pm 0
xsumming np nm pp pm vbp vbn vcp vcn gp gn vdd 0 csa_summing
xoutput gp gn out vdd 0 csa_output
vhold outref 0 {ref}
gservo 0 servo out outref 10m
vservo servo gn 0

.control
{sweeps}.endc
.end
"""

# downwards, as the first operating point converges at the top, where the n pair works alone
GM_SWEEP = """\
alter vplus dc = {half}
alter vminus dc = {minus_half}
dc vcm {high} {low} -{step}
let vcm = v(cm)
let difference = {difference}
let hold_{name} = vecmax(abs(v(out) - v(outref)))
print hold_{name}
write model_gm_{name}.raw vcm v(vdd) difference i(vservo) i(vnp) i(vnm) i(vpp) i(vpm)
"""

TRANSFER_DECK = """\
model: transimpedance of csa_summing and csa_output to OUT, inputs held at {level} V, {corner}
.include {header}
* a 1 Tohm shunt on every node lets the operating point converge on the extracted input stage at ss_cold
.options rshunt=1e12
.options noopiter
.include {netlist}

vsupply vdd 0 {vdd}
vcm cm 0 dc {level}
rplus cm inp 10
rminus servo inm 10
xbias vbp vbn vcp vcn vdd 0 csa_bias
xgm inp inm np nm pp pm vbp vbn vdd 0 csa_gm
xsumming np nm pp pm vbp vbn vcp vcn gp gn vdd 0 csa_summing
xoutput gp gn out vdd 0 csa_output
cload out 0 10p

* the network loads OUT as in the amplifier, with its inputs held apart from the amplifier's
vshunt shunt 0 dc {shunt}
vref ref 0 dc {ref}
vap nap 0 dc {level}
vam nam 0 dc {level}
xnetwork shunt shunt ref out nap nam vdd 0 csa_network

* the servo moves INM through a 1e12 s low-pass, so it holds OUT at REF and is gone from 10 mHz up
vhold outref 0 {ref}
rfilter out held 1meg
cfilter held 0 1meg
eservo servo cm held outref 1

* test currents into GN and into each pair's drains, in the sense that a positive input moves them
itest 0 gn dc 0 ac 0
ipp 0 pp dc 0 ac 0
ipm 0 pm dc 0 ac 0
inp 0 np dc 0 ac 0
inm 0 nm dc 0 ac 0

.save v(out)
.control
alter @itest[acmag] = 1
ac dec 20 10m 100meg
let z = v(out)
write model_transfer_gn.raw z
alter @itest[acmag] = 0
alter @ipp[acmag] = -0.5
alter @ipm[acmag] = 0.5
ac dec 20 10m 100meg
let z = v(out)
write model_transfer_p.raw z
alter @ipp[acmag] = 0
alter @ipm[acmag] = 0
alter @inp[acmag] = -0.5
alter @inm[acmag] = 0.5
ac dec 20 10m 100meg
let z = v(out)
write model_transfer_n.raw z
.endc
.end
"""

# one circuit swept once as it is and once with each terminal raised by DELTA, so that a
# mismatch sample keeps its draw
NETWORK_DECK = """\
model: csa_network with its shunt gates and OUT at REF, {corner}
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
vref refsource 0 {ref}
rref refsource ref 10
vcm cm 0 dc 0
vinp inp cm dc 0
vinn inn cm dc 0
xshuntp inp sp vdd 0 vdd 0 csa_tgate
xshuntn inn sn vdd 0 vdd 0 csa_tgate
eout level 0 ref 0 1
vout out level dc 0
xnetwork sp sn ref out ap am vdd 0 csa_network

.control
{sweeps}.endc
.end
"""

NETWORK_SWEEP = """\
alter vinp dc = {inp}
alter vinn dc = {inn}
alter vout dc = {out}
dc vcm {low} {high} {step}
let vcm = v(cm)
let delta = {delta}
write model_network_{name}.raw vcm v(vdd) delta v(ap) v(am)
"""

NOISE_DECK = """\
model: noise of the follower, and of the network with OUT held at REF, {corner}
.include {header}
* a 100 Gohm shunt on every node lets the operating point converge on the extracted input stage at ss_cold
.options rshunt=1e11
.options noopiter
.include {netlist}

vsupply vdd 0 {vdd}
vin source 0 dc {level} ac 1
rin source inp 10
xbias vbp vbn vcp vcn vdd 0 csa_bias
xgm inp out np nm pp pm vbp vbn vdd 0 csa_gm
xsumming np nm pp pm vbp vbn vcp vcn gp gn vdd 0 csa_summing
xoutput gp gn out vdd 0 csa_output
cload out 0 10p

vref refsource 0 {ref}
rref refsource ref 10
vcm cm 0 dc {shunt}
vsense inp_shunt cm dc 0 ac 1
xshuntp inp_shunt sp vdd 0 vdd 0 csa_tgate
xshuntn cm sn vdd 0 vdd 0 csa_tgate
eout level 0 ref 0 1
xnetwork sp sn ref level ap am vdd 0 csa_network

.control
{analyses}.endc
.end
"""

OPENLOOP_DECK = """\
model: transistor open loop at {count} common modes, {corner}
.include {header}
* a 1 Tohm shunt on every node lets the operating point converge on the extracted input stage at ss_cold
.options rshunt=1e12
* direct Newton never converges here, so each operating point starts with gmin stepping
.options noopiter
.include {netlist}

vsupply vdd 0 {vdd}
xbias vbp vbn vcp vcn vdd 0 csa_bias
xgm ap am np nm pp pm vbp vbn vdd 0 csa_gm
xsumming np nm pp pm vbp vbn vcp vcn gp gn vdd 0 csa_summing
xoutput gp gn out vdd 0 csa_output
cload out 0 10p

* the network closes the dc loop and loads the output
vinj feedback out dc 0 ac 1
xnetwork sp sn ref feedback ap am vdd 0 csa_network
xgatep inp sp vdd 0 vdd 0 csa_tgate
xgaten inn sn vdd 0 vdd 0 csa_tgate
vref refsource 0 {ref}
rref refsource ref 10
vcm inn 0 dc 0
rshunt inp inn 0.1

.save v(out) v(ap) v(am) v(inn) v(ref) v(vdd)
* each ac keeps its operating point as a plot of its own, written beside the response
.options keepopinfo
.control
set k = 0
foreach level {levels}
  let shunt = (11*$level - {ref})/10
  alter vcm dc = $&shunt
  ac dec 20 300k 30meg
  set response = $curplot
  setplot previous
  set operating = $curplot
  setplot $response
  let a = v(out)/(v(ap) - v(am))
  let vcm = $level
  let shunt_vcm = shunt
  let dc_ap = {{$operating}}.v(ap)
  let dc_am = {{$operating}}.v(am)
  let dc_out = {{$operating}}.v(out)
  let dc_shunt = {{$operating}}.v(inn)
  let dc_ref = {{$operating}}.v(ref)
  let dc_vdd = {{$operating}}.v(vdd)
  write model_openloop_{{$k}}.raw a vcm shunt_vcm dc_ap dc_am dc_out dc_shunt dc_ref dc_vdd
  destroy all
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
"""


def environment(name):
    return ngspice_run.environment("model", name)


def simulate(deck, outputs):
    """The log of one ngspice run, and its problems: errors, a bad exit, a raw file it did not write."""
    text, problems = ngspice_run.run(deck)
    # a failed operating point silently becomes a transient one, which leaves the servo's filter at zero
    if "Transient op" in text:
        problems.append("an operating point converged only by the transient fallback")
    for name in outputs:
        raw = deck.parent / name
        if not raw.exists() or raw.stat().st_mtime < deck.stat().st_mtime:
            problems.append(f"{name} was not written")
    return text, problems


def amplifier_level(shunt, ref):
    return (10 * shunt + ref) / 11


def shunt_level(level, ref):
    return (11 * level - ref) / 10


def gm_deck(corner, header, netlist, vdd, ref):
    sweeps = "".join(GM_SWEEP.format(name=name, half=f"{sign * HALF:g}", minus_half=f"{-sign * HALF:g}",
                                     difference=f"{2 * sign * HALF:g}", high=f"{vdd - RAIL_MARGIN:.4g}",
                                     low=f"{RAIL_MARGIN:g}", step=f"{GM_STEP:g}")
                     for name, sign in (("plus", 1), ("minus", -1)))
    return GM_DECK.format(corner=corner, header=header, netlist=netlist, vdd=vdd, ref=ref, half=f"{HALF:g}",
                          minus_half=f"{-HALF:g}", high=f"{vdd - RAIL_MARGIN:.4g}", sweeps=sweeps)


def network_deck(corner, header, netlist, vdd, ref):
    # the transistors' open loop takes the shunt from just below 0 V to above VDD
    low = min(0.0, shunt_level(RAIL_MARGIN, ref)) - NETWORK_MARGIN
    high = max(vdd, shunt_level(vdd - RAIL_MARGIN, ref)) + NETWORK_MARGIN
    sweeps = "".join(NETWORK_SWEEP.format(name=name, delta=f"{DELTA:g}", step=f"{NETWORK_STEP:g}",
                                          low=f"{np.floor(low / NETWORK_STEP) * NETWORK_STEP:.4g}",
                                          high=f"{np.ceil(high / NETWORK_STEP) * NETWORK_STEP:.4g}",
                                          **{terminal: f"{DELTA if terminal == name else 0:g}"
                                             for terminal in ("inp", "inn", "out")})
                     for name in NETWORK_RUNS)
    return NETWORK_DECK.format(corner=corner, header=header, netlist=netlist, vdd=vdd, ref=ref, sweeps=sweeps)


def noise_deck(corner, header, netlist, vdd, ref, points):
    """Each noise run makes two plots, its spectrum first, so the spectra are noise1, noise3 and so on."""
    analyses = ""
    plot = 1
    for name, shunt in points.items():
        runs = (("amplifier", "vin", amplifier_level(shunt, ref), "v(out) vin", "inoise_spectrum"),
                ("network", "vcm", shunt, "v(ap, am) vsense", "onoise_spectrum"))
        for part, source, level, analysis, spectrum in runs:
            analyses += (f"alter {source} dc = {level:.6g}\n"
                         f"noise {analysis} dec 10 10 1meg\n"
                         f"setplot noise{plot}\n"
                         f"let {part} = {spectrum}\n"
                         f"let shunt_vcm = {shunt:.6g}\n"
                         f"write model_noise_{part}_{name}.raw {part} shunt_vcm\n")
            plot += 2
    mid = vdd / 2
    return NOISE_DECK.format(corner=corner, header=header, netlist=netlist, vdd=vdd, ref=ref,
                             level=f"{amplifier_level(mid, ref):.6g}", shunt=f"{mid:.6g}", analyses=analyses)


def transistor_levels(vdd):
    """0.1 V, then every AC_STEP up to VDD - 0.1 V, which is always included."""
    top = vdd - RAIL_MARGIN
    count = int(np.floor((top - RAIL_MARGIN) / AC_STEP + 1e-6))
    levels = [round(RAIL_MARGIN + k * AC_STEP, 6) for k in range(count + 1)]
    return levels if abs(levels[-1] - top) < 1e-6 else levels + [round(top, 6)]


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 benches/model.py",
        description="block runs of the model at one sign-off corner, and the transistors' open loop, "
                    "written to $SIGNOFF_DIR/model_*.raw")
    parser.add_argument("--runs", choices=list(RUNS), default="signoff",
                        help="records: block runs with noise at three common modes and no transistor open loop; "
                             "offset: the gm sweep and the network only")
    options = parser.parse_args(arguments)

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    ref = float(os.environ.get("SIGNOFF_REF", "1.2"))

    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    missing = [name for name in ("csa_bias", "csa_gm", "csa_summing", "csa_output", "csa_network", "csa_tgate")
               if name not in defined]
    if missing:
        sys.exit(f"model: {netlist} defines no {', '.join(missing)}")

    mid = round(vdd / 2, 6)
    noise_points = {name: share * vdd for name, share in NOISE_POINTS.items()
                    if options.runs == "records" or name == "mid"}
    levels = transistor_levels(vdd)
    decks = {
        "gm": ("model_gm.sp", gm_deck(corner, header, netlist, vdd, ref), ["model_gm_plus.raw", "model_gm_minus.raw"]),
        "transfer": ("model_transfer.sp",
                     TRANSFER_DECK.format(corner=corner, header=header, netlist=netlist, vdd=vdd, ref=ref,
                                          level=mid, shunt=f"{shunt_level(mid, ref):.6g}"),
                     [f"model_transfer_{part}.raw" for part in ("gn", "p", "n")]),
        "network": ("model_network.sp", network_deck(corner, header, netlist, vdd, ref),
                    [f"model_network_{name}.raw" for name in NETWORK_RUNS]),
        "noise": ("model_noise.sp", noise_deck(corner, header, netlist, vdd, ref, noise_points),
                  [f"model_noise_{part}_{name}.raw" for part in ("amplifier", "network") for name in noise_points]),
        "openloop": ("model_openloop.sp",
                     OPENLOOP_DECK.format(corner=corner, header=header, netlist=netlist, vdd=vdd, ref=ref,
                                          count=len(levels), levels=" ".join(f"{level:g}" for level in levels)),
                     [f"model_openloop_{k}.raw" for k in range(len(levels))]),
    }

    failed = False
    for part in RUNS[options.runs]:
        name, content, outputs = decks[part]
        deck = folder / name
        deck.write_text(content)
        log, problems = simulate(deck, outputs)
        if name == "model_gm.sp":
            holds = [float(value) for value in re.findall(r"^hold_(?:plus|minus)\s*=\s*(\S+)", log, re.M)]
            if len(holds) != 2:
                problems.append("the servo's holding error was not printed")
            elif max(holds) > HOLD_LIMIT:
                problems.append(f"the servo let OUT move {max(holds) * 1e3:.3g} mV")
        for problem in problems[:5]:
            print(f"model: {name}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
