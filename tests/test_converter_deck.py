import pytest

from scripts import converter_deck as cd


@pytest.mark.parametrize("text, value", [("4", 4), ("4.0", 4), ("12", 12), ("1e1", 10)])
def test_part_given_as_integer_or_float(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_PART", text)
    assert cd.whole_number("SIGNOFF_PART") == value


@pytest.mark.parametrize("text", ["4.5", "four", "", "nan"])
def test_part_that_is_no_whole_number_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_PART", text)
    with pytest.raises(cd.BenchError):
        cd.whole_number("SIGNOFF_PART")


def test_missing_part_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PART", raising=False)
    with pytest.raises(cd.BenchError):
        cd.whole_number("SIGNOFF_PART")
