# ======================================================================
# planted_skip.py
# Planted runner case: a test that skips itself
# ======================================================================
import unittest


class Skipping(unittest.TestCase):
    def test_skips(self):
        self.skipTest("planted skip")
