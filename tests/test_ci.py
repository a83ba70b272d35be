import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["ngspice", "sta", "yosys", "magic", "signoff"]


@pytest.mark.parametrize("missing", TOOLS)
def test_ci_stops_at_once_without_a_tool(tmp_path, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS + ["python3", "make", "bash", "dirname", "date", "nproc", "mkdir", "mktemp"]:
        found = shutil.which(tool)
        if tool != missing and found:
            (folder / tool).symlink_to(found)
    result = subprocess.run(["bash", str(ROOT / ".ci" / "run")], env={"PATH": str(folder), "HOME": str(tmp_path)},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert f"{missing} is not on PATH" in result.stderr
