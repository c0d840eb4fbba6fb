"""Dark frame and object rows after calibration, read from the logic's outputs."""

from pathlib import Path

import numpy as np

from bronze_spot.measure import MeasureError, column, logic_level, read_table, value_at

PIXELS = 8
DARK = 1.3
CONTRAST = 0.15
ROW_LENGTH = 0.75e-6
READ_BEFORE_END = 5e-9
SOURCE_TOLERANCE = 1e-3

# The dark check runs from cal_done to DARK_END, then eight object rows at each background.
DARK_END = 17.25e-6
DARK_CHECK_LEAST = 0.5e-6
BACKGROUNDS = [("1p5", 1.5), ("2p2", 2.2)]


# CALIBRATION STATE
def crossing(time, wave, level, index):
    """Interpolated time at which the wave passes level between samples index - 1 and index."""
    if index == 0:
        return float(time[0])
    before, after = wave[index - 1], wave[index]
    fraction = (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def release_time(table, supply):
    """Time at which pd falls through half the logic supply at the channel's pin.

    The benches power up with pd rising along the supply ramp, so the release is the
    first fall after pd has been high.
    """
    time = column(table, "time")
    pd = column(table, "pd")
    level = supply / 2
    high = np.nonzero(pd > level)[0]
    if not high.size:
        raise MeasureError("pd is never high")
    low = np.nonzero(pd[high[0]:] <= level)[0]
    if not low.size:
        raise MeasureError("pd never falls")
    return crossing(time, pd, level, high[0] + low[0])


def first_high(table, name, supply, start):
    """First time after start at which a logic output reaches a high level, or None."""
    time = column(table, "time")
    wave = column(table, name)
    level = 0.7 * supply
    high = np.nonzero((time >= start) & (wave > level))[0]
    if not high.size:
        return None
    return crossing(time, wave, level, high[0])


def code_at(table, when, supply):
    time = column(table, "time")
    return sum(logic_level(value_at(time, column(table, f"code{bit}"), when), supply) << bit for bit in range(5))


def check_sources(table, when, levels):
    """Refuse a record whose pixel sources do not hold the row that the figures expect."""
    time = column(table, "time")
    for k, level in enumerate(levels):
        seen = value_at(time, column(table, f"p{k}"), when)
        if abs(seen - level) > SOURCE_TOLERANCE:
            raise MeasureError(f"pixel {k} source is {seen:.3f} V at {when * 1e6:.3f} us, "
                               f"the figures expect {level:.3f} V")


def report_state(table, supply):
    """Print the code in use, cal_fail and cal_done's time, and return release and cal_done times."""
    time = column(table, "time")
    release = release_time(table, supply)
    done = first_high(table, "cal_done", supply, release)
    fail = logic_level(value_at(time, column(table, "cal_fail"), time[-1]), supply)
    print(f"code_in_use = {code_at(table, time[-1], supply)}")
    print(f"cal_fail = {fail}")
    if done is None:
        print("cal_done never rose")
    else:
        print(f"cal_done_after_pd_us = {(done - release) * 1e6:.3f}")
    return release, done


# DARK CHECK
def dark_no_object(table, supply, done):
    """1 when no_object stays high on the dark frame from cal_done to DARK_END, with cal_fail low."""
    check_sources(table, DARK_END - READ_BEFORE_END, [DARK] * PIXELS)
    if done is None or done > DARK_END - DARK_CHECK_LEAST:
        print("dark check: calibration did not end in time")
        return 0
    time = column(table, "time")
    window = (time >= done) & (time <= DARK_END - READ_BEFORE_END)
    calibrated = (column(table, "cal_done")[window] > 0.7 * supply) & (column(table, "cal_fail")[window] < 0.3 * supply)
    flagged = column(table, "no_object")[window] > 0.7 * supply
    good = calibrated & flagged
    if not np.all(good):
        first = time[window][np.argmin(good)]
        print(f"dark check: wrong from {first * 1e6:.3f} us")
        return 0
    return 1


# OBJECT ROWS
def object_rows(table, supply, first_row, background):
    """Count of positions whose object pixel passes at the end of its row, and the failing positions."""
    time = column(table, "time")
    count = 0
    failed = []
    for position in range(PIXELS):
        end = DARK_END + (first_row + position + 1) * ROW_LENGTH
        when = end - READ_BEFORE_END
        levels = [background] * PIXELS
        levels[position] = round(background + CONTRAST, 3)
        check_sources(table, when, levels)
        passed = [logic_level(value_at(time, column(table, f"passed{k}"), when), supply) for k in range(PIXELS)]
        if passed[position]:
            count += 1
        else:
            failed.append(position)
        extra = [k for k in range(PIXELS) if passed[k] and k != position]
        if extra:
            print(f"object at {position}, {background} V: background pixels {extra} passed too")
    return count, failed


def run(folder, supply):
    table = read_table(Path(folder) / "calibration.dat")
    _, done = report_state(table, supply)
    print(f"dark_no_object = {dark_no_object(table, supply, done)}")
    for index, (label, background) in enumerate(BACKGROUNDS):
        count, failed = object_rows(table, supply, index * PIXELS, background)
        print(f"objects at {background} V failed at positions {failed or 'none'}")
        print(f"objects_{label} = {count}")
