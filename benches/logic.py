"""Logic testbench in Icarus: builds the sequencer and its self-checking bench, prints the figures."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice_io import SimulationError, read_figures, run_command  # noqa: E402

SOURCES = ["rtl/regfold_logic.sv", "tb/regfold_logic_tb.sv"]
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"


def main():
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    build.mkdir(parents=True, exist_ok=True)
    program = build / "regfold_logic_tb"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / s) for s in SOURCES],
                       check=True, timeout=120)
        result = subprocess.run(["vvp", "-n", str(program), f"+cases={CASES}"], capture_output=True,
                                text=True, timeout=300, check=True)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"logic bench did not run: {error}") from None
    print(result.stdout)
    if "$finish called" not in result.stdout + result.stderr:
        raise SimulationError("logic bench ended without $finish")
    figures = read_figures(result.stdout, ["failures", "reset_unknown_outputs", "cases"])
    print(f"failures = {figures['failures']:g}")
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']:g}")


if __name__ == "__main__":
    run_command(main)
