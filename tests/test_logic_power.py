import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_power  # noqa: E402

LOG = """\
Circuit: * output_logic supply power at 20 MS/s
logic_t_start = 1.403e-07
logic_t_stop = 2.403e-07
logic_i_avg = -5.0e-05
logic_valid_min = 1.79
logic_code_max = 1.8
logic_code_min = 0.001
"""


def corner_args(process=None, vdd=None, temp=None):
    return argparse.Namespace(process=process, vdd=vdd, temp=temp)


def test_known_power():
    values = logic_power.parse_log(LOG)
    assert logic_power.power_mw(values, 1.8) == pytest.approx(0.09, rel=1e-9)


def test_power_scales_with_supply():
    values = logic_power.parse_log(LOG)
    assert logic_power.power_mw(values, 1.71) == pytest.approx(0.0855, rel=1e-9)


def test_wrong_current_sign_fails():
    values = logic_power.parse_log(LOG.replace("-5.0e-05", "5.0e-05"))
    with pytest.raises(logic_power.PowerError):
        logic_power.power_mw(values, 1.8)


def test_window_must_be_two_periods():
    values = logic_power.parse_log(LOG.replace("2.403e-07", "1.903e-07"))
    with pytest.raises(logic_power.PowerError):
        logic_power.power_mw(values, 1.8)


def test_window_past_the_end_of_the_transient_fails():
    late = LOG.replace("1.403e-07", "2.403e-07").replace("logic_t_stop = 2.403e-07", "logic_t_stop = 3.403e-07")
    values = logic_power.parse_log(late)
    with pytest.raises(logic_power.PowerError):
        logic_power.power_mw(values, 1.8)


def test_valid_drop_fails():
    values = logic_power.parse_log(LOG.replace("logic_valid_min = 1.79", "logic_valid_min = 0.2"))
    with pytest.raises(logic_power.PowerError):
        logic_power.power_mw(values, 1.8)


def test_quiet_code_fails():
    values = logic_power.parse_log(LOG.replace("logic_code_max = 1.8", "logic_code_max = 0.0"))
    with pytest.raises(logic_power.PowerError):
        logic_power.power_mw(values, 1.8)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("logic_i_avg = -5.0e-05\n", ""),
    LOG.replace("-5.0e-05", "garbage"),
    LOG + "logic_i_avg = -6.0e-05\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_log(text)


def test_corner_from_environment():
    environ = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "0"}
    assert logic_power.corner_from(corner_args(), environ) == ("ss", 1.71, 0.0)


def test_arguments_override_environment():
    environ = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "0"}
    assert logic_power.corner_from(corner_args("ff", "1.89", "85"), environ) == ("ff", 1.89, 85.0)


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"},
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25"},
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "25"},
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "18", "SIGNOFF_TEMP": "25"},
])
def test_missing_or_bad_corner_fails(environ):
    with pytest.raises(logic_power.PowerError):
        logic_power.corner_from(corner_args(), environ)


def test_deck_uses_header_and_corner(tmp_path):
    header = tmp_path / "models.spice"
    header.write_text("* models\n")
    environ = {"SIGNOFF_HEADER": str(header), "PDK_ROOT": "/opt/pdk"}
    deck = logic_power.write_deck(tmp_path, Path("/x/output_logic.spice"), "ss", 1.71, 0, environ).read_text()
    assert f".include {header}" in deck
    assert ".lib" not in deck
    assert ".temp 0" in deck
    assert "vdd vpwr 0 dc 1.71" in deck
    assert "pulse(0 1.71 25n 100p 100p 24.9n 50n)" in deck
    assert "vdone done 0 pulse(0 1.71 55n " in deck
    assert "vdata data 0 pulse(0 1.71 95n " in deck
    assert "set skywaterpdk" in (tmp_path / ".spiceinit").read_text().split("\n")


def test_deck_without_header_uses_process(tmp_path):
    deck = logic_power.write_deck(tmp_path, Path("/x/output_logic.spice"), "ff", 1.89, 85,
                                  {"PDK_ROOT": "/opt/pdk"}).read_text()
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff" in deck


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(logic_power.PowerError):
        logic_power.write_deck(tmp_path, Path("/x/output_logic.spice"), "tt", 1.8, 25,
                               {"SIGNOFF_HEADER": str(tmp_path / "none.spice")})


def test_main_without_corner_exits_nonzero(tmp_path):
    assert logic_power.main([str(tmp_path / "run")], environ={}) != 0


def test_main_without_netlist_exits_nonzero(tmp_path):
    code = logic_power.main([str(tmp_path / "run"), "--process", "tt", "--vdd", "1.8", "--temp", "25",
                             "--netlist", str(tmp_path / "none.spice")], environ={})
    assert code != 0
