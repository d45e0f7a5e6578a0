import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "characterise"))
sys.path.insert(0, str(ROOT / "tools" / "report"))

import figures  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff" / "udmon" / "spec"


def signoff_figures(name, corner):
    """Figures that one bench printed at one corner in the sign-off run of the same build."""
    return figures.read_log(SIGNOFF / name / corner / "run.log")
