import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer(tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "tests/cases/sequencer_tb.sv"), str(ROOT / "rtl/sequencer.sv")],
        check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+table={ROOT / 'tests/cases/sequencer_array.txt'}"],
                         capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    summary = re.search(r"checks (\d+), failures (\d+)", run.stdout)
    assert summary, "bench ended without its summary"
    assert int(summary.group(1)) > 0
    assert int(summary.group(2)) == 0, run.stdout
