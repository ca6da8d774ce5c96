# ======================================================================
# planted_files.py
# Planted runner case: tests that write one fixed file name
# ======================================================================
import os
import tempfile
import unittest

NAME = "result.txt"


class FixedName(unittest.TestCase):
    def write(self, text):
        folder = os.getcwd()
        self.assertEqual(os.path.realpath(tempfile.gettempdir()), os.path.realpath(folder))
        self.assertFalse(os.path.exists(NAME), f"{NAME} already written in {folder}")
        with open(NAME, "w") as file:
            file.write(text)
        with open(os.environ["PLANTED_LOG"], "a") as log:
            log.write(f"{text} {folder}\n")

    def test_first_writer(self):
        self.write("first")

    def test_second_writer(self):
        self.write("second")
