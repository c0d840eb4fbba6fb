"""Epsilon at the calibrated code against vdda, referred to the calibration supply."""

from bronze_spot.figures.epsilon import epsilon_mv, hold_levels, level_name, missing, read_log, records

CODE = 2
FULL_SCALE = 31
LEVELS = (1.3, 1.5, 2.2)


def figures(found, reference, code=CODE, levels=LEVELS):
    """found at the run's vdda, reference at the calibration supply (code and 31 at the dark level)."""
    dark = levels[0]
    missing(found, (code,), levels)
    missing(reference, (code, FULL_SCALE), (dark,))
    result = {}
    for level in levels:
        result[f"eps_{level_name(level)}_mv"] = epsilon_mv(found[(code, level)][0], level)
    dark_reference = epsilon_mv(reference[(code, dark)][0], dark)
    lsb = epsilon_mv(reference[(FULL_SCALE, dark)][0], dark) / FULL_SCALE
    result["eps_dark_reference_mv"] = dark_reference
    result["lsb_reference_mv"] = lsb
    result["dark_change_lsb"] = (result[f"eps_{level_name(dark)}_mv"] - dark_reference) / lsb
    return result


def run(folder, supply):
    text = read_log(folder)
    result = figures(records(text), records(text, "reference"))
    result["hold_v"], result["hold_reference_v"] = hold_levels(text, 2)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
