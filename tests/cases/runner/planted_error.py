# ======================================================================
# planted_error.py
# Planted runner case: a test that raises
# ======================================================================
import unittest


class Erring(unittest.TestCase):
    def test_raises(self):
        raise RuntimeError("planted error")
