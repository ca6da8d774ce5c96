# ======================================================================
# common.py
# Paths and command runner for the script tests
# ======================================================================
import os
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CILT = os.environ.get("CILT", os.path.join(ROOT, "build", "cmake", "bin", "cilt"))
CELLS = ["INV_X1", "TAP", "FILL1", "C2", "XOR2", "LEDRLAT", "INV_X4", "BUF_X2", "TIEHL", "FILL4", "LEDRENC", "LEDRXOR", "LEDRLATR"]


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


def run_ngspice(deck):
    """Runs a whole deck in a fresh folder, one thread, with the kit's compiled
    models loaded; returns ngspice's exit status and its output."""
    _, code = kit_models()
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in code))
        with open(os.path.join(folder, "deck.sp"), "w") as stream:
            stream.write(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        return run.returncode, run.stdout + run.stderr
