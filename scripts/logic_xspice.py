"""Write the synthesised channel logic as ngspice XSPICE digital primitives, bridged at its ports."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import logic_spice

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PREFIX = "sg13g2_"
PORT_SLEW_NS = 0.1   # edge at an input port, for the first estimate only
PORT_LOAD_FF = 5.0   # what an output port drives: one kit buffer's input and its wire
STEP_NS = 0.001      # XSPICE's least delay, taken by every primitive inside a cell
SLEW_SPAN = 0.6      # Liberty slews run from 20 % to 80 % of the swing

# CELL FUNCTIONS
# Gate for gate as in the kit's Verilog models, so that an unknown input
# resolves as it does there. "~PIN" is an inverted primitive input.
GATES = {
    "a21o": {"X": ("or", ("and", "A1", "A2"), "B1")},
    "a21oi": {"Y": ("nor", ("and", "A1", "A2"), "B1")},
    "a221oi": {"Y": ("nor", ("and", "A1", "A2"), ("and", "B1", "B2"), "C1")},
    "a22oi": {"Y": ("nor", ("and", "A1", "A2"), ("and", "B1", "B2"))},
    "and2": {"X": ("and", "A", "B")},
    "and3": {"X": ("and", "A", "B", "C")},
    "and4": {"X": ("and", "A", "B", "C", "D")},
    "buf": {"X": ("buf", "A")},
    "dlygate4sd1": {"X": ("buf", "A")},
    "dlygate4sd2": {"X": ("buf", "A")},
    "dlygate4sd3": {"X": ("buf", "A")},
    "inv": {"Y": ("inv", "A")},
    "nand2": {"Y": ("nand", "A", "B")},
    "nand2b": {"Y": ("nand", "~A_N", "B")},
    "nand3": {"Y": ("nand", "A", "B", "C")},
    "nand3b": {"Y": ("nand", "~A_N", "B", "C")},
    "nand4": {"Y": ("nand", "A", "B", "C", "D")},
    "nor2": {"Y": ("nor", "A", "B")},
    "nor2b": {"Y": ("nor", "A", "~B_N")},
    "nor3": {"Y": ("nor", "A", "B", "C")},
    "nor4": {"Y": ("nor", "A", "B", "C", "D")},
    "o21ai": {"Y": ("nand", ("or", "A1", "A2"), "B1")},
    "or2": {"X": ("or", "A", "B")},
    "or3": {"X": ("or", "A", "B", "C")},
    "or4": {"X": ("or", "A", "B", "C", "D")},
    "xnor2": {"Y": ("xnor", "A", "B")},
    "xor2": {"X": ("xor", "A", "B")},
    # The kit's mux primitive keeps a known output under an unknown select when
    # both data inputs agree, which the third product term reproduces.
    "mux2": {"X": ("or", ("and", "A0", "~S"), ("and", "A1", "S"), ("and", "A0", "A1"))},
}

# Flops and latches: data, clock or enable, active-low clear, outputs to d_dff or d_dlatch ports
FLOPS = {
    "dfrbpq": ("D", "CLK", "RESET_B", {"Q": "out"}),
    "dfrbp": ("D", "CLK", "RESET_B", {"Q": "out", "Q_N": "Nout"}),
}
LATCHES = {
    "dlhq": ("D", "GATE", None, {"Q": "out"}),
    "dlhrq": ("D", "GATE", "RESET_B", {"Q": "out"}),
    "dlhr": ("D", "GATE", "RESET_B", {"Q": "out", "Q_N": "Nout"}),
    "dllrq": ("D", "~GATE_N", "RESET_B", {"Q": "out"}),
    "dllr": ("D", "~GATE_N", "RESET_B", {"Q": "out", "Q_N": "Nout"}),
}
TIES = {"tiehi": ("L_HI", "d_pullup"), "tielo": ("L_LO", "d_pulldown")}
CLOCK_GATES = {"lgcp"}

PRIMITIVES = {"and": "d_and", "nand": "d_nand", "or": "d_or", "nor": "d_nor",
              "xor": "d_xor", "xnor": "d_xnor", "buf": "d_buffer", "inv": "d_inverter"}


# LIBERTY
TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


def liberty_cells(path, wanted):
    """Pins, capacitances and delay tables of the wanted cells, read from a Liberty file."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        if match.group(1) in wanted:
            depth = 1
            for brace in re.compile(r"[{}]").finditer(text, match.end()):
                depth += 1 if brace.group() == "{" else -1
                if depth == 0:
                    break
            if depth:
                raise ValueError(f"{path}: cell {match.group(1)} is not closed")
            group, _ = parse_group(TOKEN.findall(text[match.end():brace.end()]), 0)
            cells[match.group(1)] = group
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise ValueError(f"{path} has no cell {', '.join(missing)}")
    return cells


def parse_group(tokens, index):
    """One group body up to its closing brace: attributes and subgroups."""
    group = {"attributes": {}, "groups": []}
    while index < len(tokens):
        name = tokens[index]
        if name == "}":
            return group, index + 1
        if tokens[index + 1] == ":":
            end = tokens.index(";", index + 2)
            group["attributes"][name] = " ".join(tokens[index + 2:end]).strip('"')
            index = end + 1
            continue
        if tokens[index + 1] != "(":
            raise ValueError(f"Liberty syntax near {' '.join(tokens[index:index + 5])}")
        end = tokens.index(")", index + 2)
        arguments = [word.strip('"') for word in tokens[index + 2:end] if word != ","]
        if tokens[end + 1] == "{":
            child, index = parse_group(tokens, end + 2)
            child["kind"], child["arguments"] = name, arguments
            group["groups"].append(child)
        else:
            group["attributes"][name] = arguments
            index = end + 2 if tokens[end + 1] == ";" else end + 1
    raise ValueError("Liberty group is not closed")


def numbers(words):
    return [float(value) for word in words for value in word.split(",") if value.strip()]


def lookup(table, slew, load):
    """Bilinear look-up in a delay table, linear beyond its edges."""
    slews = numbers(table["attributes"]["index_1"])
    loads = numbers(table["attributes"]["index_2"])
    values = numbers(table["attributes"]["values"])
    if len(values) != len(slews) * len(loads):
        raise ValueError("Liberty table does not match its indices")

    def bracket(axis, x):
        i = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= x) - 1))
        return i, (x - axis[i]) / (axis[i + 1] - axis[i])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    row = lambda k: values[k * len(loads) + j] * (1 - v) + values[k * len(loads) + j + 1] * v
    return row(i) * (1 - u) + row(i + 1) * u


class Cell:
    """The Liberty view of one kit cell: pin capacitances and timing arcs."""

    def __init__(self, name, group):
        self.name = name
        self.capacitance, self.arcs = {}, {}
        for pin in group["groups"]:
            if pin["kind"] != "pin":
                continue
            name = pin["arguments"][0]
            if pin["attributes"].get("direction") == "input":
                self.capacitance[name] = float(pin["attributes"].get("capacitance", 0))
            for timing in pin["groups"]:
                tables = {table["kind"]: table for table in timing["groups"]}
                if timing["kind"] == "timing" and ({"cell_rise", "cell_fall"} & set(tables)):
                    related = timing["attributes"]["related_pin"]
                    self.arcs.setdefault(name, []).append((related, tables))

    def arc(self, output, related, kind, slew, load):
        """Worst value of one table over the arcs from related (or any pin) to output."""
        values = [lookup(tables[kind], slew(pin), load) for pin, tables in self.arcs.get(output, [])
                  if kind in tables and (related is None or pin == related)]
        if not values:
            raise ValueError(f"{self.name} has no {kind} arc to {output}" + (f" from {related}" if related else ""))
        return max(values)


# NETLIST
def base_name(kind):
    if not kind.startswith(PREFIX):
        return None
    rest = kind[len(PREFIX):]
    match = re.fullmatch(r"(.+)_\d+", rest)
    return match.group(1) if match else rest


def check_mapped(kind):
    base = base_name(kind)
    if base in GATES or base in FLOPS or base in LATCHES or base in TIES or base in CLOCK_GATES:
        return base
    raise ValueError(f"no XSPICE mapping for the cell type {kind}")


def pin_net(cell, pin, names, instance):
    bits = cell["connections"].get(pin)
    if bits is None or len(bits) != 1:
        raise ValueError(f"{instance} ({cell['type']}) leaves its pin {pin} unconnected")
    if isinstance(bits[0], str):
        raise ValueError(f"{instance} ({cell['type']}) ties {pin} to the constant {bits[0]}")
    return bits[0]


class Design:

    def __init__(self, netlist, top, liberty_path):
        module = netlist.get("modules", {}).get(top)
        if module is None:
            raise ValueError(f"the netlist has no module {top}")
        self.names, self.ports = logic_spice.net_names(module)
        self.inputs, self.outputs = set(), set()
        for port, info in module["ports"].items():
            if info["direction"] not in ("input", "output"):
                raise ValueError(f"port {port} is {info['direction']}, which has no bridge")
            (self.inputs if info["direction"] == "input" else self.outputs).update(info["bits"])

        self.cells = sorted(module["cells"].items())
        for _, cell in self.cells:
            check_mapped(cell["type"])
        self.library = {name: Cell(name, group) for name, group in
                        liberty_cells(liberty_path, {cell["type"] for _, cell in self.cells}).items()}
        self.trace_nets()

    def name(self, bit):
        return self.names.get(bit, f"n{bit}")

    def trace_nets(self):
        """Drivers and sinks of every net. Only the port nets are analog."""
        self.driver, self.sinks = {}, {}
        self.analog_nets = set(self.inputs) | set(self.outputs)
        for instance, cell in self.cells:
            for pin, direction in cell["port_directions"].items():
                bit = pin_net(cell, pin, self.names, instance)
                if direction == "output":
                    if bit in self.driver or bit in self.inputs:
                        raise ValueError(f"net {self.name(bit)} has two drivers")
                    self.driver[bit] = (instance, cell, pin)
                else:
                    self.sinks.setdefault(bit, []).append((instance, cell, pin))
        for bit in self.outputs:
            if bit not in self.driver:
                raise ValueError(f"output {self.name(bit)} has no driver")
        for bit, sinks in self.sinks.items():
            if bit not in self.driver and bit not in self.inputs:
                raise ValueError(f"net {self.name(bit)} has no driver")

        # Port nets cross a bridge into the primitives
        used = set(self.names.values())
        self.digital_name = {}
        for bit in set(self.driver) | set(self.sinks):
            if bit in self.analog_nets:
                name = self.name(bit) + "_d"
                if name in used:
                    raise ValueError(f"bridge net {name} clashes with a net of the netlist")
                self.digital_name[bit] = name
            else:
                self.digital_name[bit] = self.name(bit)

    def load(self, bit):
        """Pin capacitance from the Liberty file and the wire estimate of logic_tr, in pF."""
        sinks = self.sinks.get(bit, [])
        pins = sum(self.library[cell["type"]].capacitance.get(pin, 0.0) for _, cell, pin in sinks)
        wire = logic_spice.WIRE_FF + logic_spice.PIN_WIRE_FF * max(len(sinks) - 1, 0)
        outside = PORT_LOAD_FF if bit in self.outputs else 0.0
        return pins + (wire + outside) * 1e-3

    def timing(self):
        """Rise and fall delays (ns) of every output pin, with input slews from the drivers."""
        slew = {}
        for _ in range(4):
            delays = {}
            for instance, cell, pin in self.driver.values():
                library = self.library[cell["type"]]
                load = self.load(pin_net(cell, pin, self.names, instance))
                if base_name(cell["type"]) in TIES:
                    slew[pin_net(cell, pin, self.names, instance)] = 0.0
                    continue
                pin_slew = lambda input_pin: slew.get(
                    cell["connections"][input_pin][0], PORT_SLEW_NS)
                entry = {"load": load}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    try:
                        entry[kind] = library.arc(pin, None, kind, pin_slew, load)
                    except ValueError:
                        entry[kind] = None
                for related, _ in library.arcs.get(pin, []):
                    for kind in ("cell_rise", "cell_fall"):
                        try:
                            entry[(related, kind)] = library.arc(pin, related, kind, pin_slew, load)
                        except ValueError:
                            pass
                delays[(instance, pin)] = entry
                transitions = [entry[k] for k in ("rise_transition", "fall_transition") if entry[k]]
                if not transitions:
                    raise ValueError(f"{instance} ({cell['type']}) has no transition table for {pin}")
                slew[pin_net(cell, pin, self.names, instance)] = max(transitions)
        return delays


def ps(value_ns):
    return f"{max(value_ns, STEP_NS) * 1e3:.1f}p"


def edges(delay_ns):
    """The same delay for both edges, so that every output posts its events in time order."""
    return f"rise_delay={ps(delay_ns)} fall_delay={ps(delay_ns)}"


class Writer:

    def __init__(self, design):
        self.design = design
        self.delays = design.timing()
        self.lines, self.models = [], {}
        self.ramp, self.dac_input = {}, {}
        for bit, (instance, cell, pin) in design.driver.items():
            if bit in design.analog_nets:
                entry = self.delays[(instance, pin)]
                self.ramp[bit] = (entry["rise_transition"] / SLEW_SPAN, entry["fall_transition"] / SLEW_SPAN)

    def emit(self, bit, line, delays):
        """One primitive. A net that leaves through a dac_bridge is posted earlier by half
        the ramp, so that the port crosses mid-supply at the Liberty delay."""
        design = self.design
        if bit not in self.ramp:
            self.lines.append(line(design.digital_name[bit], delays(0)))
            return
        if design.sinks.get(bit):
            raise ValueError(f"output {design.name(bit)} also feeds the logic, so it has no port buffer")
        self.lines.append(line(design.digital_name[bit], delays(sum(self.ramp[bit]) / 4)))
        self.dac_input[bit] = design.digital_name[bit]

    def model(self, kind, parameters):
        key = (kind, parameters)
        if key not in self.models:
            self.models[key] = f"{kind}_{sum(1 for k in self.models if k[0] == kind)}"
        return self.models[key]

    def node(self, cell, pin, instance):
        inverted = pin.startswith("~")
        bit = pin_net(cell, pin.lstrip("~"), self.design.names, instance)
        return ("~" if inverted else "") + self.design.digital_name[bit]

    def gate(self, label, expression, output, cell, instance, delay, bit=None):
        """One primitive per operator; the outermost carries the cell's delay."""
        operator, operands = expression[0], expression[1:]
        inputs = []
        for index, operand in enumerate(operands):
            if isinstance(operand, tuple):
                inner = f"inner_{label}_{index}"
                self.gate(inner, operand, inner, cell, instance, STEP_NS)
                inputs.append(inner)
            else:
                inputs.append(self.node(cell, operand, instance))
        own = delay - (expression_depth(expression) - 1) * STEP_NS
        kind = PRIMITIVES[operator]
        connection = inputs[0] if operator in ("buf", "inv") else f"[{' '.join(inputs)}]"
        if bit is None:
            self.lines.append(f"A{label} {connection} {output} {self.model(kind, edges(own))}")
            return
        self.emit(bit, lambda node, parameters:
                  f"A{label} {connection} {node} {self.model(kind, parameters)}",
                  lambda less: edges(own - less))

    def cell(self, instance, cell):
        base = check_mapped(cell["type"])
        label = re.sub(r"\W", "_", instance).strip("_")
        out = lambda pin: self.node(cell, pin, instance)
        if base in GATES:
            for pin, expression in GATES[base].items():
                entry = self.delays[(instance, pin)]
                if entry["cell_rise"] is None or entry["cell_fall"] is None:
                    raise ValueError(f"{instance} ({cell['type']}) lacks a rise or fall delay to {pin}")
                self.gate(label, expression, out(pin), cell, instance, (entry["cell_rise"] + entry["cell_fall"]) / 2,
                          pin_net(cell, pin, self.design.names, instance))
        elif base in TIES:
            pin, kind = TIES[base]
            self.lines.append(f"A{label} {out(pin)} {self.model(kind, '')}")
        elif base in FLOPS:
            data, clock, clear, outputs = FLOPS[base]
            self.storage(label, "d_dff", "clk", cell, instance, data, clock, clear, outputs)
        elif base in LATCHES:
            data, enable, clear, outputs = LATCHES[base]
            self.storage(label, "d_dlatch", "enable", cell, instance, data, enable, clear, outputs)
        else:
            # Clock gate: a latch open while CLK is low, then CLK and its state
            entry = self.delays[(instance, "GCLK")]
            state = f"latched_{label}"
            parameters = f"data_delay={ps(0)} enable_delay={ps(0)} {edges(0)} ic=2"
            self.lines.append(f"A{label}_latch {out('GATE')} {out('~CLK')} NULL NULL {state} NULL "
                              f"{self.model('d_dlatch', parameters)}")
            delay = (entry[("CLK", "cell_rise")] + entry[("CLK", "cell_fall")]) / 2
            self.lines.append(f"A{label} [{out('CLK')} {state}] {out('GCLK')} {self.model('d_and', edges(delay))}")

    def storage(self, label, kind, trigger, cell, instance, data, clock, clear, outputs):
        """d_dff or d_dlatch, one for each output pin, with one delay from every input as the
        mean of its Liberty edges."""
        inputs = [self.node(cell, data, instance), self.node(cell, clock, instance), "NULL",
                  self.node(cell, "~" + clear, instance) if clear else "NULL"]
        for pin, port in outputs.items():
            entry = self.delays[(instance, pin)]
            arcs = [clock.lstrip("~")] + ([data] if kind == "d_dlatch" else [])
            delay = sum(entry[(arc, edge)] for arc in arcs for edge in ("cell_rise", "cell_fall")) / (2 * len(arcs))
            # A clear faster than the clock could post an edge ahead of a pending one
            clear_delay = max(entry[(clear, "cell_fall" if port == "out" else "cell_rise")], delay) if clear else None

            def parameters(less, delay=delay, clear_delay=clear_delay):
                words = [f"{trigger}_delay={ps(delay - STEP_NS - less)}"]
                if kind == "d_dlatch":
                    words.append(f"data_delay={ps(delay - STEP_NS - less)}")
                if clear:
                    words.append(f"reset_delay={ps(clear_delay - STEP_NS - less)}")
                return " ".join(words + [edges(STEP_NS), "ic=2"])

            name = label if port == "out" else f"{label}_{pin}"
            ports = (lambda node: f"{node} NULL") if port == "out" else (lambda node: f"NULL {node}")
            self.emit(pin_net(cell, pin, self.design.names, instance),
                      lambda node, words, name=name, ports=ports:
                      f"A{name} {' '.join(inputs)} {ports(node)} {self.model(kind, words)}",
                      parameters)

    def bridges(self):
        """adc_bridge from each input port into the primitives, dac_bridge out to each output port."""
        design = self.design
        reads, drives = [], []
        for bit, digital in sorted(design.digital_name.items()):
            if bit not in design.analog_nets:
                continue
            (drives if bit in design.driver else reads).append((bit, digital))
        lines = []
        for bit, digital in reads:
            model = self.model("adc_bridge", f"in_low={{vddd/2}} in_high={{vddd/2}} "
                                             f"rise_delay={ps(0)} fall_delay={ps(0)}")
            lines.append(f"Aread_{design.name(bit)} [{design.name(bit)}] [{digital}] {model}")
            # The port's driver sees the pin capacitance of the cells behind it and the wire
            lines.append(f"XCread_{design.name(bit)} {design.name(bit)} vss cparasitic "
                         f"c={design.load(bit) * 1e3:.2f}f")
        for bit, digital in drives:
            instance, cell, pin = design.driver[bit]
            entry = self.delays[(instance, pin)]
            rise = ps(entry["rise_transition"] / SLEW_SPAN)
            fall = ps(entry["fall_transition"] / SLEW_SPAN)
            model = self.model("dac_bridge", f"out_low=0 out_high={{vddd}} out_undef={{vddd/2}} "
                                             f"t_rise={rise} t_fall={fall}")
            lines.append(f"Adrive_{design.name(bit)} [{self.dac_input[bit]}] [{design.name(bit)}] {model}")
        return lines

    def text(self, name, source, liberty):
        design = self.design
        for instance, cell in design.cells:
            self.cell(instance, cell)
        body = [f".subckt {name} {' '.join(design.ports)} vddd vss",
                f"* Written by scripts/logic_xspice.py from {source}; delays from {Path(liberty).name}",
                "", "* BRIDGES"] + self.bridges()
        body += ["", "* LOGIC"] + self.lines
        body += ["", "* PRIMITIVE MODELS"]
        body += [f".model {model} {kind}({parameters})" if parameters else f".model {model} {kind}"
                 for (kind, parameters), model in self.models.items()]
        body.append(f".ends {name}")
        return "\n".join(body) + "\n"


def expression_depth(expression):
    return 1 + max((expression_depth(operand) for operand in expression[1:] if isinstance(operand, tuple)), default=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="channel_logic")
    parser.add_argument("--name", default="logic_xspice", help="name of the subcircuit")
    parser.add_argument("--liberty", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY))
    arguments = parser.parse_args(argv)
    try:
        netlist = json.loads(Path(arguments.json).read_text())
        design = Design(netlist, arguments.top, arguments.liberty)
        text = Writer(design).text(arguments.name, Path(arguments.json).name, arguments.liberty)
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
        print(f"logic_xspice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
