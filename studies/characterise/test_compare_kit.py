import unittest

from compare_kit import LibertyError, bilinear, cell_figures, parse, read_table

LIBRARY = """
/* tiny library */
library ("tiny") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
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

    def test_unclosed_group(self):
        with self.assertRaisesRegex(LibertyError, "not closed"):
            parse(LIBRARY.rstrip().rstrip("}"))


if __name__ == "__main__":
    unittest.main()
