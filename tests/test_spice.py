import pytest

from kartank import spice
from kartank.spice import SpiceError


@pytest.mark.parametrize("res, cap", [(-1, -1), (0, 0), (1, 1), (1, -1)])
def test_corner_header(res, cap):
    assert spice.corner_header(res, cap) == f".param metal_res={res} metal_cap={cap}\n"


@pytest.mark.parametrize("res, cap, name", [(2, 0, "metal_res"), (0, -2, "metal_cap"), (0.5, 0, "metal_res"),
                                            (True, 0, "metal_res"), (0, "1", "metal_cap")])
def test_corner_header_refuses_values_past_the_corners(res, cap, name):
    with pytest.raises(SpiceError, match=name):
        spice.corner_header(res, cap)


def test_run_prints_values():
    deck = "values\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet half = v(a) / 2\nprint half\n.endc\n.end\n"
    assert spice.printed(spice.run(deck, name="values"), ["half"]) == {"half": pytest.approx(0.5)}


def test_run_without_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SpiceError, match="ngspice not found"):
        spice.run("empty\n.end\n")


def test_run_of_a_broken_deck_fails(tmp_path):
    deck = "broken\n.control\nsource nofile.sp\nquit 3\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="exit code"):
        spice.run(deck, name="broken", folder=tmp_path)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("output, fault", [("other = 1\n", "no value for half"),
                                           ("half = 0.5x\n", "not a number"),
                                           ("half = nan\n", "half = nan")])
def test_missing_or_garbled_values_fail(output, fault):
    with pytest.raises(SpiceError, match=fault):
        spice.printed(output, ["half"])


def test_failure_names_its_cause_above_the_tail():
    deck = "cause\nR1 a 0 {nosuchparam}\nI1 0 a 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="nosuchparam"):
        spice.run(deck, name="cause")
