import pytest

from benches import settle
from konquad.spice import CORNERS

BASE, BAND, LSB, PROP = 3.67e9, 34e6, 139e3, 141e3


def frequency(band, code, prop=0):
    return BASE + band * BAND + code * LSB - prop * PROP


def fake_runs(monkeypatch, calls):
    def find_code(cells, corner, folder=None, **options):
        calls.append(options)
        points = [(0, 256), (15, 256), (9, 0), (9, 511), (9, 168)]
        runs = [{"deck": f"{corner.name}_b{b}_c{c}_p0", "freq_hz": frequency(b, c)} for b, c in points]
        return 9, 168, frequency(9, 168), runs

    def run(cells, corner, band, code, prop=0, folder=None, **options):
        calls.append(options)
        return {"freq_hz": frequency(band, code, prop)}

    monkeypatch.setattr(settle.osc, "find_code", find_code)
    monkeypatch.setattr(settle.osc, "run", run)
    monkeypatch.setattr(settle, "chain_delay", lambda files, corner, folder: (520e-12, 136e-12))


def test_fit_recovers_a_linear_oscillator(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, calls)
    band, code, fitted, delays = settle.fit_oscillator([], CORNERS["tt"], tmp_path)
    assert (band, code, delays) == (9, 168, (520e-12, 136e-12))
    assert fitted["f_base"] == pytest.approx(BASE, rel=1e-9)
    assert fitted["k_band"] == pytest.approx(BAND, rel=1e-9)
    assert fitted["k_fine"] == pytest.approx(LSB, rel=1e-9)
    assert fitted["k_prop"] == pytest.approx(PROP, rel=1e-9)


def test_fit_runs_every_oscillator_run_short(monkeypatch, tmp_path):
    calls = []
    fake_runs(monkeypatch, calls)
    settle.fit_oscillator([], CORNERS["tt"], tmp_path)
    assert len(calls) == 2
    assert all(call == {"settle": 2e-9, "measure": 2e-9} for call in calls)


def test_fit_needs_the_band_ends(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [])
    search = settle.osc.find_code

    def without_ends(*arguments, **options):
        band, code, found, runs = search(*arguments, **options)
        return band, code, found, [run for run in runs if "c256" not in run["deck"]]

    monkeypatch.setattr(settle.osc, "find_code", without_ends)
    with pytest.raises(SystemExit, match="band ends"):
        settle.fit_oscillator([], CORNERS["tt"], tmp_path)
