import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "characterise"))
sys.path.insert(0, str(ROOT / "tools" / "report"))

import figures  # noqa: E402


def run_bench(name, corner):
    """Figures that one bench prints at one corner, from signoff sim on the extracted netlists."""
    # signoff sim also exits 1 when a specification row is missed, which rows of udm_nand2_1 are;
    # a failed run shows as a missing or garbled figure in its log
    result = subprocess.run(["signoff", "sim", "signoff/udmon.toml", name, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    found = re.search(r"runs in (\S+)", result.stdout)
    assert found, f"signoff sim named no run folder:\n{result.stdout}"
    return figures.read_log(ROOT / found.group(1) / name / corner / "run.log")
