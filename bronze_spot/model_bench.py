"""Model bench: block runs at one corner, the model built from them, and the model against the transistors."""

import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from bronze_spot import model
from bronze_spot.command import environment, ngspice
from bronze_spot.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

CHECK_CODES = (model.MATCHED_CODE, 16)
CHECK_BACKGROUNDS = tuple(round(1.3 + 0.05 * step, 3) for step in range(19))
TABLE_BACKGROUNDS = tuple(round(1.3 + 0.1 * step, 2) for step in range(12))
SIGMA_BACKGROUNDS = (1.3, 1.5, 1.85, 2.2)
RAMP_STEP = 0.005
DARK = 1.3

# False-object draws, a row each
ROWS = 100_000
MISMATCH_SEED = 7
NOISE_SEED = 11

# Noise band: one pole at the comparator's 100 ns decision, down to a 10 ms frame
DECISION_POLE_HZ = 1 / (2 * math.pi * 100e-9)
FRAME_HZ = 100.0
SENSE_OHMS = 10e6

# WTA: the sink is 2.2 of the eight tails
SINK_FRACTION = 2.2 / 8
RUNNER_UPS = 7
WINNER_AMPS = 1.1e-6
# gm/I is read with cell 0 this far ahead of seven equal cells, near the lead that the bench needs
WTA_LEAD = 0.03

# DECKS

def supplies():
    return ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}"]


def codes_from_logic(prefix="code"):
    return [f"Vc{bit} {prefix}{bit} 0 0" for bit in range(5)]


def code_lines(code):
    lines = []
    for bit in range(5):
        lines += [f"let level = {(code >> bit) & 1}*logic", f"alter vc{bit} dc = $&level"]
    return lines


def deck(title, header, netlist, body, control, sparse=False):
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'circuits/channel.sp'}"]
    if sparse:
        # KLU breaks .noise, so this deck goes back to Sparse.
        lines.append(".option sparse")
    lines += body + [".csparam logic = {vddd}", ".control", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def filter_row_lines(joined):
    """The filter row; pixel 0's copy and unit apart on seven slices, or joined on one slice."""
    copy0, unit0 = ("node0", "node0") if joined else ("copy0", "unit0")
    nodes = " ".join("rest" if joined else f"node{k}" for k in range(1, 8))
    lines = [
        *supplies(),
        "Vpd pd 0 0",
        *codes_from_logic(),
        "Vbg bg 0 1.5",
        "Vramp pixel bg 0",
        # The 10 kOhm sources of the benches; without them the first operating point
        # needs a transient at tt.
        "Rin0 pixel vin0 10k",
        *[f"Rin{k} bg vin{k} 10k" for k in range(1, 8)],
        f"Xrow vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 pd code0 code1 code2 code3 code4",
        f"+ {copy0} {nodes} {unit0} {nodes} vbn pdh vdda vddd 0 filter_row",
    ]
    pixels = (0,) if joined else range(1, 8)
    lines += [f"Xslice{k} vin{k} node{k} vcom objh{k} winh{k} shareh{k} vbn pdh vdda 0 slice" for k in pixels]
    lines += [f"XCnode{k} node{k} 0 cparasitic c=8f" for k in pixels]
    return lines


def transistor_deck(header, netlist):
    body = filter_row_lines(joined=False) + ["Vcopy copy0 0 1.5", "Vunit unit0 0 1.5"]
    control = [
        "op",
        "let hold = v(node1)",
        "let bank = v(xrow.bank)",
        "let rep = v(xrow.rep)",
        "wrdata levels.dat hold bank rep",
        "alter vcopy dc = $&hold",
        "alter vunit dc = $&hold",
        "setplot const",
    ]
    for code in CHECK_CODES:
        span = 0.012 * code + 0.12
        control += code_lines(code) + [
            f"dc Vramp 0 {span:.3f} {RAMP_STEP} Vbg {CHECK_BACKGROUNDS[0]} {CHECK_BACKGROUNDS[-1]} 0.05",
            "let surplus = i(vcopy) + i(vunit)",
            "let background = v(bg)",
            f"wrdata switch{code}.dat background surplus",
            "setplot const",
        ]
    return body, control


def vtoi_deck(levels):
    body = [
        *supplies(),
        "Vpd pd 0 0",
        "Xup pd pdh pdbh vddd vdda 0 level_up",
        "Xbias vdda 0 pdh pdbh vbn vcn vcp bias",
        "Vin vin 0 1.8",
        f"Vbank bank 0 {levels['bank']:.6f}",
        f"Vcmp cmp 0 {levels['hold']:.6f}",
        f"Vrep rep 0 {levels['rep']:.6f}",
        "Xvtoi vin bank cmp rep vcp pdbh vdda 0 vtoi",
    ]
    devices = ["xmin", "xmp0", "xmp1", "xmp2", "xmp3"]
    saved = []
    for name in devices:
        kind = "nmos" if name == "xmin" else "pmos"
        saved += [f"@n.xvtoi.{name}.nsg13_hv_{kind}[gm]", f"@n.xvtoi.{name}.nsg13_hv_{kind}[ids]"]
    control = [
        "save i(vbank) i(vcmp) i(vrep) " + " ".join(saved),
        "dc Vin 1.25 3.0 0.01",
        "let cmp = i(vcmp)",
        "let bank = i(vbank)",
        "let rep = i(vrep)",
    ]
    names = ["cmp", "bank", "rep"]
    for name in devices:
        kind = "nmos" if name == "xmin" else "pmos"
        control.append(f"let gm_{name} = @n.xvtoi.{name}.nsg13_hv_{kind}[gm]/@n.xvtoi.{name}.nsg13_hv_{kind}[ids]")
        names.append(f"gm_{name}")
    control.append("wrdata vtoi.dat " + " ".join(names))
    return body, control


def average_deck(levels, sums, replica_ratio):
    units = " ".join(f"u{k}" for k in range(1, 8))
    body = [
        *supplies(),
        "Vpd pd 0 0",
        *codes_from_logic(),
        "Xup pd pdh pdbh vddd vdda 0 level_up",
        *[f"Xup{bit} code{bit} ch{bit} chb{bit} vddd vdda 0 level_up" for bit in range(5)],
        "Xbias vdda 0 pdh pdbh vbn vcn vcp bias",
        # The copies' sum and the replica's half copies, as the vtoi run measured them
        "Isum vdda sum dc 60u",
        "Vsum sum bank 0",
        f"Frep vdda rep Vsum {replica_ratio:.6f}",
        f"Xaverage u0 {units} bank rep epsb vcn pdh pdbh vdda 0 average",
        "Xdac ch0 ch1 ch2 ch3 ch4 epsb dac pdbh vdda 0 eps_dac",
        "Vdac dac bank 0",
        f"Vu0 u0 0 {levels['hold']:.6f}",
        *[f"Vu{k} u{k} 0 {levels['hold']:.6f}" for k in range(1, 8)],
    ]
    gm = ("@n.xaverage.xmu0.nsg13_hv_nmos[gm]/@n.xaverage.xmu0.nsg13_hv_nmos[ids]",
          "@n.xaverage.xmd.nsg13_hv_pmos[gm]/@n.xaverage.xmd.nsg13_hv_pmos[ids]")
    control = []
    for code in range(model.CODES):
        control += code_lines(code) + [
            "save i(vsum) i(vu0) i(vdac) " + " ".join(part.split("/")[0] + " " + part.split("/")[1] for part in gm),
            f"dc Isum {sums[0]:.6e} {sums[1]:.6e} {sums[2]:.6e}",
            "let sum = i(vsum)",
            "let unit = -i(vu0)",
            "let dac = i(vdac)",
            f"let gm_unit = {gm[0]}",
            f"let gm_diode = {gm[1]}",
            f"wrdata average{code}.dat sum unit dac gm_unit gm_diode",
            "setplot const",
        ]
    return body, control


def noise_deck(background, point, hold, record):
    """Pixel 0 at its switching point, its node sensed through a large resistor to the hold level.

    The other pixels' outputs go to one source at the hold level, so no balanced node is left to float.
    """
    body = filter_row_lines(joined=True) + [
        f"Rsense node0 held {SENSE_OHMS:g}",
        f"Vheld held 0 {hold:.6f}",
        f"Vrest rest 0 {hold:.6f}",
    ]
    body = [line.replace("Vbg bg 0 1.5", f"Vbg bg 0 {background:.4f}")
                .replace("Vramp pixel bg 0", f"Vramp pixel bg {point - background:.6f} ac 1") for line in body]
    control = code_lines(model.MATCHED_CODE) + [
        "noise v(node0) Vramp dec 20 10 1g",
        "setplot noise1",
        "let density = inoise_spectrum",
        f"wrdata {record} density",
    ]
    return body, control


def resistor_noise_deck():
    body = ["Ibias 0 a dc 10u ac 1", "XR a 0 0 rppd w=1u l=385u"]
    control = ["op", "let volts = v(a)", "wrdata resistor_op.dat volts", "noise v(a) Ibias dec 10 1meg 10meg",
               "setplot noise1", "let density = onoise_spectrum", "wrdata resistor_noise.dat density"]
    return body, control


def wta_deck():
    body = [
        *supplies(),
        "Vpd pd 0 0",
        "Xup pd pdh pdbh vddd vdda 0 level_up",
        "Xbias vdda 0 pdh pdbh vbn vcn vcp bias",
        # The cell is drawn inside the slice, so its devices come from the schematic.
        f".include {ROOT / 'circuits/wta_cell.sp'}",
        "Vlevel level 0 1.85",
        "Vlead lead 0 0",
        "Bwin vin0 0 v = v(level) + v(lead)",
        # The gating switches are closed, so each cell's source is on the common node.
        *[f"Xcell{k} {'vin0' if k == 0 else 'level'} vcom vcom win{k} share{k} vbn pdh vdda 0 wta_cell"
          for k in range(8)],
    ]
    devices = ("xmin", "xmload", "xmcopy", "xmsink", "xmtail")
    saved = []
    lets = []
    for name in devices:
        kind = "pmos" if name in ("xmload", "xmcopy") else "nmos"
        gm = f"@n.xcell0.{name}.nsg13_hv_{kind}[gm]"
        ids = f"@n.xcell0.{name}.nsg13_hv_{kind}[ids]"
        saved += [gm, ids]
        lets.append(f"let gm_{name} = {gm}/{ids}")
    control = ["save " + " ".join(saved), "dc Vlead -0.05 0.15 0.005", *lets,
               "wrdata wta.dat " + " ".join(f"gm_{name}" for name in devices)]
    return body, control


# RUN

def solver_of(log, name, wanted):
    if f"Using {wanted}" not in log:
        raise MeasureError(f"the {name} deck did not factor with {wanted}")


def read_levels(path):
    table = read_single(path)
    return {name: float(table[name][0]) for name in ("hold", "bank", "rep")}


def read_single(path):
    """A wrdata file of one row, where the scale is not a sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines where a header and one row were expected")
    names = lines[0].split()
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(values) != len(names):
        raise MeasureError(f"{path}: {len(values)} fields, {len(names)} names")
    return {name: np.array([value]) for name, value in zip(names, values)}


def switching_points(path, backgrounds):
    """Pixel 0's switching point at each background of a nested sweep, from the held currents.

    Each background is one block of the ramp, in which the copy's surplus over the unit must
    rise through zero exactly once; the crossing is interpolated linearly.
    """
    table = read_table(path, increasing=False)
    background = table["background"]
    ramp = table["v-sweep"]
    surplus = table["surplus"]
    starts = np.nonzero(np.diff(ramp) < 0)[0] + 1
    blocks = np.split(np.arange(ramp.size), starts)
    if len(blocks) != len(backgrounds):
        raise MeasureError(f"{path}: {len(blocks)} backgrounds, {len(backgrounds)} expected")
    points = {}
    for indices, level in zip(blocks, backgrounds):
        if abs(background[indices[0]] - level) > 1e-6:
            raise MeasureError(f"{path}: block at {background[indices[0]]:.3f} V, {level:.3f} V expected")
        part = surplus[indices]
        if np.any(np.diff(part) <= 0) or part[0] >= 0 or part[-1] <= 0:
            raise MeasureError(f"{path}: the surplus at {level:.2f} V does not rise once through zero")
        offset = float(np.interp(0.0, part, ramp[indices]))
        points[round(level, 3)] = level + offset
    return points


def read_average(folder):
    """Unit output and DAC current against the bank sum, for every code; the sums must agree."""
    units, dacs = [], []
    sums = gm_unit = gm_diode = None
    for code in range(model.CODES):
        table = read_table(Path(folder) / f"average{code}.dat")
        if sums is None:
            sums = table["sum"]
        if table["sum"].size != sums.size or np.max(np.abs(table["sum"] - sums)) > 1e-6 * sums[-1]:
            raise MeasureError(f"average{code}.dat: the bank sum differs from code 0's")
        units.append(table["unit"])
        dacs.append(table["dac"])
        if code == 0:
            gm_unit, gm_diode = table["gm_unit"], table["gm_diode"]
    return {"sum": sums, "unit": np.array(units), "dac": np.array(dacs)}, gm_unit, gm_diode


def read_noise(path):
    table = read_table(path)
    return table["frequency"], table["density"]


# PARAMETERS

def sigmas_at(background, vtoi, gm_unit, gm_diode, sums, filter_, sizes, kit):
    """Relative sigmas of each device group at one background, uniform row."""
    index = lambda wave: float(np.interp(background, vtoi["vin"], wave))
    nmos = lambda size: model.device_sigma(kit["nmos_delvto"], kit["nmos_factuo"], *size)
    pmos = lambda size: model.device_sigma(kit["pmos_delvto"], kit["pmos_factuo"], *size)
    total = pixel_sum(filter_, background)
    gm_over_id_unit = float(np.interp(total, sums, gm_unit))
    gm_over_id_diode = float(np.interp(total, sums, gm_diode))

    delvto, factuo = nmos(sizes["vtoi"]["xmin"])
    input_v = math.hypot(delvto, factuo / index(vtoi["gm_xmin"]))
    width, length = sizes["vtoi"]["xr"]
    resistor = kit["rppd_rsh"] / math.sqrt(width * length)
    diode = model.current_error_sigma(index(vtoi["gm_xmp0"]), *pmos(sizes["vtoi"]["xmp0"]))
    copy = model.current_error_sigma(index(vtoi["gm_xmp2"]), *pmos(sizes["vtoi"]["xmp2"]))
    unit = model.current_error_sigma(gm_over_id_unit, *nmos(sizes["average"]["xmu0"]))
    bits = [model.current_error_sigma(gm_over_id_diode, *pmos(sizes["eps_dac"][f"xms{bit}"])) for bit in range(5)]
    reference = model.current_error_sigma(gm_over_id_diode, *pmos(sizes["average"]["xmd"]))
    dac = math.hypot(max(bits), reference)
    return {"input_v": input_v, "resistor": resistor, "diode": diode, "copy": copy, "unit": unit, "dac": dac}


def pixel_sum(filter_, background):
    return model.PIXELS * float(filter_.current(filter_.bank, np.array(background)))


def kit_mismatch():
    mos = (KIT_MODELS / "sg13g2_moshv_mismatch.lib").read_text()
    resistors = (KIT_MODELS / "resistors_mod_mismatch.lib").read_text()
    rsh = resistors.split(".subckt rppd", 1)
    if len(rsh) != 2:
        raise MeasureError("the kit's resistor library has no rppd")
    return {
        "nmos_delvto": model.kit_parameter(mos, "sg13g2_hv_nmos_delvto_mm"),
        "nmos_factuo": model.kit_parameter(mos, "sg13g2_hv_nmos_factuo_mm"),
        "pmos_delvto": model.kit_parameter(mos, "sg13g2_hv_pmos_delvto_mm"),
        "pmos_factuo": model.kit_parameter(mos, "sg13g2_hv_pmos_factuo_mm"),
        # smm_rsh is in percent, for one square micrometre
        "rppd_rsh": model.kit_parameter(rsh[1], "smm_rsh") / 100,
    }


# BENCH

def run(folder, header, netlist):
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    sizes = {name: model.device_sizes(netlist_text, name) for name in ("vtoi", "average", "eps_dac")}
    kit = kit_mismatch()
    def write(name, title, parts, sparse=False):
        return ngspice(folder, name, deck(title, header, netlist, parts[0], parts[1], sparse))

    # Transistor switching points, and the levels that the block runs hold
    log = write("switch", "* model: pixel 0's switching point on transistors", transistor_deck(header, netlist))
    solver_of(log, "switch", "KLU")
    levels = read_levels(folder / "levels.dat")
    transistor = {code: switching_points(folder / f"switch{code}.dat", CHECK_BACKGROUNDS) for code in CHECK_CODES}

    # Block runs
    log = write("vtoi", "* model: vtoi transfer and mirror copies", vtoi_deck(levels))
    solver_of(log, "vtoi", "KLU")
    vtoi_table = read_table(folder / "vtoi.dat")
    vtoi = {"vin": vtoi_table["v-sweep"], **{name: vtoi_table[name] for name in vtoi_table if name != "v-sweep"}}
    replica_ratio = float(np.mean(vtoi["rep"] / vtoi["bank"]))
    low = model.PIXELS * float(np.interp(1.26, vtoi["vin"], vtoi["bank"]))
    high = model.PIXELS * float(np.interp(2.99, vtoi["vin"], vtoi["bank"]))
    step = (high - low) / 120
    log = write("average", "* model: unit output and epsilon current against the bank sum",
                average_deck(levels, (low, low + 120 * step, step), replica_ratio))
    solver_of(log, "average", "KLU")
    average, gm_unit, gm_diode = read_average(folder)
    sums = average["sum"]
    filter_ = model.Filter(vtoi, average)

    # Model against transistors
    rows = []
    for code in CHECK_CODES:
        for background in CHECK_BACKGROUNDS:
            modelled = filter_.switching_point(background, code)
            measured = transistor[code][round(background, 3)]
            rows.append((background, code, modelled, measured))

    # Noise, Sparse
    noise = []
    for index, background in enumerate((DARK, 2.2)):
        point = filter_.switching_point(background, model.MATCHED_CODE)
        log = write(f"noise{index}", f"* model: input-referred noise of pixel 0's node at {background} V",
                    noise_deck(background, point, levels["hold"], f"noise{index}.dat"), sparse=True)
        solver_of(log, f"noise{index}", "SPARSE")
        noise.append(model.integrated_noise(*read_noise(folder / f"noise{index}.dat"), DECISION_POLE_HZ, FRAME_HZ))
    log = write("resistor", "* model: rppd thermal noise", resistor_noise_deck(), sparse=True)
    solver_of(log, "resistor", "SPARSE")
    resistor_volts = read_single(folder / "resistor_op.dat")["volts"][0]
    frequency, density = read_noise(folder / "resistor_noise.dat")
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    resistor_ratio = float(density[-1]) / model.thermal_density(resistor_volts / 10e-6, kelvin)
    if not 0.8 < resistor_ratio < 1.25:
        raise MeasureError(f"rppd gives {resistor_ratio:.2f} of its thermal noise at 10 MHz, so .noise misses it")

    # Mismatch and false objects
    sigma_table = {}
    for background in sorted(set(TABLE_BACKGROUNDS) | set(SIGMA_BACKGROUNDS)):
        sigmas = sigmas_at(background, vtoi, gm_unit, gm_diode, sums, filter_, sizes, kit)
        mismatch = model.Mismatch(sigmas, 20_000, MISMATCH_SEED)
        sigma_table[background] = {"all": model.threshold_errors(filter_, mismatch, background, model.MATCHED_CODE).std()}
        if background in SIGMA_BACKGROUNDS:
            for group in model.GROUPS:
                errors = model.threshold_errors(filter_, mismatch, background, model.MATCHED_CODE, (group,))
                sigma_table[background][group] = errors.std()
    dark_sigmas = sigmas_at(DARK, vtoi, gm_unit, gm_diode, sums, filter_, sizes, kit)
    rate, codes = model.false_object_rate(filter_, model.Mismatch(dark_sigmas, ROWS, MISMATCH_SEED), DARK,
                                          noise[0], NOISE_SEED)

    # WTA
    log = write("wta", "* model: WTA cell operating points", wta_deck())
    solver_of(log, "wta", "KLU")
    wta_table = read_table(folder / "wta.dat")
    lead_index = int(np.argmin(np.abs(wta_table["v-sweep"] - WTA_LEAD)))
    slope_volts = 1 / float(wta_table["gm_xmin"][lead_index])
    wta_sizes = model.device_sizes((ROOT / "circuits/wta_cell.sp").read_text(), "wta_cell")
    nmos = lambda size: model.device_sigma(kit["nmos_delvto"], kit["nmos_factuo"], *size)
    pmos = lambda size: model.device_sigma(kit["pmos_delvto"], kit["pmos_factuo"], *size)
    delvto, factuo = nmos(wta_sizes["xmin"])
    relative = math.sqrt(sum(model.current_error_sigma(float(wta_table[f"gm_{name}"][lead_index]), *sizer(wta_sizes[name])) ** 2
                             for name, sizer in (("xmload", pmos), ("xmcopy", pmos), ("xmsink", nmos))))
    wta_offset = math.hypot(math.hypot(delvto, factuo * slope_volts), relative * slope_volts)
    lead = model.wta_lead(slope_volts, SINK_FRACTION, RUNNER_UPS, wta_offset)
    wta_noise = model.shot_noise_volts(WINNER_AMPS, slope_volts, DECISION_POLE_HZ)

    return {
        "rows": rows, "filter": filter_, "levels": levels, "noise": noise, "resistor_ratio": resistor_ratio,
        "sigma_table": sigma_table, "rate": rate, "codes": codes, "wta_offset": wta_offset, "lead": lead,
        "slope_volts": slope_volts, "wta_noise": wta_noise, "transistor": transistor,
    }


def worst_error(rows):
    """Largest |model - transistor| over the compared points, and the point that sets it."""
    if not rows:
        raise MeasureError("no point compared")
    return max(rows, key=lambda row: abs(row[2] - row[3]))


def write_records(folder, result, corner):
    folder = Path(folder)
    with open(folder / "model_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["background_v", "code", "model_mv", "transistor_mv"])
        for background, code, modelled, measured in result["rows"]:
            writer.writerow([f"{background:.3f}", code, f"{(modelled - background) * 1e3:.3f}",
                             f"{(measured - background) * 1e3:.3f}"])
    # Against the row average, as the epsilon bench measures it: a pixel at V_0 among seven
    # at V_b stands (V_0 - V_b) 7/8 above the mean.
    share = (model.PIXELS - 1) / model.PIXELS
    filter_ = result["filter"]
    record = {
        "corner": corner,
        "source": f"model, parameters from block runs at {corner}",
        "reference": "epsilon and threshold error are measured from the row average",
        "noise": "comparator noise is an estimate from .noise, WTA noise from the input device's shot noise",
        "backgrounds_v": list(TABLE_BACKGROUNDS),
        "epsilon_mv": [[round(share * filter_.epsilon(background, code) * 1e3, 4) for background in TABLE_BACKGROUNDS]
                       for code in range(model.CODES)],
        "threshold_sigma_mv": [round(share * result["sigma_table"][background]["all"] * 1e3, 4)
                               for background in TABLE_BACKGROUNDS],
        "comparator_noise_mv": round(share * result["noise"][0] * 1e3, 4),
        "wta_offset_sigma_mv": round(result["wta_offset"] * 1e3, 4),
        "wta_noise_mv": round(result["wta_noise"] * 1e3, 4),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


def report(result, corner):
    print(f"Model at {corner}, parameters from block runs at {corner}. Noise is an estimate from .noise,")
    print("since ngspice has no periodic noise analysis and its devices are silent in transient.")
    print()
    print("| background V | code | model mV | transistors mV | difference mV |")
    print("|---|---|---|---|---|")
    for background, code, modelled, measured in result["rows"]:
        print(f"| {background:.2f} | {code} | {(modelled - background) * 1e3:.2f} | {(measured - background) * 1e3:.2f} | "
              f"{(modelled - measured) * 1e3:+.2f} |")
    print()
    print(f"One sigma of a pixel's threshold error at code {model.MATCHED_CODE}, by device group, mV:")
    print("| background V | " + " | ".join(model.GROUPS) + " | all |")
    print("|---|" + "---|" * (len(model.GROUPS) + 1))
    for background in SIGMA_BACKGROUNDS:
        entry = result["sigma_table"][background]
        print(f"| {background:.2f} | " + " | ".join(f"{entry[group] * 1e3:.2f}" for group in model.GROUPS)
              + f" | {entry['all'] * 1e3:.2f} |")
    print()
    print(f"Input-referred noise (estimate from .noise, {FRAME_HZ:g} Hz to a pole at "
          f"{DECISION_POLE_HZ / 1e6:.2f} MHz): {result['noise'][0] * 1e3:.3f} mV rms at {DARK} V, "
          f"{result['noise'][1] * 1e3:.3f} mV rms at 2.2 V.")
    print(f"rppd thermal noise at 10 MHz: {result['resistor_ratio']:.3f} of 4kTR.")
    counts = np.bincount(result["codes"], minlength=model.CODES)
    used = ", ".join(f"{code}: {count}" for code, count in enumerate(counts) if count)
    print(f"Codes in use over {ROWS} rows: {used}.")
    print(f"WTA: n U_T {result['slope_volts'] * 1e3:.1f} mV, offset sigma {result['wta_offset'] * 1e3:.2f} mV, "
          f"noise {result['wta_noise'] * 1e3:.3f} mV rms (estimate from shot noise, not .noise).")
    print()


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        corner = environment("SIGNOFF_CORNER")
        result = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        worst = worst_error(result["rows"])
        write_records(folder, result, corner)
        report(result, corner)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"switch_error_mv = {abs(worst[2] - worst[3]) * 1e3:.3f}")
    print(f"false_object_rate = {result['rate']:.3g}")
    print(f"false_object_rows = {ROWS}")
    print(f"false_object_count = {round(result['rate'] * ROWS)}")
    print(f"wta_lead_mv = {result['lead'] * 1e3:.2f}")
    print(f"noise_estimate_mv = {max(result['noise']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
