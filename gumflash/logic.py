import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/sequencer.sv"
CASES = ROOT / "tests/cases"
TIMEOUT_S = 300


def summary_line(pattern, log, bench):
    """The two counts of a bench's one summary line."""
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise ValueError(f"{bench} printed no single summary line")
    return tuple(int(value) for value in found[0])


def bench_summary(log):
    """Checks and failures from the self-checking bench's summary line."""
    checks, failures = summary_line(r"^checks (\d+), failures (\d+)$", log, "the logic bench")
    if checks == 0 or failures > checks:
        raise ValueError(f"the logic bench's summary reads {checks} checks and {failures} failures")
    # the bench prints only its first failures, so the lines can number fewer but never more
    printed = len(re.findall(r"^FAIL at ", log, re.M))
    if printed > failures or (printed == 0) != (failures == 0):
        raise ValueError(f"the logic bench printed {printed} failures and counted {failures}")
    return checks, failures


def reset_summary(log):
    """Unknown output bits from the reset test's summary line."""
    unknowns, bits = summary_line(r"^reset_unknowns (\d+) of (\d+)$", log, "the reset test")
    if bits == 0 or unknowns > bits:
        raise ValueError(f"the reset test's summary reads {unknowns} of {bits} bits")
    return unknowns


def simulate(bench, folder, plusargs=(), rtl=RTL, cases=CASES):
    """Compiles a bench with the sequencer in Icarus and returns what vvp printed."""
    image = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(cases / f"{bench}.sv"), str(rtl)],
                   check=True, timeout=TIMEOUT_S)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited {run.returncode} on {bench}: {run.stderr.strip()}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        checks, failures = bench_summary(
            simulate("sequencer_tb", folder, [f"+table={CASES / 'sequencer_array.txt'}"]))
        unknowns = reset_summary(simulate("sequencer_reset_tb", folder))
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
