import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from csa import network
from csa.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "network"

# body centres in um of the small network in cases/network, bodies 2 um by 20 um, and the nets at their heads
BODIES = {
    "XR1P": (100.0, 0.0, ("SP", "AP")),
    "XR2P1": (4.0, 0.0, (None, "ap_1")),
    "XR2P2": (0.0, 0.0, ("REF", "ap_1")),
    "XR1N": (-40.0, 50.0, ("SN", "AM")),
    "XR2N1": (24.0, 50.0, (None, "am_1")),
    "XR2N2": (20.0, 50.0, ("OUT", "am_1")),
    "dummy": (200.0, 0.0, ("VSS", "VSS")),
}
WIDTH, HEIGHT = 2.0, 20.0
# the schematic's resistance of each unit at 10 kohm a square
OHMS = {"XR1P": 1e4, "XR1N": 1e4, "XR2P1": 5e4, "XR2P2": 5e4, "XR2N1": 5e4, "XR2N2": 5e4}


def draw(path, leave_out=None):
    """The small network drawn as bodies with Metal1 heads; leave_out names a unit whose top head is missing."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("csa_network")
    body = layout.layer(128, 0)
    metal = layout.layer(8, 0)
    label = layout.layer(8, 25)
    heads = {}
    for name, (x, y, nets) in BODIES.items():
        top.shapes(body).insert(db.DBox(x - WIDTH / 2, y - HEIGHT / 2, x + WIDTH / 2, y + HEIGHT / 2))
        if name == "dummy":
            top.shapes(metal).insert(db.DBox(x - WIDTH / 2, y - HEIGHT / 2 - 1, x + WIDTH / 2, y + HEIGHT / 2 + 1))
            top.shapes(label).insert(db.DText("VSS", x, y))
            continue
        for end, net in zip((-1, 1), nets):
            if name == leave_out and end == 1:
                continue
            centre = y + end * (HEIGHT / 2 + 0.25)
            top.shapes(metal).insert(db.DBox(x - WIDTH / 2, centre - 0.15, x + WIDTH / 2, centre + 0.15))
            if net and net.isupper():
                top.shapes(label).insert(db.DText(net, x, centre))
            elif net:
                heads.setdefault(net, []).append((x, centre))
            # a head of None is left free, as the gate's end of R2 is in the drawn network
    for (x1, y1), (x2, y2) in heads.values():
        top.shapes(metal).insert(db.DBox(min(x1, x2) - WIDTH / 2, y1 - 0.15, max(x1, x2) + WIDTH / 2, y1 + 0.15))
    layout.write(str(path))
    return path


def expected_rejections(size):
    """The bench's rejection for each gradient from the network's own equations, with the bench's sources."""
    active = {name: body for name, body in BODIES.items() if name != "dummy"}
    centre_x = sum(x for x, _, _ in active.values()) / len(active)
    centre_y = sum(y for _, y, _ in active.values()) / len(active)
    spread = (WIDTH ** 2 + HEIGHT ** 2) / 12 / 100 ** 2
    shapes = {
        "x": lambda x, y: 1 + size * (x - centre_x) / 100,
        "y": lambda x, y: 1 + size * (y - centre_y) / 100,
        "radial": lambda x, y: 1 + size * (((x - centre_x) / 100) ** 2 + ((y - centre_y) / 100) ** 2 + spread),
    }
    found = {}
    for name, shape in shapes.items():
        ohms = {unit: OHMS[unit] * shape(x, y) for unit, (x, y, _) in active.items()}
        # SP through 100 ohm, R1, AP, R2, and REF's 10 ohm to ground
        plus = (ohms["XR2P1"] + ohms["XR2P2"] + 10) / (100 + ohms["XR1P"] + ohms["XR2P1"] + ohms["XR2P2"] + 10)
        minus = (ohms["XR2N1"] + ohms["XR2N2"] + 10) / (100 + ohms["XR1N"] + ohms["XR2N1"] + ohms["XR2N2"] + 10)
        found[name] = 20 * math.log10(((plus + minus) / 2) / abs(plus - minus))
    return found


def run_bench(tmp_path, netlist=None, layout=None, schematic=None):
    layout = layout or draw(tmp_path / "network.gds")
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist or CASES / "extracted.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="3.3")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "network_gradient.py"), "--layout", str(layout),
                           "--schematic", str(schematic or CASES / "schematic.spice")],
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(output):
    return {name: float(text) for name, text in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def test_bench_reads_the_known_rejection_of_each_gradient(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import network_gradient
    finally:
        sys.path.pop(0)
    sizes = {gradient.size for gradient in network_gradient.GRADIENTS}
    assert len(sizes) == 1
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = expected_rejections(sizes.pop())
    # the p arm's R1 sits 82 um right of the centroid and the n arm's 58 um left, so x spoils the ratio most
    assert 55 < expected["x"] < 70 < expected["radial"] < expected["y"]
    for name, rejection in expected.items():
        assert found[f"cmrr_{name}_db"] == pytest.approx(rejection, abs=0.01)
    assert found["cmrr_db"] == pytest.approx(expected["x"], abs=0.01)
    placement = (tmp_path / "run" / "placement.txt").read_text()
    assert re.search(r"^X4 XR1P 100\.000 0\.000 ", placement, re.M)
    assert re.search(r"^X3 XR2N1 24\.000 50\.000 ", placement, re.M)


def test_bench_fails_on_a_missing_netlist(tmp_path):
    done = run_bench(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "cmrr" not in done.stdout


def test_bench_fails_when_the_extraction_lacks_a_unit(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(re.sub(r"^X6 .*\n", "", (CASES / "extracted.spice").read_text(), flags=re.M))
    done = run_bench(tmp_path, netlist=netlist)
    assert done.returncode != 0
    assert "cmrr" not in done.stdout
    assert "chains hold" in done.stderr


def test_bench_fails_when_a_unit_cannot_be_placed(tmp_path):
    done = run_bench(tmp_path, layout=draw(tmp_path / "open.gds", leave_out="XR1N"))
    assert done.returncode != 0
    assert "cmrr" not in done.stdout
    assert "0 nets at one end" in done.stderr


def test_bench_fails_on_a_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    done = run_bench(tmp_path, layout=garbled)
    assert done.returncode != 0
    assert "cmrr" not in done.stdout


def test_drawn_units_are_found_with_their_nets(tmp_path):
    units = network.drawn_units(str(draw(tmp_path / "network.gds")))
    assert len(units) == len(BODIES)
    found = {(unit.x, unit.y): unit for unit in units}
    assert found[(100.0, 0.0)].ends == ("sp", "ap")
    assert found[(200.0, 0.0)].ends == ("vss", "vss")
    assert (found[(100.0, 0.0)].width, found[(100.0, 0.0)].height) == (2.0, 20.0)
    ap_1 = found[(4.0, 0.0)].ends[1]
    assert ap_1.startswith("$") and found[(0.0, 0.0)].ends == ("ref", ap_1)


def test_drawn_units_fail_on_a_missing_file_or_cell(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        network.drawn_units(str(tmp_path / "absent.gds"))
    with pytest.raises(MeasurementError, match="no cell"):
        network.drawn_units(str(draw(tmp_path / "network.gds")), cell="csa_other")


def test_units_are_read_with_their_lengths():
    units = network.read_units((CASES / "extracted.spice").read_text())
    assert len(units) == 7
    assert network.Unit("X5", ("out", "net_20_60"), pytest.approx(5e-6)) in units


@pytest.mark.parametrize("text, complaint", [
    ("* nothing\n", "0 times"),
    (".subckt csa_network A B\nX1 A B VSS rppd w=1u\n.ends\n", "no l"),
    (".subckt csa_network A B\nX1 A B VSS rppd l=1u m=2\n.ends\n", "m=2"),
    (".subckt csa_network A B\nX1 A B rppd l=1u\n.ends\n", "not name, two ends"),
    (".subckt csa_network A B\nX1 A B VSS rppd l=one\n.ends\n", "not a number"),
    (".subckt csa_network A B\nR1 A B 1k\n.ends\n", "no rppd unit"),
    (".subckt csa_network A B\nX1 A B VSS rppd l=1u\n", "no .ends"),
])
def test_garbled_netlists_fail(text, complaint):
    with pytest.raises(MeasurementError, match=complaint):
        network.read_units(text)


def test_chains_follow_the_ports_and_set_dummies_apart():
    ends = {"a": ("sp", "n1"), "b": ("n1", "ap"), "c": ("ref", "n2"), "d": ("n2", "gate"),
            "e": ("sn", "am"), "f": ("out", "g2"), "z": ("vss", "vss")}
    order, dummies, last = network.chains(ends)
    assert order == {("sp", 0): "a", ("sp", 1): "b", ("ref", 0): "c", ("ref", 1): "d", ("sn", 0): "e",
                     ("out", 0): "f"}
    assert dummies == ["z"]
    assert last == {"sp": "ap", "sn": "am", "ref": "gate", "out": "g2"}


@pytest.mark.parametrize("extra, complaint", [
    ({"x": ("n1", "n9")}, "branches"),
    ({"x": ("n9", "n9")}, "both ends on n9"),
    ({"x": ("n8", "n9")}, "lie on no chain"),
])
def test_chains_fail_on_a_branch_a_shorted_or_a_stray_unit(extra, complaint):
    ends = {"a": ("sp", "n1"), "b": ("n1", "ap"), "c": ("ref", "g1"), "e": ("sn", "am"), "f": ("out", "g2")}
    with pytest.raises(MeasurementError, match=complaint):
        network.chains({**ends, **extra})


def test_chains_fail_on_a_port_with_no_unit():
    with pytest.raises(MeasurementError, match="no unit has an end on out"):
        network.chains({"a": ("sp", "ap"), "c": ("ref", "g1"), "e": ("sn", "am")})


def test_gradients_scale_by_the_offset_from_the_centre():
    unit = network.DrawnUnit(150.0, -50.0, 0.0, 0.0, ("a", "b"))
    centre = (50.0, 50.0)
    assert network.Gradient("g", "x", 0.01).factor(unit, centre) == pytest.approx(1.01)
    assert network.Gradient("g", "y", 0.01).factor(unit, centre) == pytest.approx(0.99)
    assert network.Gradient("g", "radial", 0.01).factor(unit, centre) == pytest.approx(1.02)
    long_unit = unit._replace(height=60.0)
    assert network.Gradient("g", "radial", 0.01).factor(long_unit, centre) == pytest.approx(1.0203)
    with pytest.raises(MeasurementError, match="no kind"):
        network.Gradient("g", "z", 0.01).factor(unit, centre)


def test_scaled_lengthens_the_named_units_and_renames_the_cell():
    text = (CASES / "extracted.spice").read_text()
    copy = network.scaled(text, "csa_network", {"X4": 1.5, "X5": 0.5}, "csa_network_x")
    assert copy.startswith(".subckt csa_network_x SP SN")
    assert re.search(r"^X4 SP AP VSS rppd l=1\.5e-06 w=1u", copy, re.M)
    assert re.search(r"^X5 OUT net_20_60 VSS rppd l=2\.5e-06 w=1u", copy, re.M)
    assert re.search(r"^X0 net_4_10 REF VSS rppd l=5u", copy, re.M)
    with pytest.raises(MeasurementError, match="no unit X9"):
        network.scaled(text, "csa_network", {"X9": 1.1}, "csa_network_x")


def test_rejection_is_the_ratio_of_responses_with_a_floor():
    assert network.rejection_db(0.9, 0.009) == pytest.approx(40.0)
    assert network.rejection_db(0.9, 0.0) == network.FLOOR_DB
    for differential, common in ((0.0, 1e-3), (0.9, -1e-3), (float("nan"), 1e-3)):
        with pytest.raises(MeasurementError):
            network.rejection_db(differential, common)


@pytest.mark.parametrize("first, second", [(1e-4, 1e-5), (1e-5, 1e-4)])
def test_worst_rejection_is_the_lowest_level_in_either_order(first, second):
    text = "\n".join([f"result x common 0.1 {first}", "result x differential 0.1 0.909",
                      f"result x common 3.2 {second}", "result x differential 3.2 0.909"])
    worst = network.worst_rejections(network.results(text), ["x"], ["0.1", "3.2"], 10 / 11, 0.01)
    assert worst["x"] == pytest.approx(20 * math.log10(0.909 / 1e-4))


def test_worst_rejection_fails_on_a_missing_level_or_a_wrong_gain():
    text = "result x common 0.1 1e-5\nresult x differential 0.1 0.909\n"
    with pytest.raises(MeasurementError, match="3.2 V was not measured"):
        network.worst_rejections(network.results(text), ["x"], ["0.1", "3.2"], 10 / 11, 0.01)
    with pytest.raises(MeasurementError, match="differential gain"):
        network.worst_rejections(network.results(text.replace("0.909", "0.5")), ["x"], ["0.1"], 10 / 11, 0.01)
    with pytest.raises(MeasurementError, match="two common"):
        network.results(text + "result x common 0.1 2e-5\n")
