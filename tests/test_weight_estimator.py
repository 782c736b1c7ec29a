import pytest

from scripts import weight_estimator as we


def raw(forced, backend):
    return forced << 6 | backend


def pairs_for(weight_lsb, count=8):
    """Ideal pairs for a weight, inputs spread across one output LSB near +25 mV."""
    result = []
    for index in range(count):
        position = (index + 0.5) / count
        low = int(32 + weight_lsb / 2 + position)
        high = int(32 - weight_lsb / 2 + position)
        result.append((raw(we.FORCE_LOW, low), raw(we.FORCE_HIGH, high)))
    return result


def test_gain_of_eight_gives_trim_512():
    assert we.weight(pairs_for(32)) == pytest.approx(32)
    assert we.trim_word(pairs_for(32)) == 512


def test_fractional_weight_from_spread_inputs():
    # W = 33.5: half the inputs see 34 steps and half 33
    pairs = pairs_for(33.5)
    assert we.weight(pairs) == pytest.approx(33.5)
    assert we.trim_word(pairs) == 608


def test_factor_of_two_and_swapped_sign():
    assert we.trim_word(pairs_for(28)) == 256
    assert we.trim_word(pairs_for(36)) == 768
    swapped = [(raw(we.FORCE_LOW, high & 63), raw(we.FORCE_HIGH, low & 63)) for low, high in pairs_for(32)]
    with pytest.raises(we.EstimatorError):
        we.trim_word(swapped)


def test_unequal_differences_average_in_either_order():
    pairs = [(raw(we.FORCE_LOW, 50), raw(we.FORCE_HIGH, 20)), (raw(we.FORCE_LOW, 51), raw(we.FORCE_HIGH, 19))]
    assert we.weight(pairs) == pytest.approx(31)
    assert we.weight(pairs[::-1]) == pytest.approx(31)


def test_weight_out_of_trim_range_fails():
    with pytest.raises(we.EstimatorError):
        we.trim_word(pairs_for(20))


def test_wrong_forced_bits_fail():
    pairs = pairs_for(32)
    pairs[3] = (raw(0b010000, 48), pairs[3][1])
    with pytest.raises(we.EstimatorError):
        we.weight(pairs)


def test_clipped_backend_fails():
    pairs = pairs_for(32)
    pairs[0] = (raw(we.FORCE_LOW, 63), pairs[0][1])
    with pytest.raises(we.EstimatorError):
        we.weight(pairs)


def test_too_few_pairs_fail():
    with pytest.raises(we.EstimatorError):
        we.weight(pairs_for(32, count=1))


def test_records_file(tmp_path):
    path = tmp_path / "records.txt"
    lines = [f"{we.FORCE_LOW} {low}\n{we.FORCE_HIGH} {high}\n" for low, high in pairs_for(32)]
    path.write_text("# forced raw\n" + "".join(lines))
    assert we.trim_word(we.read_records(str(path))) == 512


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(we.EstimatorError):
        we.read_records(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(f"{we.FORCE_LOW} 2096\n{we.FORCE_HIGH}\n")
    with pytest.raises(we.EstimatorError):
        we.read_records(str(garbled))
    unpaired = tmp_path / "unpaired.txt"
    unpaired.write_text(f"{we.FORCE_LOW} 2096\n{we.FORCE_LOW} 2097\n{we.FORCE_HIGH} 2064\n")
    with pytest.raises(we.EstimatorError):
        we.read_records(str(unpaired))
