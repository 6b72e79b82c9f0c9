"""Records the co-simulation trace, into inject and out of it, that tests/test_logic.py reads."""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "scripts"))
import logic  # noqa: E402
import model  # noqa: E402

STEPS = (("tm", 2), ("tm", 0))     # into inject and out of it
PARAMETERS = {"gain": 20.0, "offset": 0.0, "test_voltage": 0.025, "pole": 1.0e6}   # the model's defaults
VDDD = 1.2


def record(folder, rtl=logic.RTL):
    before = os.environ.get("SIGNOFF_HEADER")
    os.environ["SIGNOFF_HEADER"] = str(HERE / "header.spice")
    try:
        osdi = model.compile_model(folder)
        return logic.cosimulate(folder, osdi, PARAMETERS, logic.schedule(STEPS), rtl)
    finally:
        if before is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = before
