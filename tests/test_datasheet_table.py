import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import datasheet_table  # noqa: E402


class Worst(unittest.TestCase):
    def test_nearest_a_max_in_both_orders(self):
        row = {"max": 1.0}
        self.assertEqual(datasheet_table.worst(row, [("tt a", 0.2), ("tt b", 0.9)]), ("tt b", 0.9))
        self.assertEqual(datasheet_table.worst(row, [("tt b", 0.9), ("tt a", 0.2)]), ("tt b", 0.9))

    def test_nearest_a_min_in_both_orders(self):
        row = {"min": 97.0}
        self.assertEqual(datasheet_table.worst(row, [("tt a", 97.2), ("tt b", 99.0)]), ("tt a", 97.2))
        self.assertEqual(datasheet_table.worst(row, [("tt b", 99.0), ("tt a", 97.2)]), ("tt a", 97.2))

    def test_nearest_either_end_of_a_window(self):
        row = {"min": 80.0, "max": 120.0}
        self.assertEqual(datasheet_table.worst(row, [("tt a", 115.0), ("tt b", 90.0)]), ("tt a", 115.0))
        self.assertEqual(datasheet_table.worst(row, [("tt b", 82.0), ("tt a", 115.0)]), ("tt b", 82.0))

    def test_largest_without_a_limit(self):
        self.assertEqual(datasheet_table.worst({}, [("tt a", -3.0), ("tt b", 2.0)]), ("tt b", 2.0))


class Values(unittest.TestCase):
    def test_missing_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                datasheet_table.values_of(folder)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec"))
            with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,netlist\nenc,tt,many,extracted\n")
            with self.assertRaises(ValueError):
                datasheet_table.values_of(folder)


if __name__ == "__main__":
    unittest.main()
