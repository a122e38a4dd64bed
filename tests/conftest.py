import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rtl_words(tmp_path_factory):
    """rtl_words(nint, frac_word, dither, count): p loaded on each fb edge of rtl/mash111.sv in Icarus."""
    compiler, runner = os.environ.get("IVERILOG", "iverilog"), os.environ.get("VVP", "vvp")
    if shutil.which(compiler) is None or shutil.which(runner) is None:
        pytest.fail(f"{compiler} or {runner} is not installed, so the RTL cannot be compared")
    image = tmp_path_factory.mktemp("mash") / "trace.vvp"
    subprocess.run([compiler, "-g2012", "-o", str(image), str(ROOT / "rtl" / "mash111.sv"),
                    str(ROOT / "tests" / "cases" / "mash111_trace_tb.sv")], check=True)

    def words(nint, frac_word, dither, count):
        run = subprocess.run([runner, "-n", str(image), f"+nint:{nint}", f"+frac:{frac_word:x}",
                              f"+dither:{int(dither)}", f"+cycles:{count}"], check=True, capture_output=True, text=True)
        found = [int(line) for line in run.stdout.splitlines() if line.strip().isdigit()]
        assert len(found) == count
        return found

    return words
