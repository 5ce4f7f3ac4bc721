import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stability  # noqa: E402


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
    lines = stability.loops.subcircuits(SINKS_IN_CELL)["bandstop_gmcell"]
    assert stability.cmfb_load(lines) == ["xsink_p", "xsink_n"]
    lines = stability.loops.subcircuits(SINKS_IN_UNITS)["bandstop_gmcell"]
    assert stability.cmfb_load(lines) == ["xbase", "xon0"]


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
    assert stability.cmfb_load_flat("a_cmo")(lines) == ["X1", "X4"]


def test_differential_loop_of_the_gm_stage_cuts_both_gates_at_their_feedback_resistors():
    entry = [loop for loop in stability.LOOPS if loop[0] == "gm_stage_dm"]
    assert entry and entry == [loop for loop in stability.LOOPS_DRAWN if loop[0] == "gm_stage_dm"]
    _, subckt, nets, moved, moved_is_load, retargeted = entry[0]
    cell = (stability.ROOT / "cells" / "gm_stage.spice").read_text()
    lines = stability.loops.subcircuits(cell)[subckt]
    cut, probes = stability.loops.cut_pair(lines, list(zip(nets, moved)), moved_is_load, 1, 0)
    assert stability.loops.elements_on(cut, "g_p_loopside") == ["xrf_p", "vloopprobe_g_p", "iloopprobe_g_p"]
    assert stability.loops.elements_on(cut, "g_n_loopside") == ["xrf_n", "vloopprobe_g_n", "iloopprobe_g_n"]
    assert stability.loops.elements_on(cut, "g_p")[:3] == ["xcin_p", "xmn_p", "xmp_p"]
    assert [driver for driver, _, _ in probes] == ["g_p_loopside", "g_n_loopside"]


def test_deck_body_drops_the_title_and_takes_parameters(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text("nicnotch ring-down\n.include $ROOT/benches/drive.spice\n.tran 1n 1u\n.end\n")
    body = stability.deck_body(deck, {"flo": 400e6})
    assert body.splitlines() == [".include $ROOT/benches/drive.spice", ".tran 1n 1u", ".param flo=400000000", ".end"]


def test_deck_body_without_an_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("nicnotch cut\n.tran 1n 1u\n")
    with pytest.raises(stability.BenchError, match="no .end"):
        stability.deck_body(deck, {})


def test_trouble_reads_a_failed_run():
    assert stability.trouble("Doing analysis\ndone\n", 0) == ""
    assert "timestep too small" in stability.trouble("tran: timestep too small; trouble\n", 0)
    assert stability.trouble("", 1) == "exit 1"
