import pytest

from scripts import make_ramp_levels as ml


def by_part():
    parts = {}
    for part, index, level in ml.levels():
        parts.setdefault(part, []).append((index, level))
    return {part: [level for _, level in sorted(rows)] for part, rows in parts.items()}


def test_nine_parts_of_eight_within_range_and_far_apart():
    parts = by_part()
    assert sorted(parts) == list(range(1, 10))
    for levels in parts.values():
        assert len(levels) == 8
        assert max(abs(level) for level in levels) <= 0.784
        assert min(abs(b - a) for a, b in zip(levels, levels[1:])) >= 0.5


def test_every_ramp_part_sees_eight_places_within_the_coarse_step():
    for part, levels in by_part().items():
        if part == ml.THRESHOLD_PART:
            continue
        places = sorted(round((level * 1000 + 25) % 50, 1) for level in levels)
        assert min(b - a for a, b in zip(places, places[1:])) > 2.0


def test_threshold_part_sits_on_half_steps_with_the_reported_levels():
    levels = by_part()[ml.THRESHOLD_PART]
    assert all(abs(level * 1000 / 25 - round(level * 1000 / 25)) < 1e-9 for level in levels)
    assert any(abs(level - 0.1) < 1e-12 for level in levels)
    assert any(abs(level + 0.025) < 1e-12 for level in levels)


def test_threshold_level_off_the_grid_is_refused(monkeypatch):
    monkeypatch.setattr(ml, "THRESHOLD_LEVELS_MV", [-700.0, 100.0, -525.0, 0.0, 525.0, -25.0, 675.0, -262.5])
    with pytest.raises(ValueError):
        ml.levels()


def test_close_order_is_refused(monkeypatch):
    monkeypatch.setattr(ml, "BLOCK_ORDER", [1, 2, 3, 4, 5, 6, 7, 8])
    with pytest.raises(ValueError):
        ml.levels()


def test_level_out_of_range_is_refused(monkeypatch):
    monkeypatch.setattr(ml, "SHIFTS", [1, 2, 3, 4, -3, -2, -1, 8])
    with pytest.raises(ValueError):
        ml.levels()
