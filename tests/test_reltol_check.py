# ---------------------------------------------------------------------------
# test_reltol_check.py    reltol read from a deck and the printed step
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import reltol_check  # noqa: E402


def test_config_reltol(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = "method=gear reltol=1e-4 rshunt=1e12"\n')
    assert reltol_check.config_reltol(str(config)) == 1e-4
    config.write_text('[spice]\noptions = "reltol = 2.5e-4"\n')
    assert reltol_check.config_reltol(str(config)) == 2.5e-4


def test_config_without_or_with_two_reltols_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = "method=gear"\n')
    with pytest.raises(SystemExit):
        reltol_check.config_reltol(str(config))
    config.write_text('[spice]\noptions = "reltol=1e-3 reltol=1e-4"\n')
    with pytest.raises(SystemExit):
        reltol_check.config_reltol(str(config))
    config.write_text('[spice\n')
    with pytest.raises(SystemExit):
        reltol_check.config_reltol(str(config))
    with pytest.raises(SystemExit):
        reltol_check.config_reltol(str(tmp_path / "none.toml"))


def test_step_parsed_or_refused():
    assert reltol_check.step("channel.code_a = 4159\nchannel.step_codes = 264\n") == 264
    with pytest.raises(SystemExit):
        reltol_check.step("channel.code_a = 4159\n")
