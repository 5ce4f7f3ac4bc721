"""Stability bench of the chain: phase margin of every feedback loop by double injection in .ac, with the
switches held in one phase, and the ring-down of the shifted resonance from the plain deck benches/ring_down.sp.

    python3 benches/stability.py       a command bench, one corner each, through signoff
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import loops
import measure

ROOT = Path(__file__).resolve().parents[1]
UNTRIMMED_CODE = 16
STABILITY_LO = 400e6


def cmfb_load(lines):
    """What the CMFB output cmo drives: every element on it but the amplifier's own devices (xcm_*) and capacitors."""
    return [name for name in loops.elements_on(lines, "cmo") if not name.lower().startswith(("xcm_", "c"))]


GM_LOOPS = [
    # name, subcircuit, net, moved elements (or a function of the subcircuit's lines that names them),
    # moved side is the load, instance path to retarget; two nets and two lists of moved elements cut both
    # at once with antiphase injection, for the differential mode
    ("gm_stage_p", "gm_stage", "g_p", ["xrf_p"], False, None),
    ("gm_stage_n", "gm_stage", "g_n", ["xrf_n"], False, None),
    # a cut of one gate sees the common-mode loop, negative through the shared resistors, with the
    # differential one, which the signal sees
    ("gm_stage_dm", "gm_stage", ("g_p", "g_n"), (["xrf_p"], ["xrf_n"]), False, None),
]
LOOPS = GM_LOOPS + [
    ("cmfb_ip", "bandstop_gmcell", "cmo", cmfb_load, True, ("bandstop", "xgmp_i")),
    ("cmfb_qp", "bandstop_gmcell", "cmo", cmfb_load, True, ("bandstop", "xgmp_q")),
    ("cmfb_in", "bandstop_gmcell", "cmo", cmfb_load, True, ("bandstop", "xgmn_i")),
    ("cmfb_qn", "bandstop_gmcell", "cmo", cmfb_load, True, ("bandstop", "xgmn_q")),
]
INSTANCE = {"gm_stage": "xdut.xgm", "bandstop": "xdut.xbs"}


def cmfb_load_flat(net):
    """The same load in the drawn bandstop's flat netlist: the nFETs on the cell's cmo but its diode."""
    def chosen(lines):
        names = []
        for line in lines:
            words = line.split()
            if not words or words[0][0].lower() != "x" or net not in words:
                continue
            nodes = words[1:loops._nodes(words)[-1] + 2]
            drain, gate, source = nodes[:3]
            if "nfet" in nodes[-1] and not (gate == net and net in (drain, source)):
                names.append(words[0])
        return names
    return chosen


# the drawn bandstop is one flat subcircuit, in which each gm cell's nets carry its instance name
LOOPS_DRAWN = GM_LOOPS + [(name, "bandstop", f"{cell}_cmo", cmfb_load_flat(f"{cell}_cmo"), True, None)
                           for name, cell in (("cmfb_ip", "xgmp_i"), ("cmfb_qp", "xgmp_q"), ("cmfb_in", "xgmn_i"),
                                              ("cmfb_qn", "xgmn_q"))]


class BenchError(RuntimeError):
    """A run that failed, or a figure that could not be formed."""


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; run this through signoff")
    return value


def folder():
    return Path(setting("dir"))


def figure(name, value):
    if value is None or isinstance(value, float) and math.isnan(value):
        raise BenchError(f"the figure {name} has no value")
    print(f"{name} = {value:.6g}")


def trouble(report, returncode):
    """What a run's log shows of a failure, or an empty string."""
    lines = re.findall(r"(?im)^.*(?:\berror\b|simulation interrupted|timestep too small|aborted|singular matrix).*$", report)
    if returncode != 0 or lines:
        return " / ".join(lines[:3]) or f"exit {returncode}"
    return ""


def ngspice(name, text):
    """Run one deck in the bench's folder; fail on any error the log shows."""
    deck, log = folder() / f"{name}.sp", folder() / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder(),
                          stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace") if log.exists() else ""
    failed = trouble(report, done.returncode)
    if failed:
        raise BenchError(f"ngspice run {name} failed: {failed}; see {log}")
    return report


def compose(name, body, cells=None):
    """A deck of the chain at this corner: kit header, cells, the top level, then body.

    body is a plain deck's text without its title line; its $ROOT includes name files of this project.
    """
    cells = cells or [setting("netlist")]
    return "\n".join([
        f"nicnotch {name}",
        f".include {setting('header')}",
        *(f".include {path}" for path in cells),
        body.replace("$ROOT", str(ROOT)),
        "",
    ])


def deck_body(path, params):
    """A plain deck of benches/ without its title line, with parameters that follow it."""
    lines = Path(path).read_text().splitlines()[1:]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{path} has no .end line")
    ending = ends[-1]
    settings = [".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items())] if params else []
    return "\n".join(lines[:ending] + settings + [".end"])


def stability():
    """Phase margin of every feedback loop from double injection in .ac, and the ring-down of the notch.

    Each CMFB loop also prints its loop gain at the lowest frequency. A loop with no unity crossing has no
    phase margin, and a loop whose feedback is positive at low frequency has none that counts: its margin
    and the worst margin are then not printed and the bench fails with that reason at its end.
    """
    cells = Path(setting("netlist")).read_text()
    top = (ROOT / "cells" / "nicnotch.spice").read_text()
    margins, failed = {}, []
    drawn = "bandstop_gmcell" not in loops.subcircuits(cells)
    for name, subckt, net, moved, moved_is_load, retargeted in LOOPS_DRAWN if drawn else LOOPS:
        runs = {}
        for label, (tv, ti) in {"v": (1, 0), "i": (0, 1)}.items():
            parts = loops.subcircuits(cells)
            if subckt not in parts:
                raise BenchError(f"the netlist has no subcircuit {subckt}")
            if isinstance(net, tuple):
                sides = list(zip(net, moved))
                lines, probes = loops.cut_pair(parts[subckt], sides, moved_is_load, tv, ti)
            else:
                names = moved(parts[subckt]) if callable(moved) else moved
                lines, driver, load = loops.cut(parts[subckt], net, names, moved_is_load, tv, ti)
                probes = [(driver, load, loops.PROBE_V)]
            path = INSTANCE[retargeted[0] if retargeted else subckt]
            if retargeted:
                lines[0] = lines[0].replace(subckt, f"{subckt}_probe", 1)
                parent = loops.retarget(parts[retargeted[0]], retargeted[1], f"{subckt}_probe")
                path = f"{path}.{retargeted[1]}"
                netlist = cells + "\n" + "\n".join(lines) + "\n" + "\n".join(parent).replace(
                    f".subckt {retargeted[0]} ", f".subckt {retargeted[0]}_loop ", 1)
                top_text = top.replace(f" {retargeted[0]}\n", f" {retargeted[0]}_loop\n")
            else:
                if "\n".join(parts[subckt]) not in cells:
                    raise BenchError(f"the subcircuit {subckt} is not found as one block of lines in the netlist")
                netlist = cells.replace("\n".join(parts[subckt]), "\n".join(lines))
                top_text = top
            deck_name = f"loop_{name}_{label}"
            (folder() / f"{deck_name}.cells").write_text(netlist + "\n" + top_text)
            vectors, columns = [], []
            for index, (driver, load, source) in enumerate(probes):
                vectors += [f"let vdrv{index} = v({path}.{driver})", f"let vload{index} = v({path}.{load})",
                            f"let iprobe{index} = i(v.{path}.{source})"]
                columns += [f"{part}({vector}{index})" for vector in ("vdrv", "vload", "iprobe")
                            for part in ("real", "imag")]
            body = "\n".join([
                f".include {ROOT}/benches/drive.spice",
                "vvdd vdd 0 {vdd}",
                f".param flo={STABILITY_LO:.9g} code={UNTRIMMED_CODE} held=1",
                ".control",
                "op",
                "ac dec 40 1e3 20e9",
                *vectors,
                "set wr_singlescale",
                "set wr_vecnames",
                "option numdgt=9",
                f"wrdata {deck_name}.txt {' '.join(columns)}",
                ".endc",
                ".end",
            ])
            ngspice(deck_name, compose(deck_name, body, cells=[folder() / f"{deck_name}.cells"]))
            runs[label] = numpy.loadtxt(folder() / f"{deck_name}.txt", skiprows=1, ndmin=2)
            if runs[label].shape[1] != 1 + len(columns):
                raise BenchError(f"{deck_name}.txt has {runs[label].shape[1]} columns, not {1 + len(columns)}")
        freq = runs["v"][:, 0]

        def phasors(label, index, quantity):
            column = 1 + 6 * index + 2 * quantity
            return runs[label][:, column] + 1j * runs[label][:, column + 1]

        sides = range(len(probes))
        v_driver = [phasors("v", index, 0) for index in sides]
        v_load = [phasors("v", index, 1) for index in sides]
        current = [phasors("i", index, 2) for index in sides]
        if len(probes) == 2:
            gain = loops.differential_loop_gain(v_driver, v_load, current)
        else:
            gain = loops.loop_gain(v_driver[0], v_load[0], current[0])
        if name.startswith("cmfb"):
            figure(f"lf_gain_{name}_db", loops.low_frequency_gain_db(freq, gain))
        try:
            loops.check_negative_feedback(freq, gain)
            margins[name] = loops.phase_margin(freq, gain)
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        figure(f"phase_margin_{name}_deg", margins[name])
    if not failed:
        figure("phase_margin_deg", measure.worst(margins)[1])

    ngspice("ring_down", compose("ring_down", deck_body(ROOT / "benches" / "ring_down.sp", {"flo": STABILITY_LO})))
    figure("ring_decay", measure.ring_decay(folder()))
    if failed:
        raise BenchError("no phase margin for " + "; ".join(failed))



def main(argv):
    if len(argv) != 1:
        print("usage: stability.py, as a command bench of signoff", file=sys.stderr)
        return 2
    try:
        stability()
    except (BenchError, measure.MeasureError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
