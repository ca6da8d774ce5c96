# ======================================================================
# planted_pass.py
# Planted runner case: passing tests, one shared fixture
# ======================================================================
import unittest


class Shared(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.value = 2

    def test_first(self):
        self.assertEqual(self.value, 2)

    def test_second(self):
        self.assertEqual(self.value * 2, 4)


class Apart(unittest.TestCase):
    def test_one(self):
        self.assertTrue(True)

    def test_two(self):
        self.assertEqual(len("ab"), 2)
