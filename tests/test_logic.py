"""Channel logic against the ideal loop, by replaying its decisions in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from model.ideal_loop import Loop

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("sequencer.sv", "predictor.sv", "pwm.sv", "camdelta_logic.sv")]


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    build = tmp_path_factory.mktemp("replay")
    binary = build / "replay"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "logic" / "replay.sv"),
                    *map(str, SOURCES)], check=True)

    def run(decisions):
        decision_path = build / "decisions.txt"
        output_path = build / "output.txt"
        decision_path.write_text("\n".join(str(q) for q in decisions) + "\n")
        result = subprocess.run(["vvp", "-n", str(binary), f"+decisions={decision_path}", f"+output={output_path}"],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        lines = output_path.read_text().split("\n")
        assert "both" not in lines, "dac_pos and dac_neg were high together"
        return [tuple(int(field) for field in line.split()) for line in lines if line.strip()]

    return run


def model_rows(iin, samples=200):
    loop = Loop()
    codes = loop.run(iin, samples)
    widths = loop.widths[1:] + [codes[-1] + loop.decisions[-1]]
    return loop.decisions, codes, widths


@pytest.mark.parametrize("iin", [55e-9, -30e-9, 90e-9, 100e-9, -100e-9, 130e-9])
def test_codes_and_pulses_follow_the_predictor(replay, iin):
    decisions, codes, widths = model_rows(iin)
    rows = replay(decisions)
    assert [row[0] for row in rows[:len(codes)]] == codes
    assert [row[2] for row in rows[1:len(codes)]] == widths[:len(codes) - 1]


@pytest.mark.parametrize("iin", [90e-9, 100e-9, -100e-9])
def test_no_overflow_in_range_after_settling(replay, iin):
    decisions, codes, _ = model_rows(iin)
    rows = replay(decisions)
    assert not any(row[1] for row in rows[100:len(codes)])


def test_overflow_beyond_full_scale(replay):
    decisions, codes, _ = model_rows(130e-9)
    rows = replay(decisions)
    flagged = [row[1] for row in rows[100:len(codes)]]
    assert all(flag == (abs(code) > 10) for flag, code in zip(flagged, codes[100:]))
    assert sum(flagged) >= len(flagged) // 4


def test_accumulator_saturates(replay):
    rows = replay([1] * 20)
    assert [row[0] for row in rows[:15]] == list(range(1, 14)) + [13, 13]
    assert [row[1] for row in rows[:15]] == [0] * 10 + [1] * 5
