import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_fold_with_their_junctions():
    lines = [
        "X1 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=5 l=0.15",
        "X2 s g d b sky130_fd_pr__nfet_01v8 ad=5 as=1 pd=4 ps=3 w=5 l=0.15",
        "X3 d g s b sky130_fd_pr__nfet_01v8 ad=4 as=2 pd=3 ps=4 w=5 l=0.15",
    ]
    [line] = devices(merge.fold(lines))
    words = dict(word.split("=") for word in line.split() if "=" in word)
    assert words["m"] == "3"
    assert line.split()[1:5] == ["d", "g", "s", "b"]
    assert float(words["ad"]) == pytest.approx(6 / 3)
    assert float(words["as"]) == pytest.approx(9 / 3)


def test_other_nets_sizes_and_models_stay_apart():
    lines = [
        "X1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        "X2 d g t b sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        "X3 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "X4 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15",
        "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=50",
        "X6 b a vss sky130_fd_pr__res_high_po_0p35 l=50",
    ]
    assert len(devices(merge.fold(lines))) == 6


def test_capacitors_fold_resistors_and_wires_pass():
    lines = [
        "X1 a b vss sky130_fd_pr__res_high_po_0p35 l=50",
        "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=50",
        "X3 t u sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5",
        "X4 t u sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5",
        "X5 v v v v sky130_fd_pr__pfet_01v8 w=4 l=0.5",
        "Cw0 a vss 1.5e-15",
    ]
    out = merge.fold(lines)
    assert [line.split()[-1] for line in devices(out)] == ["l=50", "l=50", "m=2"]
    assert "Cw0 a vss 1.5e-15" in out


def test_a_folded_line_draws_as_its_copies():
    lines = [f"X{i} d g s b sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5" for i in range(8)]
    lines += ["X9 d g t b sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5"]
    lines += [f"X{10 + i} t u sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=2 mult=2" for i in range(3)]
    folded, single, caps = [dict(word.split("=") for word in line.split() if "=" in word)
                            for line in devices(merge.fold(lines))]
    assert (folded["m"], folded["mult"]) == ("8", "8")
    assert "m" not in single and "mult" not in single
    assert (caps["m"], caps["mult"]) == ("6", "6")


def test_copies_that_share_a_draw_fail():
    with pytest.raises(merge.NetlistError):
        merge.fold(["X1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4",
                    "X2 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=1"])


def test_spice_suffixes():
    assert merge.number("4.75752k") == pytest.approx(4757.52)
    assert merge.number("2u") == pytest.approx(2e-6)
    assert merge.number("3meg") == pytest.approx(3e6)


def test_garbled_lines_fail(tmp_path):
    with pytest.raises(merge.NetlistError):
        merge.fold(["X1 d g s b sky130_fd_pr__nfet_01v8 ad=5x w=5 l=0.15"])
    with pytest.raises(merge.NetlistError):
        merge.fold(["X1 d g sky130_fd_pr__nfet_01v8 w=5 l=0.15"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge.main(["merge.py", str(empty), str(tmp_path / "out.spice")]) == 1
