import pytest

from giabandpassfir import blocks
from giabandpassfir.measure import SimulationError


def plain_runs(monkeypatch, printed):
    def run_plain(folder, name, source):
        return dict(printed[name])
    monkeypatch.setattr(blocks, "run_plain", run_plain)


def test_offset_at_y_adds_and_trip_subtracts(monkeypatch, tmp_path):
    # q turns high at +2 mV and OTA2 lifts v(yp) - v(yn) by 5 mV, so y itself need only reach -3 mV
    plain_runs(monkeypatch, {"offset": {"cmp_offset_mv": 2.0}, "ota_offset": {"y_offset_mv": 5.0}})
    trip = blocks.comparator_offset(tmp_path)
    y_offset = blocks.ota_offset_at_y(tmp_path)
    assert (trip, y_offset) == (pytest.approx(2e-3), pytest.approx(5e-3))
    assert blocks.decision_offset(y_offset, trip) == pytest.approx(3e-3)
    assert blocks.decision_offset(-5e-3, 2e-3) == pytest.approx(-7e-3)


def test_missing_offsets_raise(monkeypatch, tmp_path):
    plain_runs(monkeypatch, {"offset": {"cmp_offset_abs_mv": 2.0}, "ota_offset": {"y_offset_abs_mv": 5.0}})
    with pytest.raises(SimulationError):
        blocks.comparator_offset(tmp_path)
    with pytest.raises(SimulationError):
        blocks.ota_offset_at_y(tmp_path)


def test_noise_is_noise_alone_referred_to_the_source(monkeypatch):
    printed = {"onoise_density": 600e-9}
    monkeypatch.setattr(blocks, "run_deck", lambda *args, **kwargs: dict(printed))
    # 600 nV/rtHz at x1 over a gain of 3 is 200 nV/rtHz at the source
    assert blocks.noise_density(".", 1.8, 256, 3.0) == pytest.approx((200e-9) ** 2)
    printed.clear()
    with pytest.raises(SimulationError):
        blocks.noise_density(".", 1.8, 256, 3.0)

