import importlib.util
import os

PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "clock_gen_idle.py")
spec = importlib.util.spec_from_file_location("clock_gen_idle", PATH)
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)


def test_reads_each_measure():
    log = ("amp_fall            =  1.20000e-07 targ=  1.20000e-07\n"
           "busy_fall           =  1.26080e-07\n"
           "sa_rise             =  1.26300e-07\n"
           "amp_rise            =  1.26600e-07\n")
    found = idle.read_measures(log)
    assert abs(found["amp_fall"] - 120e-9) < 1e-15
    assert abs((found["busy_fall"] - found["amp_fall"]) - 6.08e-9) < 1e-13
    assert found["amp_rise"] > found["sa_rise"] > found["busy_fall"]


def test_failed_measure_is_missing():
    log = "amp_fall            =  1.2e-07\nmeas busy_fall failed!\nsa_rise = 1.263e-07\n"
    found = idle.read_measures(log)
    assert found["busy_fall"] is None
    assert found["amp_rise"] is None
    assert found["sa_rise"] == 1.263e-07


def test_empty_log_gives_nothing():
    assert all(value is None for value in idle.read_measures("").values())
