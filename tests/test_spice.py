import pytest

from konquad import spice


def test_cpu_seconds_adds_every_run(tmp_path):
    (tmp_path / "open").mkdir()
    (tmp_path / "closed" / "deep").mkdir(parents=True)
    (tmp_path / "open" / "loop.cpu").write_text("12.5\n")
    (tmp_path / "closed" / "deep" / "loop.cpu").write_text("100.25\n")
    (tmp_path / "closed" / "loop.log").write_text("not a cost\n")
    assert spice.cpu_seconds(tmp_path) == pytest.approx(112.75)
    assert spice.cpu_seconds(tmp_path / "open") == pytest.approx(12.5)


@pytest.mark.parametrize("text", ["", "12.5 s\n", "user 3\n"])
def test_cpu_seconds_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "run.cpu").write_text(text)
    with pytest.raises(spice.SimulationError, match="run.cpu"):
        spice.cpu_seconds(tmp_path)
