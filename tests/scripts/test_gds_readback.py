# ======================================================================
# test_gds_readback.py
# Written GDS read back with KLayout against the shape listing
# ======================================================================
import os
import tempfile
import unittest
from collections import Counter

import klayout.db as db

from common import CELLS, run_cilt


def read_listing(path):
    shapes, labels = Counter(), Counter()
    with open(path) as listing:
        for line in listing:
            fields = line.split()
            if fields[0] == "BOUNDARY":
                shapes[tuple(int(v) for v in fields[1:7])] += 1
            elif fields[0] == "TEXT":
                labels[(int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), fields[5])] += 1
            else:
                raise ValueError(f"{path}: unparsed line {line!r}")
    return shapes, labels


def read_gds(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, not 0.001")
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path}: no cell {cell_name}")
    shapes, labels = Counter(), Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon
                box = polygon.bbox()
                if polygon.area() != box.area() or polygon.num_points() != 4:
                    raise ValueError(f"{path}: a shape on {info} is not a rectangle")
                shapes[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
            elif shape.is_text():
                text = shape.text
                labels[(info.layer, info.datatype, text.x, text.y, text.string)] += 1
            else:
                raise ValueError(f"{path}: unexpected shape {shape}")
    return shapes, labels


def mismatches(listing, gds):
    drawn_shapes, drawn_labels = listing
    read_shapes, read_labels = gds
    missing = (drawn_shapes - read_shapes) + (drawn_labels - read_labels)
    extra = (read_shapes - drawn_shapes) + (read_labels - drawn_labels)
    return list(missing.elements()), list(extra.elements())


class GdsReadback(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def draw(self, cell, *extra):
        gds = os.path.join(self.folder.name, cell + ".gds")
        listing = os.path.join(self.folder.name, cell + ".txt")
        result = run_cilt("gen", "--cell", cell, "-o", gds, "--shapes", listing, *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        return gds, listing

    def test_every_shape_and_label_agrees(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                gds, listing = self.draw(cell)
                drawn = read_listing(listing)
                self.assertGreater(sum(drawn[0].values()), 0)
                self.assertEqual(mismatches(drawn, read_gds(gds, cell)), ([], []))

    def test_a_resized_cell_agrees(self):
        gds, listing = self.draw("INV_X1", "--size", "wn=1.2,wp=2.4")
        self.assertEqual(mismatches(read_listing(listing), read_gds(gds, "INV_X1")), ([], []))

    def test_a_changed_shape_is_reported(self):
        gds, listing = self.draw("INV_X1")
        shapes, labels = read_listing(listing)
        moved = next(iter(shapes))
        shapes[moved] -= 1
        shapes[moved[:2] + (moved[2] + 5,) + moved[3:]] += 1
        missing, extra = mismatches((shapes, labels), read_gds(gds, "INV_X1"))
        self.assertEqual(len(missing), 1)
        self.assertEqual(len(extra), 1)

    def test_a_truncated_file_fails_the_read(self):
        gds, _ = self.draw("INV_X1")
        with open(gds, "rb") as stream:
            data = stream.read()
        for cut in (len(data) // 2, len(data) - 2):
            truncated = os.path.join(self.folder.name, f"cut{cut}.gds")
            with open(truncated, "wb") as stream:
                stream.write(data[:cut])
            with self.subTest(cut=cut), self.assertRaises(RuntimeError):
                read_gds(truncated, "INV_X1")

    def test_a_garbled_listing_fails(self):
        _, listing = self.draw("FILL1")
        with open(listing, "a") as stream:
            stream.write("POLYGON 1 0 0 0\n")
        with self.assertRaises(ValueError):
            read_listing(listing)


if __name__ == "__main__":
    unittest.main()
