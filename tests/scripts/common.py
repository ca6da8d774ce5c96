# ======================================================================
# common.py
# Paths and command runner for the script tests
# ======================================================================
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CILT = os.environ.get("CILT", os.path.join(ROOT, "build", "cmake", "bin", "cilt"))
CELLS = ["INV_X1", "TAP", "FILL1", "C2", "XOR2", "LEDRLAT", "INV_X4", "BUF_X2", "TIEHL", "FILL4"]


def run_cilt(*arguments):
    if not os.path.exists(CILT):
        raise RuntimeError(f"cilt is not built at {CILT}")
    return subprocess.run([CILT, *arguments], capture_output=True, text=True, cwd=ROOT)


def kit_models():
    """The kit's ngspice corner library and the compiled models it needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    base = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(base, "models", "cornerMOShv.lib")
    code = [os.path.join(base, "osdi", name) for name in ("psp103.osdi", "psp103_nqs.osdi")]
    for path in [models, *code]:
        if not os.path.isfile(path):
            raise RuntimeError(f"kit file {path} is missing")
    return models, code
