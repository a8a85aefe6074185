# ---------------------------------------------------------------------------
# test_search_sweep.py    parsing and verdict of the search sweep
# ---------------------------------------------------------------------------

import os
import sys
import textwrap

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import search_sweep  # noqa: E402

OUTPUT = """search on build/psp103_limited/psp103.osdi (typ, rsensor=1.00491e+06, range_sel=1), run in build/limited/sweep/x
search.residual_lsb = -0.4172
search.last_trial_lsb = 0.5828
search.v2_per_lsb_mv = -7.597
search.dac_code = 204
"""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_parse_known_output():
    assert search_sweep.parse(OUTPUT) == {"residual_lsb": -0.4172, "dac_code": 204}


@pytest.mark.parametrize("name", ["residual_lsb", "dac_code"])
def test_missing_figure_fails(name):
    output = "\n".join(line for line in OUTPUT.splitlines() if f".{name} " not in line)
    with pytest.raises(search_sweep.SweepError, match=name):
        search_sweep.parse(output)


def test_garbled_figure_fails():
    with pytest.raises(search_sweep.SweepError, match="residual_lsb"):
        search_sweep.parse(OUTPUT.replace("-0.4172", "nan"))


def test_repeated_figure_fails():
    with pytest.raises(search_sweep.SweepError, match="2 times"):
        search_sweep.parse(OUTPUT + "search.residual_lsb = 0.1\n")


def test_code_out_of_range_fails():
    with pytest.raises(search_sweep.SweepError, match="not a code"):
        search_sweep.parse(OUTPUT.replace("= 204", "= 256"))


# ---------------------------------------------------------------------------
# Worst of
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.3, -0.8, 0.5], [-0.8, 0.5, 0.3], [0.5, 0.3, -0.8]])
def test_worst_by_magnitude_negative(values):
    rows = [{"rsensor": str(index), "residual_lsb": value} for index, value in enumerate(values)]
    assert search_sweep.worst(rows)["residual_lsb"] == -0.8


@pytest.mark.parametrize("values", [[0.9, -0.2], [-0.2, 0.9]])
def test_worst_by_magnitude_positive(values):
    rows = [{"rsensor": str(index), "residual_lsb": value} for index, value in enumerate(values)]
    assert search_sweep.worst(rows)["residual_lsb"] == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(search_sweep.SweepError):
        search_sweep.worst([])


# ---------------------------------------------------------------------------
# Whole sweep against a stand-in checker
# ---------------------------------------------------------------------------
# The stand-in prints a residual that grows with the sensor, and one run
# can be made to fail or to miss its figure.

def checker(tmp_path, slope, broken=None, silent=None):
    script = tmp_path / "checker.py"
    script.write_text(textwrap.dedent(f"""
        import sys
        rsensor = float(next(word for word in sys.argv if word.startswith("rsensor="))[8:])
        if {broken!r} and abs(rsensor - {broken or 0}) < 1:
            print("error: search at typ did not complete (timestep too small)")
            sys.exit(1)
        print(f"search.residual_lsb = {{(rsensor - 1e6) * {slope}:.4f}}")
        if not ({silent!r} and abs(rsensor - {silent or 0}) < 1):
            print("search.dac_code = 204")
    """))
    return str(script)


def test_sweep_within_limit_passes(tmp_path, capsys):
    status = search_sweep.main(["--checker", checker(tmp_path, 1e-4), "--jobs", "8"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "worst residual = 0.4910 LSB at rsensor = 1.00491e+06" in output
    assert len([line for line in output.splitlines() if line.strip().endswith(" 204")]) == 32


def test_residual_beyond_limit_fails(tmp_path, capsys):
    status = search_sweep.main(["--checker", checker(tmp_path, 3e-4), "--jobs", "8"])
    output = capsys.readouterr().out
    assert status == 1
    assert "worst residual = 1.4730 LSB" in output and "beyond +/-1 LSB" in output


def test_failed_run_fails(tmp_path, capsys):
    status = search_sweep.main(["--checker", checker(tmp_path, 1e-4, broken=999843), "--jobs", "8"])
    output = capsys.readouterr().out
    assert status == 1
    assert "run failed: exit 1: error: search at typ did not complete" in output
    assert "1 of 32 runs failed" in output


def test_missing_figure_in_a_run_fails(tmp_path, capsys):
    status = search_sweep.main(["--checker", checker(tmp_path, 1e-4, silent=1.0011e6), "--jobs", "8"])
    output = capsys.readouterr().out
    assert status == 1
    assert "search.dac_code printed 0 times" in output
