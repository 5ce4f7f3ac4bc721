import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loops  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt amp in out vdd vss
xrf out g vss sky130_fd_pr__res_high_po w=0.35 l=10
xin out g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cin in g 1p
.ends amp
.subckt top a b vdd vss
x1 a b vdd vss amp
x2 b a vdd vss amp
.ends top
"""


def two_pole(freq, dc, poles):
    s = 2j * math.pi * numpy.asarray(freq)
    gain = dc * numpy.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def test_phase_margin_of_two_pole_loops():
    freq = numpy.logspace(3, 11, 4001)
    # dc gain 100, poles at 1 kHz and 100 kHz: crossing at 78.6 kHz, margin 52.5 degrees
    assert loops.phase_margin(freq, two_pole(freq, 100, [1e3, 100e3])) == pytest.approx(52.5, abs=0.5)
    # pole well above the crossing: margin near 90 degrees
    assert loops.phase_margin(freq, two_pole(freq, 100, [1e3, 100e6])) == pytest.approx(90.0, abs=1.5)


def test_phase_margin_positive_feedback_fails_low():
    freq = numpy.logspace(3, 11, 4001)
    assert loops.phase_margin(freq, -two_pole(freq, 100, [1e3, 100e6])) < 10


def test_phase_margin_fails_a_loop_that_never_crosses():
    freq = numpy.logspace(3, 9, 100)
    # a loop latched at a rail: gain 0.5 at dc, falling; no crossing, so no margin
    with pytest.raises(MeasureError, match="never crosses one"):
        loops.phase_margin(freq, two_pole(freq, 0.5, [1e6]))
    with pytest.raises(MeasureError, match="never crosses one"):
        loops.phase_margin(freq, numpy.zeros(freq.size, complex))


def test_low_frequency_gain():
    freq = numpy.logspace(3, 9, 100)
    assert loops.low_frequency_gain_db(freq, two_pole(freq, 100, [1e6])) == pytest.approx(40.0, abs=0.01)
    assert loops.low_frequency_gain_db(freq, two_pole(freq, 0.5, [1e6])) == pytest.approx(-6.02, abs=0.01)
    assert loops.low_frequency_gain_db(freq[::-1], two_pole(freq, 0.5, [1e6])[::-1]) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError):
        loops.low_frequency_gain_db(freq, numpy.zeros(freq.size, complex))
    with pytest.raises(MeasureError):
        loops.low_frequency_gain_db(freq[:3], two_pole(freq, 2, [1e6]))


def test_phase_margin_garbled():
    freq = numpy.logspace(3, 9, 100)
    with pytest.raises(MeasureError):
        loops.phase_margin(freq, two_pole(freq, 100, [1e12]))
    with pytest.raises(MeasureError):
        loops.phase_margin(freq[:2], two_pole(freq[:2], 2, [1e6]))
    bad = two_pole(freq, 10, [1e6])
    bad[5] = numpy.nan
    with pytest.raises(MeasureError):
        loops.phase_margin(freq, bad)


def test_double_injection_recovers_a_known_loop():
    # driver: v_a = -A v_b - Zo i ; load: v_b = ZL i ; true T = A ZL / (ZL + Zo)
    amplifier, source, load = 20.0, 300.0, 1000.0
    v_load_v = 1.0 / (1 + amplifier + source / load)  # v_b with v_b - v_a = 1
    v_driver_v = v_load_v - 1.0
    # current run: node voltage v with 1 A injected; into load v/ZL, into driver v(1+A)/Zo
    v = 1.0 / (1 / load + (1 + amplifier) / source)
    probe_current = -(v / load)
    found = loops.loop_gain(v_driver_v, v_load_v, probe_current)
    assert found == pytest.approx(amplifier * load / (load + source))


def test_cut_moves_only_the_named_terminal():
    parts = loops.subcircuits(NETLIST)
    lines, driver, load = loops.cut(parts["amp"], "g", ["xrf"], False, 1, 0)
    text = "\n".join(lines)
    assert "xrf out g_loopside vss" in text
    assert "xin out g vss vss" in text and "cin in g 1p" in text
    assert "vloopprobe g g_loopside dc 0 ac 1" in text
    assert "iloopprobe 0 g_loopside dc 0 ac 0" in text
    assert (driver, load) == ("g_loopside", "g")
    assert lines[-1].startswith(".ends")


def test_cut_with_prefix_on_load_side_and_errors():
    parts = loops.subcircuits(NETLIST)
    lines, driver, load = loops.cut(parts["amp"], "g", ["xi*"], True, 0, 1)
    assert (driver, load) == ("g", "g_loopside")
    assert any(line.startswith("xin out g_loopside") for line in lines)
    with pytest.raises(MeasureError):
        loops.cut(parts["amp"], "g", ["xnothing"], True, 1, 0)
    with pytest.raises(MeasureError):
        loops.cut(parts["amp"], "vdd", ["xrf"], True, 1, 0)


def test_retarget_one_instance():
    parts = loops.subcircuits(NETLIST)
    lines = loops.retarget(parts["top"], "x2", "amp_probe")
    assert "x2 b a vdd vss amp_probe" in lines and "x1 a b vdd vss amp" in lines
    with pytest.raises(MeasureError):
        loops.retarget(parts["top"], "x9", "amp_probe")


def test_elements_on_a_net():
    parts = loops.subcircuits(NETLIST)
    assert loops.elements_on(parts["amp"], "g") == ["xrf", "xin", "cin"]
    assert loops.elements_on(parts["top"], "b") == ["x1", "x2"]
    assert loops.elements_on(parts["amp"], "nothing") == []


PAIR = """.subckt pair inp inn outp outn vss
xrf_p outp g_p vss sky130_fd_pr__res_high_po w=0.35 l=10
xrf_n outn g_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xin_p outp g_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xin_n outn g_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cin_p inp g_p 1p
cin_n inn g_n 1p
.ends pair
"""
PAIR_SIDES = [("g_p", ["xrf_p"]), ("g_n", ["xrf_n"])]


def test_cut_pair_writes_antiphase_probes():
    parts = loops.subcircuits(PAIR)
    lines, probes = loops.cut_pair(parts["pair"], PAIR_SIDES, False, 1, 0)
    assert lines[1:3] == ["xrf_p outp g_p_loopside vss sky130_fd_pr__res_high_po w=0.35 l=10",
                          "xrf_n outn g_n_loopside vss sky130_fd_pr__res_high_po w=0.35 l=10"]
    assert lines[3:7] == parts["pair"][3:7]
    assert lines[7:11] == ["vloopprobe_g_p g_p g_p_loopside dc 0 ac 1", "iloopprobe_g_p 0 g_p_loopside dc 0 ac 0",
                           "vloopprobe_g_n g_n g_n_loopside dc 0 ac -1", "iloopprobe_g_n 0 g_n_loopside dc 0 ac 0"]
    assert lines[-1].startswith(".ends") and len(lines) == 12
    assert probes == [("g_p_loopside", "g_p", "vloopprobe_g_p"), ("g_n_loopside", "g_n", "vloopprobe_g_n")]
    lines, probes = loops.cut_pair(parts["pair"], PAIR_SIDES, True, 0, 1)
    assert lines[7:11] == ["vloopprobe_g_p g_p_loopside g_p dc 0 ac 0", "iloopprobe_g_p 0 g_p dc 0 ac 1",
                           "vloopprobe_g_n g_n_loopside g_n dc 0 ac 0", "iloopprobe_g_n 0 g_n dc 0 ac -1"]
    assert probes[1] == ("g_n", "g_n_loopside", "vloopprobe_g_n")


def test_cut_pair_errors():
    lines = loops.subcircuits(PAIR)["pair"]
    with pytest.raises(MeasureError, match="no net g_x"):
        loops.cut_pair(lines, [("g_p", ["xrf_p"]), ("g_x", ["xrf_n"])], False, 1, 0)
    with pytest.raises(MeasureError, match="two different nets"):
        loops.cut_pair(lines, [("g_p", ["xrf_p"]), ("g_p", ["xrf_p"])], False, 1, 0)
    with pytest.raises(MeasureError, match="two nets"):
        loops.cut_pair(lines, PAIR_SIDES[:1], False, 1, 0)
    with pytest.raises(MeasureError, match="not on the net g_n"):
        loops.cut_pair(lines, [("g_p", ["xrf_p"]), ("g_n", ["xrf_p"])], False, 1, 0)
    with pytest.raises(MeasureError, match="nothing is left on the net g_n"):
        loops.cut_pair(lines, [("g_p", ["xrf_p"]), ("g_n", ["xrf_n", "xin_n", "cin_n"])], False, 1, 0)


def halves_model(freq, amplifier, common=0.0):
    """Node phasors of a symmetric pair cut at both gates, antiphase injection, and its differential loop.

    Differential half circuit: driver v_a = -A v_b - Zo i, load v_b = ZL i, so T = A ZL / (ZL + Zo).
    common is a part alike on both sides, as an asymmetry would leave, which the half-differences drop.
    """
    s = 2j * math.pi * numpy.asarray(freq)
    gain = amplifier / (1 + s / (2 * math.pi * 1e6))
    source, load = 300.0, 1000.0 / (1 + s * 1000.0 * 1e-12)
    v_load = 1.0 / (1 + gain + source / load)
    v_driver = v_load - 1.0
    v = 1.0 / (1 / load + (1 + gain) / source)
    current = -(v / load)
    pairs = [(common + x, common - x) for x in (v_driver, v_load, current)]
    return pairs, gain * load / (load + source)


def test_differential_loop_gain_recovers_a_known_loop():
    freq = numpy.logspace(3, 9, 61)
    (v_driver, v_load, current), truth = halves_model(freq, 20.0, common=0.37 - 0.2j)
    found = loops.differential_loop_gain(v_driver, v_load, current)
    assert found == pytest.approx(truth, rel=1e-9)
    assert found[0].real == pytest.approx(20 * 1000 / 1300, rel=1e-4)
    # the tightness of the answer: the current's half-difference doubled, or its sign swapped, is far off
    doubled = loops.loop_gain((v_driver[0] - v_driver[1]) / 2, (v_load[0] - v_load[1]) / 2, current[0] - current[1])
    swapped = loops.loop_gain((v_driver[0] - v_driver[1]) / 2, (v_load[0] - v_load[1]) / 2,
                              (current[1] - current[0]) / 2)
    assert abs(doubled[0] - truth[0]) > 1 and abs(swapped[0] - truth[0]) > 1


def test_differential_loop_gain_catches_a_sign_swap():
    freq = numpy.logspace(3, 9, 61)
    # each feedback path returned from the other side's output: the differential loop turns positive
    (v_driver, v_load, current), truth = halves_model(freq, -20.0, common=0.1)
    found = loops.differential_loop_gain(v_driver, v_load, current)
    assert found == pytest.approx(truth, rel=1e-9)
    assert found[0].real == pytest.approx(-20 * 1000 / 1300, rel=1e-4)
    with pytest.raises(MeasureError, match="positive at low frequency.*latches"):
        loops.check_negative_feedback(freq, found)
    # the sides swapped: the injection reads -1 V
    (v_driver, v_load, current), _ = halves_model(freq, 20.0)
    with pytest.raises(MeasureError, match="not the unit injection"):
        loops.differential_loop_gain(v_driver[::-1], v_load[::-1], current[::-1])


def test_differential_loop_gain_garbled():
    freq = numpy.logspace(3, 9, 61)
    (v_driver, v_load, current), _ = halves_model(freq, 20.0)
    with pytest.raises(MeasureError, match="not the unit injection"):
        loops.differential_loop_gain(v_driver, (v_load[0], numpy.zeros(freq.size)), current)
    with pytest.raises(MeasureError, match="two nets"):
        loops.differential_loop_gain(v_driver[:1], v_load, current)
    with pytest.raises(MeasureError, match="matching"):
        loops.differential_loop_gain(v_driver, v_load, (current[0], current[1][:5]))
    bad = current[1].copy()
    bad[3] = numpy.nan
    with pytest.raises(MeasureError, match="finite"):
        loops.differential_loop_gain(v_driver, v_load, (current[0], bad))
    with pytest.raises(MeasureError, match="same frequencies"):
        loops.differential_loop_gain(v_driver, v_load, (current[0][:5], current[1][:5]))


def test_negative_feedback_check():
    freq = numpy.logspace(3, 11, 401)
    loops.check_negative_feedback(freq, two_pole(freq, 100, [1e3, 100e6]))
    # an integrating loop, -90 deg at low frequency, is not positive feedback
    loops.check_negative_feedback(freq, 1e6 / (2j * math.pi * freq) * two_pole(freq, 1, [1e8]))
    with pytest.raises(MeasureError, match=r"positive at low frequency: the loop gain is 40.0 dB at 180 deg at 1e\+03 Hz"):
        loops.check_negative_feedback(freq, -two_pole(freq, 100, [1e6]))
    # weak positive feedback: no latch claimed
    with pytest.raises(MeasureError, match=r"-6.0 dB at 180 deg at 1e\+03 Hz$"):
        loops.check_negative_feedback(freq[::-1], -two_pole(freq, 0.5, [1e6])[::-1])
    with pytest.raises(MeasureError, match="exactly zero"):
        loops.check_negative_feedback(freq, numpy.zeros(freq.size, complex))
    bad = two_pole(freq, 100, [1e6])
    bad[7] = numpy.nan
    with pytest.raises(MeasureError, match="finite"):
        loops.check_negative_feedback(freq, bad)
    with pytest.raises(MeasureError, match="matching"):
        loops.check_negative_feedback(freq[:5], bad)
