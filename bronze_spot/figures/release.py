"""Object and release of pixel 6 at a 2.2 V background, at a held code, on the channel's own lines."""

from pathlib import Path

from bronze_spot.figures.calibration import PIXELS
from bronze_spot.figures.delay import BACKGROUND_2P2, OBJECT_2P2, timed_changes
from bronze_spot.measure import column, read_table

OBJECT_STEP = 2.5e-6
RELEASE_STEP = 4.0e-6
WINNER = 6


def channel_decision(table, supply, winner):
    """Samples at which the OR output and each pixel's win and obj sit where the winner calls for.

    The logic's winner is a pixel's win gated by its obj, so a win line that lingers after
    its obj has fallen shows no winner.
    """
    def level(name):
        wave = column(table, name)
        return wave > 0.7 * supply, wave < 0.3 * supply

    high, low = level("any")
    good = high if winner is not None else low
    for k in range(PIXELS):
        win_high, win_low = level(f"win{k}")
        obj_high, obj_low = level(f"obj{k}")
        good = good & ((win_high & obj_high) if k == winner else (win_low | obj_low))
    return good


def run(folder, supply):
    table = read_table(Path(folder) / "release.dat")
    changes = [("object", OBJECT_STEP, BACKGROUND_2P2, None, OBJECT_2P2, WINNER),
               ("release", RELEASE_STEP, OBJECT_2P2, WINNER, BACKGROUND_2P2, None)]
    timed_changes(table, supply, changes, [RELEASE_STEP, column(table, "time")[-1]], valid=channel_decision)
