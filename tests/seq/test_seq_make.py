# ---------------------------------------------------------------------------
# test_seq_make.py    checks of the seq-reset and seq-test figures
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sequencer.sv"


def run_make(target, tmp_path, **variables):
    """Run one target of the fragment with its build folder under tmp_path."""
    settings = {"SEQ_BUILD": str(tmp_path / "build"), **variables}
    command = ["make", "-s", "-f", "mk/seq.mk", target]
    command += [f"{key}={value}" for key, value in settings.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)


def mutated_rtl(tmp_path, name, *removed):
    """Copy of the RTL with the given lines taken out of the reset branch."""
    text = RTL.read_text()
    for line in removed:
        assert line in text, f"line not found in the RTL: {line}"
        text = text.replace(line, "", 1)
    path = tmp_path / f"{name}.sv"
    path.write_text(text)
    return path


def figure(result):
    match = re.fullmatch(r"reset_unknowns = (\d+)\n", result.stdout)
    assert match, f"unexpected output: {result.stdout!r} {result.stderr!r}"
    return int(match.group(1))


# ---------------------------------------------------------------------------
# reset_unknowns
# ---------------------------------------------------------------------------
def test_reset_clean(tmp_path):
    result = run_make("seq-reset", tmp_path)
    assert result.returncode == 0
    assert figure(result) == 0


@pytest.mark.parametrize(
    "removed, unknowns",
    [
        (["            code         <= '0;\n"], 13),
        (["            dac_code     <= '0;\n"], 8),
        (["            code         <= '0;\n", "            over         <= 1'b0;\n"], 14),
    ],
)
def test_reset_counts_unreset_bits(tmp_path, removed, unknowns):
    rtl = mutated_rtl(tmp_path, "unreset", *removed)
    result = run_make("seq-reset", tmp_path, SEQ_RTL=rtl)
    assert result.returncode == 0, result.stderr
    assert figure(result) == unknowns


def test_reset_missing_rtl(tmp_path):
    result = run_make("seq-reset", tmp_path, SEQ_RTL=tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_reset_garbled_rtl(tmp_path):
    rtl = tmp_path / "garbled.sv"
    rtl.write_text(RTL.read_text().replace("endmodule", ""))
    result = run_make("seq-reset", tmp_path, SEQ_RTL=rtl)
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_reset_test_without_figure(tmp_path):
    test = tmp_path / "silent_test.sv"
    test.write_text("`timescale 1ns / 1ns\nmodule test;\n"
                    "    `include \"harness.svh\"\n"
                    "    initial $finish;\nendmodule\n")
    result = run_make("seq-reset", tmp_path, SEQ_RESET=test)
    assert result.returncode != 0
    assert "no reset_unknowns line" in result.stderr


# ---------------------------------------------------------------------------
# seq-test summary
# ---------------------------------------------------------------------------
def summary(result):
    lines = result.stdout.strip().splitlines()
    match = re.fullmatch(r"seq tests: (\d+) passed, (\d+) failed", lines[-1])
    assert match, f"no summary line: {lines[-3:]}"
    return int(match.group(1)), int(match.group(2))


def test_suite_passes(tmp_path):
    result = run_make("seq-test", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert summary(result) == (7, 0)


def test_suite_catches_halved_weight(tmp_path):
    rtl = tmp_path / "halved.sv"
    text = RTL.read_text()
    assert "18'(sum2) * 2" in text
    rtl.write_text(text.replace("18'(sum2) * 2", "18'(sum2)"))
    result = run_make("seq-test", tmp_path, SEQ_RTL=rtl)
    assert result.returncode != 0
    passed, failed = summary(result)
    assert failed >= 2 and passed + failed == 7


@pytest.mark.parametrize("trim, mutant", [
    ("11'sd512 + $signed(", "11'sd512 - $signed("),
    (">>> 13", ">>> 12"),
    ("trimmed + 29'sd4096", "trimmed"),
])
def test_suite_catches_broken_gain_trim(tmp_path, trim, mutant):
    rtl = tmp_path / "trim.sv"
    text = RTL.read_text()
    assert trim in text
    rtl.write_text(text.replace(trim, mutant))
    result = run_make("seq-test", tmp_path, SEQ_RTL=rtl)
    assert result.returncode != 0
    assert "FAIL code of stream" in result.stdout
    passed, failed = summary(result)
    assert failed >= 1 and passed + failed == 7


def test_suite_counts_missing_rtl(tmp_path):
    result = run_make("seq-test", tmp_path, SEQ_RTL=tmp_path / "absent.sv")
    assert result.returncode != 0
    assert summary(result) == (0, 7)
