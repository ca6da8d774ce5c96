# ======================================================================
# planted_fail.py
# Planted runner case: one failing assertion
# ======================================================================
import unittest


class Failing(unittest.TestCase):
    def test_passes(self):
        self.assertEqual(1, 1)

    def test_fails(self):
        self.assertEqual(1, 2)
