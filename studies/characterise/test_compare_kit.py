import contextlib
import io
import json
import os
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import compare_kit

from compare_kit import LibertyError, Pair, bilinear, cell_figures, figures_table, parse, read_table

TIE = """
    cell ("tiny_tie") {
        area : 3.25;
        cell_leakage_power : 0.5;
        pin ("HI") {
            direction : output;
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
"""

LIBRARY = """
/* tiny library */
library ("tiny") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        voltage : 2;
    }
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.3");
        index_2 ("0.01, 0.05");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("tiny_inv") {
        area : 4.5;
        cell_leakage_power : 0.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    values ("1, 2", \\
                            "3, 5");
                }
                cell_fall ("delay_2x2") {
                    values ("3, 4", "5, 7");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.05");
                    values ("0.5, 0.5", "0.5, 0.5");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.05");
                    values ("-0.25, -0.25", "-0.25, -0.25");
                }
            }
        }
    }
""" + TIE + """
}
"""


def cell_rise(text=LIBRARY):
    library = parse(text)
    arc = library.only("cell", "tiny_inv").only("pin", "Y").only("timing")
    return read_table(library, arc, "cell_rise", "tiny")


class Interpolation(unittest.TestCase):
    def test_hand_computed_point(self):
        # u = 0.5, v = 0.25: 0.375 * 1 + 0.125 * 2 + 0.375 * 3 + 0.125 * 5
        self.assertAlmostEqual(cell_rise().at(0.2, 0.02), 2.375)

    def test_corners_are_exact(self):
        table = cell_rise()
        self.assertAlmostEqual(table.at(0.1, 0.01), 1)
        self.assertAlmostEqual(table.at(0.3, 0.05), 5)

    def test_just_inside_passes(self):
        self.assertAlmostEqual(cell_rise().at(0.3 - 1e-9, 0.05 - 1e-9), 5, places=6)

    def test_just_outside_fails(self):
        table = cell_rise()
        points = ((0.3 + 1e-9, 0.02), (0.1 - 1e-9, 0.02), (0.2, 0.05 + 1e-9), (0.2, 0.01 - 1e-9))
        for transition, load in points:
            with self.subTest(transition=transition, load=load):
                with self.assertRaisesRegex(LibertyError, "outside the index"):
                    table.at(transition, load)

    def test_bare_table(self):
        self.assertAlmostEqual(bilinear([0, 1, 2], [0, 10], [[0, 10], [1, 11], [4, 14]], 1.5, 5), 7.5)


class Figures(unittest.TestCase):
    def test_cell(self):
        figures = cell_figures(parse(LIBRARY), "tiny", "tiny_inv", "A", "Y", 0.2, 0.02, 2)
        self.assertAlmostEqual(figures.area, 4.5)
        self.assertAlmostEqual(figures.leakage, 0.75)
        self.assertAlmostEqual(figures.input_capacitance, 0.002)
        self.assertAlmostEqual(figures.delay, (2.375 + 4.375) / 2)
        self.assertAlmostEqual(figures.internal_energy, 0.25)
        self.assertAlmostEqual(figures.total_energy, 0.25 + 0.02 * 4)


class Failures(unittest.TestCase):
    def figures(self, text, cell="tiny_inv"):
        return cell_figures(parse(text), "tiny", cell, "A", "Y", 0.2, 0.02, 2)

    def test_garbled_capacitance(self):
        with self.assertRaisesRegex(LibertyError, "cannot read '0.00x2' as a number"):
            self.figures(LIBRARY.replace("capacitance : 0.002", "capacitance : 0.00x2"))

    def test_garbled_table_value(self):
        with self.assertRaisesRegex(LibertyError, "cannot read '5e' as a number"):
            self.figures(LIBRARY.replace('"3, 5"', '"3, 5e"'))

    def test_missing_cell(self):
        with self.assertRaisesRegex(LibertyError, r'no cell \("tiny_buf"\)'):
            self.figures(LIBRARY, cell="tiny_buf")

    def test_missing_table(self):
        with self.assertRaisesRegex(LibertyError, "no fall_power"):
            self.figures(LIBRARY.replace("fall_power", "other_power"))

    def test_short_row(self):
        with self.assertRaisesRegex(LibertyError, "values are not 2 x 2"):
            self.figures(LIBRARY.replace('"3, 5"', '"3"'))

    def test_missing_input_pin(self):
        with self.assertRaisesRegex(LibertyError, r'no pin \("B"\)'):
            cell_figures(parse(LIBRARY), "tiny", "tiny_inv", "B", "Y", 0.2, 0.02, 2)

    def test_missing_output_pin(self):
        with self.assertRaisesRegex(LibertyError, r'no pin \("X"\)'):
            cell_figures(parse(LIBRARY), "tiny", "tiny_inv", "A", "X", 0.2, 0.02, 2)

    def test_one_pin_named(self):
        for pins in (("A", None), (None, "Y")):
            with self.subTest(pins=pins):
                with self.assertRaisesRegex(LibertyError, "names one pin"):
                    cell_figures(parse(LIBRARY), "tiny", "tiny_inv", *pins, 0.2, 0.02, 2)

    def test_unclosed_group(self):
        with self.assertRaisesRegex(LibertyError, "not closed"):
            parse(LIBRARY.rstrip().rstrip("}"))


def tie_figures(text=LIBRARY, cell="tiny_tie"):
    return cell_figures(parse(text), "tiny", cell, None, None, 0.2, 0.02, 2)


class Tie(unittest.TestCase):
    def table(self, pairs, text=LIBRARY):
        library = parse(text)
        sides = [(library, "tiny", 2, "own"), (library, "tiny", 2, "kit")]
        return figures_table(pairs, sides, 0.2, 0.02)

    def rows(self, table, cell):
        return [cells for cells in (re.split(r"\s{2,}", line) for line in table.splitlines())
                if cells[0] == f"``{cell}``"]

    def test_area_and_leakage(self):
        figures = tie_figures()
        self.assertAlmostEqual(figures.area, 3.25)
        self.assertAlmostEqual(figures.leakage, 0.5)

    def test_prints_na(self):
        table = self.table([Pair("tiny_inv", "tiny_inv", "A", "Y"), Pair("tiny_tie", "tiny_tie", None, None)])
        tie = ["``tiny_tie``", "2", "3.25", *["n/a"] * 6, "0.5"]
        self.assertEqual(self.rows(table, "tiny_tie"), [[*tie, "own"], [*tie, "kit"]])
        for cells in self.rows(table, "tiny_inv"):
            self.assertEqual(cells[1:4], ["2", "4.50", "2.00"])
            self.assertNotIn("n/a", cells)
        self.assertIn("A tie cell has no input and no timing arc", table)

    def test_no_note_without_tie(self):
        table = self.table([Pair("tiny_inv", "tiny_inv", "A", "Y")])
        self.assertNotIn("n/a", table)
        self.assertNotIn("tie cell", table)

    def test_missing_cell(self):
        with self.assertRaisesRegex(LibertyError, r'no cell \("tiny_tie"\)'):
            self.table([Pair("tiny_tie", "tiny_tie", None, None)], LIBRARY.replace(TIE, ""))

    def test_cell_with_input(self):
        with self.assertRaisesRegex(LibertyError, "pin A is not an output"):
            tie_figures(cell="tiny_inv")

    def test_cell_with_arc(self):
        text = LIBRARY.replace('function : "1";', 'function : "1";\ntiming () { related_pin : "LO"; }')
        with self.assertRaisesRegex(LibertyError, "pin HI has an arc"):
            tie_figures(text)

    def test_cell_without_pins(self):
        text = re.sub(r'pin \("(HI|LO)"\) \{[^}]*\}', "", LIBRARY)
        with self.assertRaisesRegex(LibertyError, "no output pin"):
            tie_figures(text)


class Leakage(unittest.TestCase):
    def leakage(self, unit, value, cell="tiny_inv"):
        text = LIBRARY.replace('"1nW"', f'"{unit}"')
        text = text.replace("cell_leakage_power : 0.75", f"cell_leakage_power : {value}")
        return cell_figures(parse(text), "tiny", cell, "A", "Y", 0.2, 0.02, 2).leakage

    def test_nanowatt(self):
        self.assertAlmostEqual(self.leakage("1nW", 0.75), 0.75)

    def test_smaller_unit(self):
        self.assertAlmostEqual(self.leakage("1pW", 750), 0.75)
        self.assertAlmostEqual(self.leakage("100pW", 7.5), 0.75)

    def test_larger_unit(self):
        self.assertAlmostEqual(self.leakage("1uW", 0.00075), 0.75)
        self.assertAlmostEqual(self.leakage("1mW", 7.5e-7), 0.75)

    def test_tie_cell_unit(self):
        text = LIBRARY.replace('"1nW"', '"1pW"')
        self.assertAlmostEqual(tie_figures(text).leakage, 0.0005)

    def test_missing_attribute(self):
        text = re.sub(r"cell_leakage_power : [0-9.]+;", "", LIBRARY)
        with self.assertRaisesRegex(LibertyError, "tiny_inv: no cell_leakage_power"):
            cell_figures(parse(text), "tiny", "tiny_inv", "A", "Y", 0.2, 0.02, 2)
        with self.assertRaisesRegex(LibertyError, "tiny_tie: no cell_leakage_power"):
            tie_figures(text)

    def test_missing_unit(self):
        with self.assertRaisesRegex(LibertyError, "no leakage_power_unit"):
            tie_figures(LIBRARY.replace('leakage_power_unit : "1nW";', ""))

    def test_garbled_unit(self):
        for unit in ("1nJ", "1kW", "nW", "1.2.3nW"):
            with self.subTest(unit=unit):
                with self.assertRaisesRegex(LibertyError, "leakage_power_unit"):
                    self.leakage(unit, 0.75)

    def test_garbled_value(self):
        with self.assertRaisesRegex(LibertyError, "cannot read '0.7x5' as a number"):
            self.leakage("1nW", "0.7x5")


class Program(unittest.TestCase):
    def run_main(self, pairs):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            for path in (compare_kit.OWN_LIBERTY, compare_kit.KIT_LIBERTY):
                (root / path).parent.mkdir(parents=True, exist_ok=True)
                (root / path).write_text(LIBRARY)
            nodeinfo = {"stdcells": {"sky130_fd_sc_hd": "0123456789abcdef"}}
            (root / compare_kit.KIT_NODEINFO).parent.mkdir(parents=True, exist_ok=True)
            (root / compare_kit.KIT_NODEINFO).write_text(json.dumps(nodeinfo))

            # the planted Liberty is in no commit, so its commit is given
            output, errors = io.StringIO(), io.StringIO()
            with mock.patch.object(compare_kit, "REPO", root), \
                    mock.patch.object(compare_kit, "PAIRS", pairs), \
                    mock.patch.object(compare_kit, "own_commit", return_value="abc1234"), \
                    mock.patch.dict(os.environ, {"PDK_ROOT": folder}), \
                    contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = compare_kit.main(["--transition", "0.2", "--load", "0.02"])
        return status, output.getvalue(), errors.getvalue()

    def test_tie_pair(self):
        status, output, errors = self.run_main([Pair("tiny_tie", "tiny_tie", None, None)])
        self.assertEqual((status, errors), (0, ""))
        self.assertRegex(output, r"``tiny_tie``\s+2\s+3\.25\s+(n/a\s+){6}0\.5\s+aon33 abc1234")
        self.assertRegex(output, r"``tiny_tie``\s+2\s+3\.25\s+(n/a\s+){6}0\.5\s+sky130_fd_sc_hd 0123456")

    def test_missing_pin_stops(self):
        for pins, missing in ((("B", "Y"), "B"), (("A", "X"), "X")):
            with self.subTest(pins=pins):
                status, output, errors = self.run_main([Pair("tiny_inv", "tiny_inv", *pins)])
                self.assertEqual((status, output), (1, ""))
                self.assertRegex(errors, rf'^compare_kit: lib/aon33__tt_025C_3v30\.lib: no pin \("{missing}"\)')

    def test_missing_tie_cell_stops(self):
        status, output, errors = self.run_main([Pair("tiny_conb", "tiny_tie", None, None)])
        self.assertEqual((status, output), (1, ""))
        self.assertIn('no cell ("tiny_conb")', errors)


if __name__ == "__main__":
    unittest.main()
