import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_post import figures, sequence_table  # noqa: E402

GOOD = [(2.05e-6, 2.2e-6), (5.05e-6, 5.2e-6), (8.05e-6, 8.6e-6)]


class ChannelTemperature(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_temp_")
        self.addCleanup(shutil.rmtree, self.run)

    def write(self, cold, hot):
        sequence_table(os.path.join(self.run, "channel_cold.txt"), cold)
        sequence_table(os.path.join(self.run, "channel_hot.txt"), hot)

    def test_clean_at_both(self):
        self.write(GOOD, GOOD)
        self.assertEqual(figures(post.channel_temp, self.run)["errors"], 0)

    def test_errors_in_either_table(self):
        # Stuck high when cold: one rise before the first hit, and none inside a window.
        self.write([(1e-6, 11e-6)], GOOD)
        values = figures(post.channel_temp, self.run)
        self.assertEqual(values["missed_cold"], 3)
        self.assertEqual(values["false_hits_cold"], 1)
        self.assertEqual(values["errors"], 4)
        # The 2 fC hit missed when hot.
        self.write(GOOD, [GOOD[0], GOOD[2]])
        values = figures(post.channel_temp, self.run)
        self.assertEqual(values["missed_hot"], 1)
        self.assertEqual(values["errors"], 1)

    def test_missing_table_fails(self):
        sequence_table(os.path.join(self.run, "channel_cold.txt"), GOOD)
        with self.assertRaises(MeasureError):
            figures(post.channel_temp, self.run)
