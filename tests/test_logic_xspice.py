import itertools
import json
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic_xspice  # noqa: E402

CASES = Path(__file__).parent / "cases" / "logic_xspice"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / logic_xspice.LIBERTY


def evaluate(expression, pins):
    """A primitive expression of the mapping on known inputs, as XSPICE evaluates it."""
    if isinstance(expression, str):
        return not pins[expression[1:]] if expression.startswith("~") else pins[expression]
    operator, values = expression[0], [evaluate(operand, pins) for operand in expression[1:]]
    return {"and": all(values), "nand": not all(values), "or": any(values), "nor": not any(values),
            "xor": sum(values) % 2 == 1, "xnor": sum(values) % 2 == 0,
            "buf": values[0], "inv": not values[0]}[operator]


def liberty_function(text, pins):
    """A Liberty function string on known inputs."""
    python = re.sub(r"\b(\w+)\b", lambda word: f"pins['{word.group(1)}']", text)
    python = python.replace("!", " not ").replace("*", " and ").replace("+", " or ").replace("^", " != ")
    return bool(eval(python, {"pins": pins}))


class LogicXspiceTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def convert(self, design, liberty=CASES / "small.lib"):
        source = Path(self.folder.name) / "design.json"
        target = Path(self.folder.name) / "design.sp"
        source.write_text(design if isinstance(design, str) else json.dumps(design))
        status = logic_xspice.main([str(source), str(target), "--top", "small", "--name", "dut",
                                    "--liberty", str(liberty)])
        return status, target.read_text() if target.exists() else ""

    def small(self):
        return json.loads((CASES / "small.json").read_text())

    def test_ports_follow_the_module_bit_by_bit(self):
        status, text = self.convert(self.small())
        self.assertEqual(status, 0)
        self.assertEqual(text.splitlines()[0], ".subckt dut clk pd a0 a1 y q vddd vss")
        self.assertEqual(text.splitlines()[-1], ".ends dut")

    def test_ports_cross_bridges_at_the_pins(self):
        lines = self.convert(self.small())[1].splitlines()
        self.assertIn("Aread_clk [clk] [clk_d] adc_bridge_0", lines)
        self.assertIn("Ain_clk clk_d n10 d_buffer_0", lines)
        self.assertIn("Aout_y n15 y_d d_buffer_1", lines)
        self.assertIn("Adrive_y [y_d] [y] dac_bridge_0", lines)
        self.assertIn("Adrive_q [q_d] [q] dac_bridge_0", lines)
        # No kit cell stays at transistor level, only the pin capacitances
        self.assertEqual([line.split()[-2] for line in lines if line.startswith("X")], ["cparasitic"] * 4)

    def test_known_mapping_of_each_cell(self):
        lines = self.convert(self.small())[1].splitlines()
        self.assertIn("Ainner_gate_0 [n12 n13] inner_gate_0 d_and_0", lines)
        self.assertIn("Agate [inner_gate_0 n14] n15 d_nor_1", lines)
        self.assertIn("Aclear [n11 ~n14] n16 d_nor_0", lines)
        self.assertIn("Atie n14 d_pullup_0", lines)
        self.assertIn("Agate_clock_latch n14 ~n10 NULL NULL latched_gate_clock NULL d_dlatch_0", lines)
        self.assertIn("Agate_clock [n10 latched_gate_clock] gated d_and_1", lines)
        self.assertIn("Aflop n15 gated NULL ~n16 n18 NULL d_dff_0", lines)

    def test_delays_from_the_liberty_tables(self):
        text = self.convert(self.small())[1]
        models = dict(re.findall(r"^\.model (\S+) (.*)$", text, re.M))
        # B1's arc is the slowest: rise 0.20 + 10 ns/pF x 6 fF, fall 0.12 ns, mean 190 ps less the inner AND
        self.assertEqual(models["d_nor_1"], "d_nor(rise_delay=189.0p fall_delay=189.0p)")
        self.assertEqual(models["d_nor_0"], "d_nor(rise_delay=40.0p fall_delay=40.0p)")
        self.assertEqual(models["d_and_1"], "d_and(rise_delay=70.0p fall_delay=70.0p)")
        self.assertEqual(models["d_dff_0"], "d_dff(clk_delay=249.0p reset_delay=399.0p "
                                            "rise_delay=1.0p fall_delay=1.0p ic=2)")
        # The output buffers leave by a 50 ps ramp, so they post half a ramp early: 40 ps less 25 ps
        self.assertEqual(models["d_buffer_0"], "d_buffer(rise_delay=40.0p fall_delay=40.0p)")
        self.assertEqual(models["d_buffer_1"], "d_buffer(rise_delay=15.0p fall_delay=15.0p)")
        self.assertIn("t_rise=50.0p t_fall=50.0p", models["dac_bridge_0"])
        # An input port carries its buffer's pin capacitance, 3 fF, and 1 fF of wire
        self.assertIn("XCread_a0 a0 vss cparasitic c=4.00f", text.splitlines())

    def test_output_buffer_delay_counts_the_outside_load(self):
        # The buffer's rise grows from 40 ps at 1 fF to 130 ps at 10 fF, so at the 1 fF of
        # wire and the 5 fF outside it is 90 ps, a mean of 65 ps with the fall, less 25 ps
        liberty = (CASES / "small.lib").read_text()
        flat = 'cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.04, 0.04", "0.04, 0.04"); }'
        self.assertEqual(liberty.count(flat), 1)
        path = Path(self.folder.name) / "loaded.lib"
        path.write_text(liberty.replace(flat, flat.replace('values ("0.04, 0.04", "0.04, 0.04")',
                                                           'values ("0.04, 0.13", "0.04, 0.13")')))
        text = self.convert(self.small(), path)[1]
        models = dict(re.findall(r"^\.model (\S+) (.*)$", text, re.M))
        model = next(line.split()[-1] for line in text.splitlines() if line.startswith("Aout_y "))
        self.assertEqual(models[model], "d_buffer(rise_delay=40.0p fall_delay=40.0p)")

    def test_clear_faster_than_the_clock_takes_the_clock_delay(self):
        liberty = (CASES / "small.lib").read_text().replace('values ("0.40, 0.40", "0.40, 0.40")',
                                                             'values ("0.10, 0.10", "0.10, 0.10")')
        path = Path(self.folder.name) / "fast_clear.lib"
        path.write_text(liberty)
        self.assertIn("clk_delay=249.0p reset_delay=249.0p", self.convert(self.small(), path)[1])

    def test_inverted_flop_output_is_a_second_flop(self):
        design = self.small()
        module = design["modules"]["small"]
        module["ports"]["qn"] = {"direction": "output", "bits": [8]}
        module["cells"]["$flop"]["type"] = "sg13g2_dfrbp_1"
        module["cells"]["$flop"]["port_directions"]["Q_N"] = "output"
        module["cells"]["$flop"]["connections"]["Q_N"] = [19]
        module["cells"]["$out_qn"] = {"type": "sg13g2_buf_1", "port_directions": {"A": "input", "X": "output"},
                                      "connections": {"A": [19], "X": [8]}}
        status, text = self.convert(design)
        self.assertEqual(status, 0, text)
        lines = text.splitlines()
        self.assertIn("Aflop n15 gated NULL ~n16 n18 NULL d_dff_0", lines)
        self.assertIn("Aflop_Q_N n15 gated NULL ~n16 NULL n19 d_dff_0", lines)

    def test_flops_and_latches_power_up_unknown(self):
        text = self.convert(self.small())[1]
        for line in text.splitlines():
            if " d_dff(" in line or " d_dlatch(" in line:
                self.assertIn("ic=2", line)

    def test_unknown_cell_fails(self):
        design = self.small()
        design["modules"]["small"]["cells"]["$gate"]["type"] = "sg13g2_ebufn_2"
        self.assertEqual(self.convert(design), (1, ""))
        design["modules"]["small"]["cells"]["$gate"]["type"] = "nokit_a21oi_1"
        self.assertEqual(self.convert(design), (1, ""))

    def test_garbled_netlist_fails(self):
        self.assertEqual(self.convert('{"modules": {"small": '), (1, ""))

    def test_garbled_liberty_fails(self):
        path = Path(self.folder.name) / "garbled.lib"
        path.write_text((CASES / "small.lib").read_text()[:3000])
        self.assertEqual(self.convert(self.small(), path), (1, ""))

    def test_missing_liberty_fails(self):
        self.assertEqual(self.convert(self.small(), Path(self.folder.name) / "none.lib"), (1, ""))

    def test_output_port_feeding_the_logic_fails(self):
        design = self.small()
        design["modules"]["small"]["cells"]["$gate"]["connections"]["A2"] = [6]
        self.assertEqual(self.convert(design), (1, ""))

    def test_undriven_net_fails(self):
        design = self.small()
        del design["modules"]["small"]["cells"]["$tie"]
        self.assertEqual(self.convert(design), (1, ""))

    def test_lookup_interpolates_and_extends(self):
        table = {"attributes": {"index_1": ["0.1, 0.2"], "index_2": ["1, 3"], "values": ["10, 30", "20, 60"]}}
        self.assertAlmostEqual(logic_xspice.lookup(table, 0.15, 2), 30.0)
        self.assertAlmostEqual(logic_xspice.lookup(table, 0.1, 5), 50.0)
        self.assertAlmostEqual(logic_xspice.lookup(table, 0.2, 0), 0.0)

    def test_every_gate_matches_the_kit_function(self):
        cells = {f"sg13g2_{base}_1": base for base in logic_xspice.GATES}
        groups = logic_xspice.liberty_cells(KIT_LIBERTY, set(cells))
        for name, base in cells.items():
            for pin, expression in logic_xspice.GATES[base].items():
                group = next(g for g in groups[name]["groups"] if g["kind"] == "pin" and g["arguments"] == [pin])
                inputs = sorted(g["arguments"][0] for g in groups[name]["groups"]
                                if g["kind"] == "pin" and g["attributes"].get("direction") == "input")
                for values in itertools.product([False, True], repeat=len(inputs)):
                    pins = dict(zip(inputs, values))
                    self.assertEqual(evaluate(expression, pins), liberty_function(group["attributes"]["function"], pins),
                                     f"{name} {pin} at {pins}")


if __name__ == "__main__":
    unittest.main()
