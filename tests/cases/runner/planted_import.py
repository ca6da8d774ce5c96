# ======================================================================
# planted_import.py
# Planted runner case: a module that cannot be imported
# ======================================================================
import unittest

import no_such_module


class Never(unittest.TestCase):
    def test_never(self):
        self.assertIsNotNone(no_such_module)
