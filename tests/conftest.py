import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sine_tran(tmp_path_factory):
    # The waveform is simulated here, not committed.
    folder = tmp_path_factory.mktemp("sine_tran")
    shutil.copy(CASES / "sine_tran.sp", folder)
    done = subprocess.run(["ngspice", "-b", "sine_tran.sp"], cwd=folder, capture_output=True, text=True)
    path = folder / "sine_tran.dat"
    assert done.returncode == 0 and path.is_file(), f"ngspice did not write sine_tran.dat:\n{done.stdout}{done.stderr}"
    return path
