import subprocess
from pathlib import Path

import pytest

from model.spice_io import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_slow_clock.sp"
PERIOD_CYCLES = 256


def run_sequencer(folder, wrapper):
    program = folder / "regfold_cosim"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "regfold_logic.sv"),
                    str(wrapper)], check=True, timeout=120)
    deck = folder / "slow_clock.sp"
    deck.write_text(DECK.read_text().replace("{logic}", str(program)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout, ["integrate_cycles"])["integrate_cycles"]


def test_slow_clock_edges_count_once(tmp_path):
    cycles = run_sequencer(tmp_path, ROOT / "tb" / "regfold_cosim.sv")
    assert cycles == pytest.approx(PERIOD_CYCLES, abs=0.01)


def test_deck_catches_a_wrapper_that_passes_the_unknown_state(tmp_path):
    # the wrapper as first written, which took the bridge's unknown state as a level
    wrapper = (ROOT / "tb" / "regfold_cosim.sv").read_text()
    plain = wrapper
    for name, index in (("clk", "6"), ("rst_n", "5"), ("comp", "1"), ("wide_request", "0")):
        plain = plain.replace(f"(inputs[{index}] === 1'b1)", f"inputs[{index}]")
    assert plain != wrapper
    copy = tmp_path / "regfold_cosim_plain.sv"
    copy.write_text(plain)
    assert run_sequencer(tmp_path, copy) < PERIOD_CYCLES - 1
