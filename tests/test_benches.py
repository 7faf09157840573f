import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_function_deck_matches_its_generator():
    written = subprocess.run([sys.executable, str(ROOT / "benches" / "function_deck.py")],
                             check=True, capture_output=True, text=True).stdout
    assert (ROOT / "benches" / "function.sp").read_text() == written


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
