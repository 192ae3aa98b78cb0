# ==============================================================================
# test_logic.py  Icarus bench of the trim search and decoders
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ashmap_sar.sv", "rtl/ashmap_decoder.sv", "rtl/ashmap_logic.sv", "tests/logic/tb_ashmap_logic.sv"]


def test_logic_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert closing, "the bench printed no closing line:\n" + run.stdout[-2000:]
    passed, failed = map(int, closing[-1])
    assert failed == 0 and passed > 0, run.stdout[-2000:]
