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


@pytest.mark.parametrize("release_ns, first_ns", [(2.0, 80.0), (30.0, 130.0), (4.5, 130.0), (54.0, 180.0)])
def test_first_sampling_edge_follows_two_falling_edges(release_ns, first_ns):
    assert cd.first_sample_ns(release_ns) == pytest.approx(first_ns)


def test_levels_change_after_the_sampling_edge_of_the_level_before():
    pwl = cd.input_pwl([0.2, -0.4, 0.6], 0.9, +1, first_ns=130.0).split()
    times = [float(text.rstrip("n")) for text in pwl[0::2]]
    values = [float(text) for text in pwl[1::2]]
    assert times == pytest.approx([0.0, 132.0, 133.0, 182.0, 183.0])
    assert values == pytest.approx([1.0, 1.0, 0.7, 0.7, 1.2])


def test_run_folder_gets_the_model_reading_settings(tmp_path, monkeypatch):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* deck\n")
    log = tmp_path / "ramp.log"

    def fake_run(command, stdout, **kwargs):
        stdout.write("Total elapsed time (seconds) = 1.0\n")
        stdout.flush()
        return cd.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cd.subprocess, "run", fake_run)
    cd.run_ngspice(str(deck), str(log), timeout_s=10)
    settings = (tmp_path / ".spiceinit").read_text().split("\n")
    assert "set skywaterpdk" in settings
    assert "set ng_nomodcheck" in settings


def test_ngspice_error_in_the_log_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* deck\n")

    def fake_run(command, stdout, **kwargs):
        stdout.write("Error: unknown subckt\n")
        stdout.flush()
        return cd.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(cd.subprocess, "run", fake_run)
    with pytest.raises(cd.BenchError):
        cd.run_ngspice(str(deck), str(tmp_path / "ramp.log"), timeout_s=10)
