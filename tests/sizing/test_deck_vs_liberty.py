import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from deck_vs_liberty import CheckError, compare, lookup, table  # noqa: E402

TEMPLATE = '''
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_2_2_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
'''


def library(rise, fall, template="del_2_2"):
    """A two-by-two library whose delays do not depend on slew: RISE and FALL ns at 0 and 0.02 pF."""
    if template == "del_2_2":
        index = 'index_1("0.01, 0.2"); index_2("0.0, 0.02");'
        rows = lambda at0, at20: f'values("{at0}, {at20}", "{at0}, {at20}");'  # noqa: E731
    else:
        index = 'index_1("0.0, 0.02"); index_2("0.01, 0.2");'
        rows = lambda at0, at20: f'values("{at0}, {at0}", "{at20}, {at20}");'  # noqa: E731
    return TEMPLATE + f'''
    cell ("kit_inv") {{
        pin ("Y") {{
            internal_power () {{
                fall_power ("del_2_2") {{ {index} values("9, 9", "9, 9"); }}
            }}
            timing () {{
                cell_fall ("{template}") {{ {index} {rows(0, 2 * fall)} }}
                cell_rise ("{template}") {{ {index} {rows(0, 2 * rise)} }}
            }}
        }}
    }}
'''


def log(rise_ps, fall_ps, cell="kit_inv"):
    return f"{cell} load 10 fF rise {rise_ps} ps fall {fall_ps} ps imbalance 1 % mean 1 ps\n"


class Lookup(unittest.TestCase):
    def test_grid_point_and_between(self):
        slews, loads, grid = [0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 5.0]]
        self.assertAlmostEqual(lookup(slews, loads, grid, 0.01, 0.001), 1.0)
        self.assertAlmostEqual(lookup(slews, loads, grid, 0.1, 0.01), 5.0)
        self.assertAlmostEqual(lookup(slews, loads, grid, 0.055, 0.0055), 2.75)

    def test_both_variable_orders_give_one_table(self):
        plain = table(library(0.1, 0.05), "kit_inv", "Y", "cell_rise")
        swapped = table(library(0.1, 0.05, "del_2_2_swapped"), "kit_inv", "Y", "cell_rise")
        self.assertEqual(plain, swapped)
        self.assertAlmostEqual(lookup(*plain, 0.08, 0.01), 0.1)

    def test_outside_the_table_fails(self):
        with self.assertRaises(CheckError):
            lookup([0.01, 0.2], [0.0, 0.02], [[0, 1], [0, 1]], 0.08, 0.03)


class Compare(unittest.TestCase):
    lib = library(0.1, 0.05)  # 100 ps rise and 50 ps fall at 10 fF

    def test_equal_passes(self):
        self.assertEqual(len(compare(log(100, 50), self.lib, "kit_inv", 0.08, 0.25)), 2)

    def test_just_inside_the_tolerance_passes_both_ways(self):
        compare(log(124.9, 37.6), self.lib, "kit_inv", 0.08, 0.25)

    def test_just_past_the_tolerance_fails_high(self):
        with self.assertRaisesRegex(CheckError, "cell_rise"):
            compare(log(125.1, 50), self.lib, "kit_inv", 0.08, 0.25)

    def test_just_past_the_tolerance_fails_low(self):
        with self.assertRaisesRegex(CheckError, "cell_fall"):
            compare(log(100, 37.4), self.lib, "kit_inv", 0.08, 0.25)

    def test_doubled_delay_fails(self):
        with self.assertRaises(CheckError):
            compare(log(200, 100), self.lib, "kit_inv", 0.08, 0.25)

    def test_swapped_edges_fail_with_the_kits_inv_1_figures(self):
        kit = library(0.105, 0.0731)
        compare(log(120.9, 68.2), kit, "kit_inv", 0.08, 0.25)
        with self.assertRaises(CheckError):
            compare(log(68.2, 120.9), kit, "kit_inv", 0.08, 0.25)


class BadInput(unittest.TestCase):
    lib = library(0.1, 0.05)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(CheckError, "0 result lines"):
            compare(log(100, 50, "other"), self.lib, "kit_inv", 0.08, 0.25)

    def test_two_lines_fail(self):
        with self.assertRaisesRegex(CheckError, "2 result lines"):
            compare(log(100, 50) * 2, self.lib, "kit_inv", 0.08, 0.25)

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(CheckError, "garbled"):
            compare(log("1o0", 50), self.lib, "kit_inv", 0.08, 0.25)

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(CheckError, "no group"):
            compare(log(100, 50, "kit_nand"), self.lib, "kit_nand", 0.08, 0.25)

    def test_short_table_fails(self):
        short = self.lib.replace('values("0, 0.2", "0, 0.2");', 'values("0, 0.2", "0");', 1)
        with self.assertRaisesRegex(CheckError, "3 values"):
            compare(log(100, 50), short, "kit_inv", 0.08, 0.25)

    def test_garbled_table_fails(self):
        broken = self.lib.replace('values("0, 0.1", "0, 0.1");', 'values("0, 0.1", "0, x");', 1)
        with self.assertRaisesRegex(CheckError, "garbled"):
            compare(log(100, 50), broken, "kit_inv", 0.08, 0.25)


if __name__ == "__main__":
    unittest.main()
