# ======================================================================
# planted_miss.py
# Planted runner case: a listed miss
# ======================================================================
import unittest


class Listed(unittest.TestCase):
    @unittest.expectedFailure
    def test_known_miss(self):
        self.assertEqual(1, 2)
