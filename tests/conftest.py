import shutil
import subprocess
from pathlib import Path

import pytest

VERILOG_A = Path(__file__).parent.parent / "model" / "esscat.va"


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """model/esscat.va compiled by OpenVAF into pytest's temporary folder."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, the model cannot be compiled")
    target = tmp_path_factory.mktemp("osdi") / "esscat.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf could not compile {VERILOG_A}:\n"
                    f"{(result.stdout + result.stderr)[-3000:]}")
    return target
