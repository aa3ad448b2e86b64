import pytest

from model import replica_sweep
from rimstone.codefile import replica_bits, weakest_read


@pytest.mark.parametrize("count", range(16))
def test_sweep_code_has_its_weakest_read_and_replica(count):
    words = replica_sweep.sweep_code(count)
    assert weakest_read(words) == count
    assert replica_bits(words) == [0] * count + [1] * (16 - count)


@pytest.mark.parametrize("count", [0, 1, 15])
def test_steps_read_the_bypass_after_a_blocked_read(count):
    words = replica_sweep.sweep_code(count)
    setup, read = replica_sweep.sweep_steps(count)
    assert not setup.measured and read.measured
    assert words[read.address] & 1 == 1 and words[setup.address] & 1 == 0
    # a blocked read of the same string where it holds a stored 0, another column otherwise
    assert (setup.address >> 4 == 0) == (count > 0)


def test_fails_without_corner_settings(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert replica_sweep.main([]) == 1
    assert "no corner settings" in capsys.readouterr().err


def test_refuses_a_count_outside_the_string(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert replica_sweep.main(["--counts", "3,16"]) == 1
    assert "0 to 15" in capsys.readouterr().err
