import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(config, bench, parse, *extra):
    """One bench at tt through signoff sim, its printed figures read by parse."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    output = done.stdout + done.stderr

    # The return code alone cannot judge the run, because an added capacitance misses the row on purpose.
    if "runs failed" in output or "ngspice:" in output:
        pytest.fail(f"{bench} simulation failed:\n{output}")
    try:
        return parse(output)
    except ValueError as error:
        pytest.fail(f"{error} (return code {done.returncode}):\n{output}")
