"""Row decisions after calibration, read from the logic's outputs."""

from pathlib import Path

from bronze_spot.measure import column, decision, read_table, row_correct, value_at

# name, time at which the outputs are read (s), expected winner, expected passed pixels
ROWS = [
    ("low_background", 21.4e-6, 4, None),
    ("high_background", 22.9e-6, 2, None),
    ("background_only", 24.4e-6, None, ()),
]
TIES = [
    ("two_pixel_tie", 25.9e-6, 3, (3, 5)),
    ("wide_tie", 27.4e-6, 2, (2, 3, 4, 5, 6)),
]
SPOT = ("bright_spot", 28.9e-6, 6, (6,))


def judge(table, supply, name, when, expected, expected_passed):
    observed = decision(table, when, supply)
    good = row_correct(observed, expected)
    if expected_passed is not None:
        good = good and observed["passed"] == [int(k in expected_passed) for k in range(len(observed["passed"]))]
    passed = "".join(str(bit) for bit in observed["passed"])
    print(f"row {name}: winner {observed['winner']}, no_object {observed['no_object']}, "
          f"passed {passed}, expected {expected}, {'right' if good else 'wrong'}")
    return int(good)


def run(folder, supply):
    table = read_table(Path(folder) / "channel.dat")
    correct = sum(judge(table, supply, *row) for row in ROWS)
    ties = sum(judge(table, supply, *row) for row in TIES)
    spot = judge(table, supply, *SPOT)

    # Headroom of the two cascodes at the 2.4 V pixel's comparator node
    time = column(table, "time")
    node = value_at(time, column(table, "xchannel.node6"), SPOT[1])
    print(f"spot_node_v = {node:.4g}")
    print(f"spot_pmos_cascode_vsd = {value_at(time, column(table, 'xchannel.xrow.xvtoi6.mid2'), SPOT[1]) - node:.4g}")
    print(f"spot_nmos_cascode_vds = {node - value_at(time, column(table, 'xchannel.xrow.xaverage.m6'), SPOT[1]):.4g}")

    done = time[column(table, "cal_done") > supply / 2]
    if done.size:
        print(f"cal_done_us = {done[0] * 1e6:.3f}")
    code = sum(round(value_at(time, column(table, f"code{bit}"), time[-1]) / supply) << bit for bit in range(5))
    print(f"code_in_use = {code}")
    print(f"rows_correct = {correct}")
    print(f"ties_correct = {ties}")
    print(f"spot_correct = {spot}")
