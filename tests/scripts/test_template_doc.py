# ======================================================================
# test_template_doc.py
# The template table in the docs equals cilt's own
# ======================================================================
import os
import unittest

from common import ROOT, run_cilt

DOCUMENT = os.path.join(ROOT, "doc", "template.rst")
BEGIN = ".. begin cilt template"
END = ".. end cilt template"


def documented_table(text):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{DOCUMENT}: expected one '{BEGIN}' and one '{END}'")
    return text.split(BEGIN)[1].split(END)[0].strip("\n") + "\n"


class TemplateDocument(unittest.TestCase):
    def test_table_matches_cilt_template(self):
        result = run_cilt("template")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(DOCUMENT) as stream:
            self.assertEqual(documented_table(stream.read()), result.stdout)

    def test_missing_markers_fail(self):
        with self.assertRaises(ValueError):
            documented_table("no table here")


if __name__ == "__main__":
    unittest.main()
