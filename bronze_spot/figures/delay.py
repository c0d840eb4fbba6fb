"""Input step to a valid winner output over eight row changes."""

from pathlib import Path

import numpy as np

from bronze_spot.figures.calibration import PIXELS, check_sources, report_state
from bronze_spot.measure import MeasureError, column, first_time_stays, read_table

LOW_BACKGROUND = [1.30, 1.34, 1.38, 1.32, 1.80, 1.36, 1.40, 1.45]
HIGH_BACKGROUND = [1.95, 2.00, 2.35, 2.05, 1.98, 2.02, 2.08, 2.10]
BACKGROUND_ONLY = [1.798, 1.802] * 4
RUNNER_UP = [1.30, 1.30, 1.30, 2.06, 2.00, 1.30, 1.30, 1.30]  # the low-background winner 60 mV behind
OBJECT_2P2 = [2.20] * 6 + [2.35, 2.20]
BACKGROUND_2P2 = [2.20] * 8
EDGE = 20e-9

# name, source edge start (s), row before and its winner, row after and its winner
CHANGES = [
    ("background_only_to_low", 17.0e-6, BACKGROUND_ONLY, None, LOW_BACKGROUND, 4),
    ("low_to_high", 18.0e-6, LOW_BACKGROUND, 4, HIGH_BACKGROUND, 2),
    ("high_to_low", 19.0e-6, HIGH_BACKGROUND, 2, LOW_BACKGROUND, 4),
    ("winner_to_runner_up", 20.0e-6, LOW_BACKGROUND, 4, RUNNER_UP, 3),
    ("runner_up_to_high", 21.0e-6, RUNNER_UP, 3, HIGH_BACKGROUND, 2),
    ("high_to_background_only", 22.0e-6, HIGH_BACKGROUND, 2, BACKGROUND_ONLY, None),
    ("background_only_to_object_2p2", 23.0e-6, BACKGROUND_ONLY, None, OBJECT_2P2, 6),
    ("object_to_background_2p2", 24.0e-6, OBJECT_2P2, 6, BACKGROUND_2P2, None),
]


def valid_decision(table, supply, winner):
    """Samples at which every winner line and no_object sit at the levels that the winner calls for."""
    def holds(name, high):
        wave = column(table, name)
        return wave > 0.7 * supply if high else wave < 0.3 * supply

    good = holds("no_object", winner is None)
    for k in range(PIXELS):
        good = good & holds(f"winner{k}", k == winner)
    return good


def change_delay(table, supply, step, end, winner, valid=valid_decision):
    """Time from step until the outputs reach the winner's decision and hold it up to end."""
    time = column(table, "time")
    window = (time >= step) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the record does not cover {step * 1e6:.3f} to {end * 1e6:.3f} us")
    good = valid(table, supply, winner)[window].astype(float)
    valid = first_time_stays(time[window], good, time[window][0], lambda part: part > 0.5)
    return valid - step


def timed_changes(table, supply, changes, ends, valid=valid_decision):
    """Print each change's delay, from its source edge to the decision held up to its end, and return them."""
    time = column(table, "time")
    delays = []
    for (name, step, before, winner_before, after, winner_after), end in zip(changes, ends):
        check_sources(table, step, before)
        check_sources(table, step + EDGE, after)
        index = np.searchsorted(time, step, side="right") - 1
        if not valid(table, supply, winner_before)[index]:
            raise MeasureError(f"{name}: the outputs do not show the row before the step at {step * 1e6:.3f} us")
        try:
            delay = change_delay(table, supply, step, end, winner_after, valid)
        except MeasureError as error:
            raise MeasureError(f"{name}: no valid winner output before {end * 1e6:.3f} us ({error})") from None
        print(f"{name}_ns = {delay * 1e9:.1f}")
        delays.append(delay)
    return delays


def run(folder, supply):
    table = read_table(Path(folder) / "delay.dat")
    time = column(table, "time")
    report_state(table, supply)
    ends = [change[1] for change in CHANGES[1:]] + [time[-1]]
    print(f"winner_ns = {max(timed_changes(table, supply, CHANGES, ends)) * 1e9:.1f}")
