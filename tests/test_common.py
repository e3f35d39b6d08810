# ----------------------------------------------------------------------------
# test_common.py : pool size of the benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
from model import ngspice  # noqa: E402


@pytest.mark.parametrize("given, expected", [(None, 1), ("1", 1), ("3", 3)])
def test_pool_follows_the_setting(monkeypatch, given, expected):
    if given is None:
        monkeypatch.delenv("NAIAD_POOL", raising=False)
    else:
        monkeypatch.setenv("NAIAD_POOL", given)
    assert common.pool_size() == expected


@pytest.mark.parametrize("given", ["0", "two", "", "-1"])
def test_garbled_pool_fails(monkeypatch, given):
    monkeypatch.setenv("NAIAD_POOL", given)
    with pytest.raises(ngspice.SimulationError):
        common.pool_size()
