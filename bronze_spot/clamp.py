"""Phase margin of the comparator's node clamp, with the loop opened at the follower gates."""

import sys
from pathlib import Path

import numpy as np

from bronze_spot.command import environment, ngspice
from bronze_spot.measure import MeasureError, read_table

COMPARATOR = Path("circuits/comparator.sp")
GATE_SWITCH = Path("circuits/gate_switch.sp")
TARGETS_NA = (-2000, -500, -100, -20, -5, 0, 5, 20, 100, 500, 2000)
BACKGROUND = 1.85
CODE = 16
# The WTA cells are left out, so the gate switch's terminals stand at a common-node level.
SWITCH_LEVEL = 1.2
SWEEP_BELOW = 0.5
SWEEP_ABOVE = 0.8
SWEEP_STEP = 0.002
AC_SWEEP = "dec 20 10 10g"
PIXELS = 8
OPENED_PORTS = ("amp", "amp_follower", "follower_drain_n", "follower_drain_p")

# Both injections sit at amp's connection to the follower gates, and neither moves the operating point.
LOOP_BREAK = (
    "Vinject amp amp_follower dc 0 ac 0",
    "Iinject 0 amp_follower dc 0 ac 0",
)
AMMETERS = (
    "Vsense_n vdda follower_drain_n 0",
    "Vsense_p follower_drain_p 0 0",
)


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def words_of(line):
    return line.split("$", 1)[0].split()


def subcircuits(text):
    """Every .subckt in a netlist, by lower-case name, as its logical lines from header to .ends."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = words_of(line)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                found[current[0]] = current[1]
                current = None
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return found


def element_nodes(words):
    """Nodes of one element line: an X line's words between its name and its subcircuit, or R, C, V, I's two."""
    plain = [word for word in words if "=" not in word]
    letter = plain[0][0].upper()
    if letter == "X":
        return plain[1:-1]
    if letter in "RCVIL":
        return plain[1:3]
    if letter == "M":
        return plain[1:5]
    raise MeasureError(f"element {plain[0]} of an unknown kind")


def inner_nets(lines):
    """Nets of a subcircuit that are not its ports."""
    header = [word for word in words_of(lines[0]) if "=" not in word]
    ports = {port.lower() for port in header[2:]}
    nets = []
    for line in lines[1:-1]:
        words = words_of(line)
        if not words or words[0].startswith((".", "*")):
            continue
        for net in element_nodes(words):
            net = net.lower()
            if net not in ports and net != "0" and net not in nets:
                nets.append(net)
    return nets


def opened_comparator(text):
    """The comparator with its followers' gates on amp_follower and their drains on ammeter ports."""
    found = subcircuits(text)
    if "comparator" not in found:
        raise MeasureError("no subcircuit comparator")
    lines = found["comparator"]
    header = words_of(lines[0])
    if any(port in header for port in OPENED_PORTS):
        raise MeasureError("the comparator already has a port named like the opened loop's")
    followers = {}
    body = []
    for line in lines[1:]:
        words = words_of(line)
        is_follower = (len(words) >= 6 and words[0][0] in "Xx" and words[2] == "amp" and words[3] == "node"
                       and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"))
        if is_follower:
            kind = "n" if words[5] == "sg13_hv_nmos" else "p"
            if kind in followers:
                raise MeasureError(f"two {kind}MOS followers from amp onto node: {followers[kind]} and {words[0]}")
            followers[kind] = words[0]
            comment = line.split("$", 1)[1].strip() if "$" in line else ""
            line = " ".join([words[0], f"follower_drain_{kind}", "amp_follower", *words[3:]])
            line += f"  $ {comment}" if comment else ""
        body.append(line)
    missing = [kind for kind in "np" if kind not in followers]
    if missing:
        raise MeasureError(f"no {' or '.join(k + 'MOS' for k in missing)} follower from amp onto node in the comparator")
    return "\n".join([" ".join([header[0], "comparator_open", *header[2:], *OPENED_PORTS]), *body]) + "\n"


def code_levels(code):
    return " ".join("vdda" if (code >> bit) & 1 else "0" for bit in range(5))


def channel():
    """Node 0 of the channel with its mirrors, bias, average and epsilon, and its comparator opened."""
    k = range(PIXELS)
    nodes = " ".join(f"node{i}" for i in k)
    lines = [
        "* SUPPLIES",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "",
        "* PIXELS",
        "Vpixel vin0 0 dc {pixel}",
        "Vbackground vin_background 0 dc {background}",
        f"Vswitch switch_level 0 dc {SWITCH_LEVEL}",
        "",
        "* BIAS, V-TO-I, AVERAGE AND EPSILON",
        "Xbias vdda 0 0 vdda vbn vcn vcp bias",
        *(f"Xvtoi{i} {'vin0' if i == 0 else 'vin_background'} bank node{i} rep vcp vdda vdda 0 vtoi" for i in k),
        f"Xaverage {nodes} bank rep epsb vcn 0 vdda vdda 0 average",
        f"Xdac {code_levels(CODE)} epsb bank vdda vdda 0 eps_dac",
        "",
        "* COMPARATOR 0 AND ITS NEXT STAGES",
        "Xcomparator node0 obj objb vbn 0 vdda 0 amp amp_follower follower_drain_n follower_drain_p comparator_open",
        "Xswitch switch_level switch_level obj objb vbn vdda 0 gate_switch",
        "Xor obj 0 0 0 0 0 0 0 any vdda 0 or8",
        "Xdown_obj obj obj_logic vddd 0 level_down",
        "Xdown_any any any_logic vddd 0 level_down",
        "",
        "* WIRE LOADS AS IN THE CHANNEL",
        *(f"XCnode{i} node{i} 0 cparasitic c=15f" for i in k),
        "XCobj obj 0 cparasitic c=10f",
        "XCbank bank 0 cparasitic c=40f",
        "XCrep rep 0 cparasitic c=30f",
        "XCepsb epsb 0 cparasitic c=20f",
        "XCvbn vbn 0 cparasitic c=100f",
        "XCvcn vcn 0 cparasitic c=60f",
        "XCvcp vcp 0 cparasitic c=60f",
        "XCany any 0 cparasitic c=20f",
        "",
        "* LOOP BREAK AND AMMETERS",
        *LOOP_BREAK,
        *AMMETERS,
    ]
    return "\n".join(lines) + "\n"


def saved_nets(top, definitions):
    """Top-level nets and the inner nets of each instance, as ngspice names them."""
    nets = []
    for line in logical_lines(top):
        words = words_of(line)
        if not words or words[0].startswith((".", "*")):
            continue
        for net in element_nodes(words):
            if net.lower() != "0" and net.lower() not in nets:
                nets.append(net.lower())
        if words[0][0] in "Xx":
            model = [word for word in words if "=" not in word][-1].lower()
            if model in definitions:
                nets += [f"{words[0].lower()}.{net}" for net in inner_nets(definitions[model])]
    return nets


def control_block(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def deck(title, header, netlist, opened, pixel, background, top_lines, control):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        opened,
        f".param pixel={pixel:.6f} background={background}",
        channel(),
        *top_lines,
        ".option klu",
        *control_block(control),
    ]) + "\n"


def map_control(background, nets):
    return [
        "save " + " ".join(f"v({net})" for net in nets) + " i(vsense_n) i(vsense_p)",
        f"dc Vpixel {background - SWEEP_BELOW:.4f} {background + SWEEP_ABOVE:.4f} {SWEEP_STEP}",
        "let sourced = i(vsense_n)",
        "let sunk = i(vsense_p)",
        "wrdata map.dat sourced sunk " + " ".join(f"v({net})" for net in nets),
    ]


def point_control(index):
    return [
        "op",
        "let sourced = i(vsense_n)",
        "let sunk = i(vsense_p)",
        f"wrdata op{index}.dat sourced sunk v(vin0) v(node0) v(amp)",
        *ac_control(index),
    ]


def ac_control(index):
    return [
        "alter Vinject acmag = 1",
        "alter Iinject acmag = 0",
        f"ac {AC_SWEEP}",
        "let returned_re = real(v(amp))",
        "let returned_im = imag(v(amp))",
        "let driven_re = real(v(amp_follower))",
        "let driven_im = imag(v(amp_follower))",
        f"wrdata voltage{index}.dat returned_re returned_im driven_re driven_im",
        "alter Vinject acmag = 0",
        "alter Iinject acmag = 1",
        f"ac {AC_SWEEP}",
        "let through_re = real(i(vinject))",
        "let through_im = imag(i(vinject))",
        f"wrdata current{index}.dat through_re through_im",
    ]


# MEASUREMENT

def loop_gain(returned, driven, through):
    """Return ratio from the voltage and the current injection at one point (Middlebrook's combination).

    returned and driven are the amp and follower-gate voltages with the voltage injected, and through
    is the current from amp into the follower gates with a unit current injected at the gates.
    """
    voltage_ratio = -returned / driven
    current_ratio = -through / (1 + through)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossings(frequency, gain):
    """Unity-gain crossings as (frequency, phase margin in degrees), or [] when |T| stays below 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("the loop gain needs at least two frequencies, one value each")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(frequency)):
        raise MeasureError("loop gain not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase from above zero")
    if np.any(gain == 0):
        raise MeasureError("loop gain of zero")
    level = np.log(np.abs(gain))
    if level[-1] >= 0:
        raise MeasureError(f"the loop gain is still 1 or more at {frequency[-1]:g} Hz, the end of the sweep")
    if np.all(level < 0):
        return []
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # Negative feedback starts at 0 deg, or near +-90 with a zero or a pole at the origin.
    if abs(phase[0]) > 95:
        raise MeasureError(f"the loop gain's phase is {phase[0]:.0f} deg at {frequency[0]:g} Hz, so the feedback is not negative")
    found = []
    log_frequency = np.log(frequency)
    for i in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        share = level[i] / (level[i] - level[i + 1])
        at = np.exp(log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        found.append((float(at), float(180 + phase[i] + share * (phase[i + 1] - phase[i]))))
    return found


def margin(frequency, gain):
    """Least phase margin over the crossings and its frequency, or None with no crossover."""
    found = crossings(frequency, gain)
    if not found:
        return None
    at, degrees = min(found, key=lambda crossing: crossing[1])
    return degrees, at


def worst(points):
    """The point of least phase margin among those that cross; None when none crosses."""
    crossing = [point for point in points if point["margin"] is not None]
    if not crossing:
        return None
    return min(crossing, key=lambda point: point["margin"][0])


def read_row(path):
    """The one row of an operating-point wrdata file, by column name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, one header and one row wanted")
    names, words = lines[0].split(), lines[1].split()
    if len(names) != len(words):
        raise MeasureError(f"{path}: {len(words)} fields, {len(names)} names")
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not all(np.isfinite(values)):
        raise MeasureError(f"{path}: value not finite")
    return dict(zip(names, values))


def field(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def complex_field(table, name):
    return field(table, f"{name}_re") + 1j * field(table, f"{name}_im")


def read_loop_gain(folder, index):
    """Frequency and loop gain from the two injections' files of one point."""
    voltage = read_table(Path(folder) / f"voltage{index}.dat")
    current = read_table(Path(folder) / f"current{index}.dat")
    frequency = field(voltage, "frequency")
    if not np.array_equal(frequency, field(current, "frequency")):
        raise MeasureError(f"point {index}: the two injections were swept at different frequencies")
    return frequency, loop_gain(complex_field(voltage, "returned"), complex_field(voltage, "driven"),
                                complex_field(current, "through"))


def read_point(folder, index):
    """Operating point and loop gain at one net current, from the files that its deck wrote."""
    operating = read_row(Path(folder) / f"op{index}.dat")
    frequency, gain = read_loop_gain(folder, index)
    return {
        "pixel": field(operating, "v(vin0)"),
        "net": field(operating, "sunk") - field(operating, "sourced"),
        "sourced": field(operating, "sourced"),
        "sunk": field(operating, "sunk"),
        "node": field(operating, "v(node0)"),
        "amp": field(operating, "v(amp)"),
        "margin": margin(frequency, gain),
    }


def operating_guesses(table, nets, targets_na):
    """Pixel voltage for each net node current, and every saved net's voltage there, from the DC sweep."""
    pixel = field(table, "v-sweep")
    net_current = field(table, "sunk") - field(table, "sourced")
    if np.any(np.diff(net_current) <= 0):
        raise MeasureError("the net node current does not rise with the pixel voltage over the sweep")
    wanted = np.array(targets_na, dtype=float) * 1e-9
    if wanted.min() < net_current[0] or wanted.max() > net_current[-1]:
        raise MeasureError(f"the sweep spans {net_current[0] * 1e9:.0f} to {net_current[-1] * 1e9:.0f} nA, "
                           "short of the currents wanted")
    columns = {net: field(table, f"v({net})") for net in nets}
    guesses = []
    for current in wanted:
        # The comparator flips within one sweep step, so the guess is the nearest point on the same side.
        # At zero net current amp sits inside that step, so every net is interpolated across it;
        # a guess from either side left gmin stepping without an operating point at ff MOS.
        if current == 0:
            voltages = {net: float(np.interp(0.0, net_current, wave)) for net, wave in columns.items()}
            guesses.append((float(np.interp(0.0, net_current, pixel)), voltages))
            continue
        same_side = np.nonzero(np.sign(net_current) == np.sign(current))[0]
        if same_side.size == 0:
            raise MeasureError(f"the sweep has no point on the side of {current * 1e9:g} nA")
        nearest = same_side[np.argmin(np.abs(net_current[same_side] - current))]
        voltages = {net: float(wave[nearest]) for net, wave in columns.items()}
        guesses.append((float(np.interp(current, net_current, pixel)), voltages))
    return guesses


# RUN

def measure(folder, header, netlist, comparator_text, switch_text):
    # The comparator and its gating switch are drawn inside the slice, so the
    # netlist holds neither and both come from their schematics.
    if "gate_switch" not in subcircuits(switch_text):
        raise MeasureError("no subcircuit gate_switch")
    opened = opened_comparator(comparator_text) + switch_text
    definitions = subcircuits(Path(netlist).read_text())
    definitions.update(subcircuits(opened))
    nets = saved_nets(channel(), definitions)

    ngspice(folder, "map", deck("* clamp: net node current against pixel 0", header, netlist, opened,
                                BACKGROUND, BACKGROUND, [], map_control(BACKGROUND, nets)))
    guesses = operating_guesses(read_table(Path(folder) / "map.dat"), nets, TARGETS_NA)

    # Each point gets its own deck, since ngspice takes .nodeset only from the netlist and the
    # opened comparator finds no operating point from scratch without gmin stepping.
    points = []
    for index, (pixel, voltages) in enumerate(guesses):
        nodesets = [f".nodeset v({net})={value:.6f}" for net, value in voltages.items()]
        ngspice(folder, f"point{index}", deck(f"* clamp: loop gain at net current {TARGETS_NA[index]} nA",
                                              header, netlist, opened, pixel, BACKGROUND, nodesets,
                                              point_control(index)))
        point = read_point(folder, index)
        check_current(point["net"], TARGETS_NA[index])
        points.append(point)
    return points


def check_current(net, target_na):
    """The operating point must carry the net current that its pixel voltage was chosen for."""
    if abs(net * 1e9 - target_na) > 0.1 * abs(target_na) + 2:
        raise MeasureError(f"the point meant for {target_na} nA carries {net * 1e9:.1f} nA")


def report(points):
    print(f"Pixel 0 against seven pixels at {BACKGROUND} V, code {CODE}. The net node current is the current")
    print("that the clamp carries, sunk by the PMOS follower less that sourced by the NMOS follower.")
    print("The loop is opened at amp's connection to the follower gates, with a voltage and a current")
    print("injection there, and the two are combined into the loop gain (Middlebrook, Tian).")
    print("phase_margin_deg is the least over the currents whose loop gain crosses 1, and at a current")
    print("with more than one crossing the least among them. A current whose loop gain never reaches 1")
    print("has no crossover, is listed as such, and is left out.")
    print()
    print("| net nA | pixel V | sourced nA | sunk nA | node V | amp V | margin deg | unity gain MHz |")
    print("|---|---|---|---|---|---|---|---|")
    for point in points:
        if point["margin"] is None:
            result = "no crossover | no crossover"
        else:
            result = f"{point['margin'][0]:.1f} | {point['margin'][1] / 1e6:.3g}"
        print(f"| {point['net'] * 1e9:.1f} | {point['pixel']:.4f} | {point['sourced'] * 1e9:.2f} | "
              f"{point['sunk'] * 1e9:.2f} | {point['node']:.4f} | {point['amp']:.3f} | {result} |")
    print()


def main():
    try:
        points = measure(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                         environment("SIGNOFF_NETLIST"), COMPARATOR.read_text(), GATE_SWITCH.read_text())
        report(points)
        least = worst(points)
        if least is None:
            raise MeasureError("no net current's loop gain crosses 1, so no phase margin was measured")
    except (MeasureError, OSError) as error:
        print(f"clamp: {error}", file=sys.stderr)
        return 1
    print(f"crossing_currents = {sum(point['margin'] is not None for point in points)}")
    print(f"worst_net_current_na = {least['net'] * 1e9:.1f}")
    print(f"unity_gain_mhz = {least['margin'][1] / 1e6:.4g}")
    print(f"phase_margin_deg = {least['margin'][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
