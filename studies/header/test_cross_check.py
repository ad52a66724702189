import tempfile
import unittest
from pathlib import Path

from cross_check import CHARGE, DROP, PEAK, hand_charge, hand_drop, hand_peak, ratio, switch_width, within
from wake_skewed import StudyError


class HandFigures(unittest.TestCase):
    def test_charge_of_load_resistor_and_gate(self):
        self.assertAlmostEqual(hand_charge(3.0, 0.5, 0.125), 2.0 * 0.95 * 3.0 + 0.5 + 0.125)

    def test_charge_follows_vdd(self):
        self.assertAlmostEqual(hand_charge(3.6, 0.5, 0.125) - hand_charge(3.0, 0.5, 0.125), 2.0 * 0.95 * 0.6)

    def test_charge_from_a_gate_of_the_wrong_sign(self):
        with self.assertRaises(StudyError):
            hand_charge(3.0, 0.5, -0.125)

    def test_charge_without_the_resistor(self):
        with self.assertRaises(StudyError):
            hand_charge(3.0, 0, 0.125)

    def test_drop_in_mv_from_ohm(self):
        self.assertAlmostEqual(hand_drop(400), 100.0)

    def test_peak_in_ma_from_ua_per_um(self):
        self.assertAlmostEqual(hand_peak(200, 30.0), 6.0)

    def test_ratio_is_bench_over_hand(self):
        self.assertAlmostEqual(ratio(1.0, 2.0), 0.5)

    def test_no_ratio_to_zero(self):
        with self.assertRaises(StudyError):
            ratio(1.0, 0.0)


class Tolerances(unittest.TestCase):
    def assert_bounds(self, check, low, high):
        self.assertTrue(within(check, low + 0.001, 1.0))
        self.assertFalse(within(check, low - 0.001, 1.0))
        self.assertTrue(within(check, high - 0.001, 1.0))
        self.assertFalse(within(check, high + 0.001, 1.0))

    def test_charge(self):
        self.assert_bounds(CHARGE, 0.90, 1.10)

    def test_drop(self):
        self.assert_bounds(DROP, 0.95, 1.05)

    def test_peak(self):
        self.assert_bounds(PEAK, 0.80, 1.03)

    def test_peak_over_hand_is_not_under(self):
        self.assertTrue(within(PEAK, 0.81, 1.0))
        self.assertFalse(within(PEAK, 1.0, 0.81))


class SwitchWidth(unittest.TestCase):
    def width(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(text)
            return switch_width(path)

    def test_fingers_times_their_width(self):
        line = "Mswitch VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5 m=21\n"
        self.assertAlmostEqual(self.width(line), 21 * 1.53)

    def test_switch_without_a_count(self):
        with self.assertRaises(StudyError):
            self.width("Mswitch VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5\n")

    def test_two_switches(self):
        with self.assertRaises(StudyError):
            self.width("M1 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=2\n" * 2)

    def test_missing_schematic(self):
        with self.assertRaises(StudyError):
            switch_width(Path("tests/cases/wake/absent.spice"))


if __name__ == "__main__":
    unittest.main()
