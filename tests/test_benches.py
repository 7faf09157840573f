import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", ["function", "sequence"])
def test_deck_matches_its_generator(name):
    written = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_deck.py")],
                             check=True, capture_output=True, text=True).stdout
    assert (ROOT / "benches" / f"{name}.sp").read_text() == written


def test_sequence_clock_pauses_before_each_strobe_ends():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import sequence_deck
    finally:
        sys.path.pop(0)
    edges = sequence_deck.edge_times()
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert [index + 1 for index, period in enumerate(periods) if period > 1.0] == [31, 52, 73, 94]
    assert {round(period, 9) for period in periods} == {1.0, 41.0}
    assert sequence_deck.stop_us() > edges[-1]


def test_function_deck_has_two_plateaus_per_common_mode():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import function_deck
    finally:
        sys.path.pop(0)
    cm_points, diff_points, stop = function_deck.schedule()
    levels = {value for _, value in cm_points}
    assert len(levels) == 9
    assert len(cm_points) == len(diff_points) == 2 * 2 * 9
    assert ("0", "{0.1-ref}") in {(cm, diff) for (_, cm), (_, diff) in zip(cm_points, diff_points)}
    assert ("{vdd-(vdd-0.1-ref)/10}", "{vdd-0.1-ref}") in {(cm, diff) for (_, cm), (_, diff) in zip(cm_points, diff_points)}
    assert stop == max(time for time, _ in cm_points)
