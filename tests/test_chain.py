import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import chain  # noqa: E402


def test_code_defaults_to_16_and_reads_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert chain.trim_code() == 16
    monkeypatch.setenv("SIGNOFF_CODE", "14")
    assert chain.trim_code() == 14
    monkeypatch.setenv("SIGNOFF_CODE", "3.0")
    assert chain.trim_code() == 3


@pytest.mark.parametrize("text", ["x", "", "32", "-1", "15.5"])
def test_code_garbled_or_out_of_range(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(chain.BenchError):
        chain.trim_code()


def test_code_label():
    assert chain.code_label(16) == "untrimmed"
    assert chain.code_label(14) == "code14"


SINKS_IN_CELL = """.subckt bandstop_gmcell inp inn outp outn ptail vcm vdd vss
xbase inp inn outp outn ptail vdd vss bandstop_gmunit n=30
xcm_b cmo vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
xcm_diode cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
xsink_p outp cmo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=10
xsink_n outn cmo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=10
cw_cmo cmo vss 5f
.ends
"""
SINKS_IN_UNITS = """.subckt bandstop_gmcell inp inn outp outn ptail en0 vcm vdd vss
xbase inp inn outp outn ptail cmo vdd vss bandstop_gmunit n=24
xgroup0 inp inn outp outn ptail0 sink0 vdd vss bandstop_gmunit n=1
xon0 sink0 en0 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xcm_b cmo vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=24 l=1
xcm_diode cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=2
.ends
"""


def test_cmfb_load_follows_the_cell():
    lines = chain.loops.subcircuits(SINKS_IN_CELL)["bandstop_gmcell"]
    assert chain.cmfb_load(lines) == ["xsink_p", "xsink_n"]
    lines = chain.loops.subcircuits(SINKS_IN_UNITS)["bandstop_gmcell"]
    assert chain.cmfb_load(lines) == ["xbase", "xon0"]


def test_cmfb_load_of_the_drawn_bandstop_leaves_out_its_diode_and_amplifier():
    lines = [
        ".subckt bandstop p1 vss",
        "X1 p1 a_cmo vss vss sky130_fd_pr__nfet_01v8 l=1 w=3.5 m=24",
        "X2 vss a_cmo a_cmo vss sky130_fd_pr__nfet_01v8 l=1 w=3.5 m=2",
        "X3 a_cmo vcm a_cmt a_cmt sky130_fd_pr__pfet_01v8_lvt l=1 w=3 m=8",
        "X4 a_cmo en1 a_sink1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5",
        "X5 p1 b_cmo vss vss sky130_fd_pr__nfet_01v8 l=1 w=3.5 m=24",
        "Cw1 a_cmo vss 1e-15",
        ".ends bandstop",
    ]
    assert chain.cmfb_load_flat("a_cmo")(lines) == ["X1", "X4"]


def budget_table(levels, flo=400e6, missing=None):
    """Waves of one run with known tone amplitudes: (pass, notch) peak amplitude a node."""
    time = numpy.arange(0, chain.STOP + 1e-12, 20e-12)
    table = {"time": time}
    for node, (a_pass, a_notch) in levels.items():
        if node != missing:
            table[node] = (a_pass * numpy.cos(2 * numpy.pi * (flo + 1e6) * time)
                           + a_notch * numpy.cos(2 * numpy.pi * (flo + 40e6) * time))
    return table


def test_budget_known_answer():
    # source 0.2 V open (0.1 V half), pins 0.05, X 0.2, Y 0.1, out 0.05 at LO + 1 MHz;
    # at LO + 40 MHz the bandstop alone takes 20 dB more
    table = budget_table({"vopen": (0.2, 0.2), "vpins": (0.05, 0.05), "vx": (0.2, 0.2), "vy": (0.1, 0.01),
                          "vout": (0.05, 0.005)})
    out = chain.budget(table, 400e6)
    assert out["budget_bpf_in_pass_db"] == pytest.approx(-6.02, abs=0.02)
    assert out["budget_gm_stage_pass_db"] == pytest.approx(12.04, abs=0.02)
    assert out["budget_bandstop_pass_db"] == pytest.approx(-6.02, abs=0.02)
    assert out["budget_bpf_out_pass_db"] == pytest.approx(-6.02, abs=0.02)
    assert out["budget_bandstop_rejection_db"] == pytest.approx(20.0, abs=0.02)
    assert out["budget_gm_stage_rejection_db"] == pytest.approx(0.0, abs=0.02)
    assert out["budget_bpf_out_rejection_db"] == pytest.approx(0.0, abs=0.02)


def test_budget_missing_node_fails():
    table = budget_table({"vopen": (0.2, 0.2), "vpins": (0.05, 0.05), "vx": (0.2, 0.2), "vy": (0.1, 0.01),
                          "vout": (0.05, 0.005)}, missing="vy")
    with pytest.raises(chain.measure.MeasureError, match="no waveform vy"):
        chain.budget(table, 400e6)


def test_side_by_side_keeps_order_and_raises():
    assert chain.side_by_side(lambda: 1, lambda: 2, lambda: 3) == [1, 2, 3]

    def broken():
        raise chain.BenchError("run failed")

    with pytest.raises(chain.BenchError, match="run failed"):
        chain.side_by_side(lambda: 1, broken)


def deck_with(path, body):
    return f"nicnotch run\n.include {path}\n{body}\n.end\n"


def key_of(path, tran=".tran 1n 1u"):
    return chain.run_key(deck_with(path, tran))


def test_run_key_follows_the_bytes_of_what_is_included(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("r1 a 0 1k\n")
    second.write_text("r1 a 0 1k\n")
    # the same bytes under another folder's name are the same run
    assert key_of(first) == key_of(second)
    # a changed cell or a changed line is another run
    second.write_text("r1 a 0 2k\n")
    assert key_of(first) != key_of(second)
    assert key_of(first) != key_of(first, ".tran 1n 2u")


def test_run_key_leaves_out_comment_lines(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("* The cells of bench notch\nr1 a 0 1k\n")
    second.write_text("* The cells of bench blocker\nr1 a 0 1k\n")
    assert key_of(first) == key_of(second)
    second.write_text("* The cells of bench blocker\nr1 a 0 1k m=2\n")
    assert key_of(first) != key_of(second)


def test_trouble_reads_a_failed_run():
    assert chain.trouble("Circuit: nicnotch run\nNo. of Data Rows : 100\n", 0) == ""
    assert "Timestep too small" in chain.trouble("doAnalyses: TRAN: Timestep too small; time = 1e-9\n", 0)
    assert "Error" in chain.trouble("Error: no such vector vout\n", 0)
    assert chain.trouble("", 1) == "exit 1"


def test_run_key_of_a_missing_include_fails(tmp_path):
    with pytest.raises(chain.BenchError, match="not a file"):
        chain.run_key(deck_with(tmp_path / "gone.spice", ".tran 1n 1u"))


def fake_ngspice(calls, fail=False):
    def run(name, text, place=None):
        calls.append(place)
        if fail:
            raise chain.BenchError(f"ngspice run {name} failed: exit 1")
        (place / "run.log").write_text("log\n")
        (place / "run.txt").write_text("time vout\n0 0.5\n1e-9 0.25\n")
        return "log\n"
    return run


def test_shared_run_runs_once_for_two_benches(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0)
    cells = tmp_path / "cells.spice"
    cells.write_text("r1 a 0 1k\n")
    calls = []
    monkeypatch.setattr(chain, "ngspice", fake_ngspice(calls))
    for bench in ("notch", "blocker"):
        (tmp_path / bench).mkdir()
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / bench))
        table = chain.shared_run(f"{bench}_run", deck_with(cells, ".tran 1n 1u"), store=tmp_path / "store")
        assert list(table["vout"]) == [0.5, 0.25]
        assert (tmp_path / bench / f"{bench}_run.log").read_text() == "log\n"
        assert str(tmp_path / "store") in (tmp_path / bench / f"{bench}_run.run").read_text()
    assert len(calls) == 1


def test_shared_run_that_failed_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0)
    cells = tmp_path / "cells.spice"
    cells.write_text("r1 a 0 1k\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    monkeypatch.setattr(chain, "ngspice", fake_ngspice(calls, fail=True))
    with pytest.raises(chain.BenchError, match="failed"):
        chain.shared_run("notch", deck_with(cells, ".tran 1n 1u"), store=tmp_path / "store")
    monkeypatch.setattr(chain, "ngspice", fake_ngspice(calls))
    table = chain.shared_run("notch", deck_with(cells, ".tran 1n 1u"), store=tmp_path / "store")
    assert list(table["vout"]) == [0.5, 0.25] and len(calls) == 2


def test_stimuli_share_the_passband_tones():
    assert set(chain.quiet(16)) == {"code", "amp1", "amp3", "amp4"}
    assert chain.loud(12)["amp2"] == pytest.approx(chain.leakage())
    assert {key: value for key, value in chain.loud(12).items() if key != "amp2"} == chain.quiet(12)
    # the leakage at -3 dBm is 37 dB above the -40 dBm passband tones
    assert 20 * numpy.log10(chain.leakage() / chain.small()) == pytest.approx(37.0, abs=0.01)


def slot_holder(store, cores):
    """A short run that holds a slot for 50 ms, and the counts of slots held now and at most."""
    import threading
    import time
    holding, most, guard = [0], [0], threading.Lock()

    def one():
        with chain.run_slot(store, cores=cores):
            with guard:
                holding[0] += 1
                most[0] = max(most[0], holding[0])
            time.sleep(0.05)
            with guard:
                holding[0] -= 1

    return one, holding, most


def test_run_slots_hold_at_most_their_number(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "SLOT_WAIT_S", 0.01)
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0)
    one, holding, most = slot_holder(tmp_path, 2)
    chain.side_by_side(*([one] * 5))
    assert most[0] == 2 and holding[0] == 0
    # every slot is free again
    with chain.run_slot(tmp_path, cores=2), chain.run_slot(tmp_path, cores=2):
        pass


def test_run_slots_leave_the_cores_of_running_startups(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "SLOT_WAIT_S", 0.01)
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0)
    assert chain.startups_running(tmp_path) == 0
    one, holding, most = slot_holder(tmp_path, 3)

    with chain.startup_hold(tmp_path, "tt"):
        assert chain.startups_running(tmp_path) == 1
        with chain.startup_hold(tmp_path, "slow_cold"):
            assert chain.startups_running(tmp_path) == 2
            chain.side_by_side(*([one] * 4))
            assert most[0] == 1
        most[0] = 0
        chain.side_by_side(*([one] * 4))
        assert most[0] == 2
    assert chain.startups_running(tmp_path) == 0
    most[0] = 0
    chain.side_by_side(*([one] * 6))
    assert most[0] == 3 and holding[0] == 0


def test_run_slots_keep_one_when_startups_fill_the_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "SLOT_WAIT_S", 0.01)
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0)
    with chain.startup_hold(tmp_path, "tt"), chain.startup_hold(tmp_path, "fast_hot"):
        with chain.run_slot(tmp_path, cores=2):
            pass


def test_run_slots_open_after_the_grace_of_a_new_store(tmp_path, monkeypatch):
    import time
    monkeypatch.setattr(chain, "STARTUP_GRACE_S", 0.4)
    began = time.time()
    with chain.run_slot(tmp_path, cores=2):
        pass
    assert time.time() - began >= 0.35
    began = time.time()
    with chain.run_slot(tmp_path, cores=2):
        pass
    assert time.time() - began < 0.3


def test_differential_loop_of_the_gm_stage_cuts_both_gates_at_their_feedback_resistors():
    entry = [loop for loop in chain.LOOPS if loop[0] == "gm_stage_dm"]
    assert entry and entry == [loop for loop in chain.LOOPS_DRAWN if loop[0] == "gm_stage_dm"]
    _, subckt, nets, moved, moved_is_load, retargeted = entry[0]
    cell = (chain.ROOT / "cells" / "gm_stage.spice").read_text()
    lines = chain.loops.subcircuits(cell)[subckt]
    cut, probes = chain.loops.cut_pair(lines, list(zip(nets, moved)), moved_is_load, 1, 0)
    assert chain.loops.elements_on(cut, "g_p_loopside") == ["xrf_p", "vloopprobe_g_p", "iloopprobe_g_p"]
    assert chain.loops.elements_on(cut, "g_n_loopside") == ["xrf_n", "vloopprobe_g_n", "iloopprobe_g_n"]
    assert chain.loops.elements_on(cut, "g_p")[:3] == ["xcin_p", "xmn_p", "xmp_p"]
    assert [driver for driver, _, _ in probes] == ["g_p_loopside", "g_n_loopside"]
