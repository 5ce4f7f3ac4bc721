"""Transient and loop benches of the whole chain: composes ngspice decks, runs them, prints figures.

    python3 benches/chain.py passband     command benches, one corner each
    python3 benches/chain.py startup
    python3 benches/chain.py notch        notch, confirm and blocker run at code 16 or at signoff's code
    python3 benches/chain.py blocker      (--at code=K)
    python3 benches/chain.py confirm
    python3 benches/chain.py stability
    python3 benches/chain.py trim         not built yet: fails with its reason
"""

import contextlib
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy
from concurrent.futures import ThreadPoolExecutor

import loops
import measure

ROOT = Path(__file__).resolve().parents[1]
SMALL_DBM = -40.0
LEAKAGE_DBM = -3.0
UNTRIMMED_CODE = 16
STABILITY_LO = 400e6
STARTUP_LO, RAMP, STARTUP_STOP = 250e6, 1e-6, 9.05e-6
# chain transients: reltol looser than ngspice's default, the local truncation error (trtol 7) placing the steps
# at the clock edges under a 100 ps ceiling; against a 20 ps ceiling with trtol 20 the notch run at tt read
# 0.09 dB more gain, nearer a 10 ps run, and the same rejection, in about 15 % less CPU time (design notes)
TOLERANCES = ".options method=trap reltol=3e-3 trtol=7"
# KLU solver for the chain transients: same figures in 23 % less CPU time (notch bench, tt)
KLU = ".options klu"
# the startup run judges averages over an LO period to 2 %: a 200 ps ceiling with KLU moved its figures at tt
# by at most 0.02 us against 50 ps without, in 54 % less CPU time
STARTUP_CEILING = 200e-12
# the startup runs are the longest of CI (about an hour of CPU each) and start with the others (make signoff):
# every other chain run yields to them, so that they are not the tail
SHORT_RUN_NICE, STARTUP_NICE = 10, 0
# short chain transients and startup runs together take at most the machine's cores: with every run of CI at once
# (35 on 8 cores) a 1.5 us run took 19 CPU minutes against 11 on a quiet machine, and with six short runs beside
# the startup runs the cores of the finished startup runs stood idle for the last half hour (design notes)
RUN_CORES = os.cpu_count() or 8
SLOT_WAIT_S = 5
# a new store's slots open this long after its first request, so that the startup runs, which signoff starts
# with the rest, hold their locks first: in the clean-clone CI run of 7a4a47c eight short runs took slots
# before the three startup runs had theirs
STARTUP_GRACE_S = 20
# reltol 1e-2 against 3e-3 moved the settling at tt by 0.012 us in 12 % less CPU time (design notes)
STARTUP_TOLERANCES = ".options method=trap reltol=1e-2 trtol=20"
# settling before each window: the notch run read the same gain and rejection after 0.4 us as after 0.5 us to
# 0.03 dB at tt, slow_cold and fast_hot, and slow_cold's gain 0.05 dB high after 0.3 us (design notes)
SETTLE = 0.4e-6
STOP = SETTLE + 1e-6
TRAN_STEP, TRAN_CEILING = 20e-12, 100e-12
CONFIRM_WINDOW = 0.5e-6
# inner nets read by the benches
# the bandstop's port xcp is the top level's net xc_p; p0 to p3 and n0 to n3 are labelled in its layout
SWITCH = {"gate": "xdut.gb0", "drain": "xdut.xc_p", "source": "xdut.xbs.p0"}
X_SIDES = ("xdut.x_p", "xdut.x_n")
RESONANCE = ("xdut.xbs.p0", "xdut.xbs.p2")
# self-biased nets of the top level and the labelled switched nodes, which the extracted bandstop keeps
# the node-to-node budget of the notch run: X and Y of the top level
BUDGET_SECTIONS = ["bpf_in", "gm_stage", "bandstop", "bpf_out"]

# every chain transient writes the same waves, so that benches asking for the same stimulus share one run
WAVE_LINES = [
    ("vout", "v(rfout_p) - v(rfout_n)"),
    ("vpins", "v(rfin_p) - v(rfin_n)"),
    ("vopen", "v(gp5) - v(gn5)"),
    ("ivdd", "i(vvdd)"),
    ("vx", "v(xdut.x_p) - v(xdut.x_n)"),
    ("vy", "v(xdut.y_p) - v(xdut.y_n)"),
    ("vx_p", f"v({X_SIDES[0]})"),
    ("vx_n", f"v({X_SIDES[1]})"),
    ("vgate", f"v({SWITCH['gate']})"),
    ("vdrain", f"v({SWITCH['drain']})"),
    ("vsource", f"v({SWITCH['source']})"),
    ("vres", f"v({RESONANCE[0]}) - v({RESONANCE[1]})"),
]
SAVES = ".save " + " ".join(sorted(set(re.findall(r"[vi]\([\w.]+\)", " ".join(e for _, e in WAVE_LINES)))))
# the runs of the store, one folder each, named by what they simulate
STORE = ROOT / "build" / "runs"
STARTUP_NODES = ["xdut.vcm", "xdut.ptail", "xdut.x_p", "xdut.x_n", "xdut.xbs.p0", "xdut.xbs.n0", "xdut.xc_p", "rfout_p"]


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


def lo_frequency(default=None):
    return float(setting("flo", default))


def trim_code():
    """The code of the notch, confirm and blocker runs: signoff's parameter code (--at code=K), else 16."""
    text = os.environ.get("SIGNOFF_CODE", str(UNTRIMMED_CODE))
    try:
        code = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE={text} is not a code") from None
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"SIGNOFF_CODE={text} is not a code from 0 to 31")
    return int(code)


def code_label(code):
    """Figures at code 16 are the untrimmed ones; at any other code they name it."""
    return "untrimmed" if code == UNTRIMMED_CODE else f"code{code}"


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


def ngspice(name, text, place=None, nice=SHORT_RUN_NICE):
    """Run one deck in the bench's folder (or in place); fail on any error the log shows."""
    place = place or folder()
    deck, log = place / f"{name}.sp", place / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["nice", "-n", str(nice), "ngspice", "-b", "-o", str(log), str(deck)], cwd=place,
                          stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace") if log.exists() else ""
    failed = trouble(report, done.returncode)
    if failed:
        raise BenchError(f"ngspice run {name} failed: {failed}; see {log}")
    return report


def compose(name, params, body, saves=SAVES, cells=None, supply="vvdd vdd 0 {vdd}"):
    """A deck of the chain at this corner: kit header, cells, the top level and its testbench."""
    values = {"flo": lo_frequency(STABILITY_LO), **params}
    cells = cells or [setting("netlist"), ROOT / "cells" / "nicnotch.spice"]
    return "\n".join([
        f"nicnotch {name}",
        f".include {setting('header')}",
        *(f".include {path}" for path in cells),
        f".include {ROOT}/benches/drive.spice",
        supply,
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
        saves,
        *body,
        ".end",
        "",
    ])


def run_key(text):
    """A name for what a deck simulates: its lines, with each included file's lines in place of the include.

    Comment lines (a first character *) are left out, so that signoff's cells of two benches, which differ
    only in the comment that names the bench, give one run.
    """
    digest = hashlib.sha256()
    for line in text.splitlines():
        included = re.match(r"(?i)\s*\.include\s+(\S+)\s*$", line)
        if included:
            path = Path(included.group(1))
            if not path.is_file():
                raise BenchError(f"the deck includes {path}, which is not a file")
            lines = path.read_text(errors="replace").splitlines()
        else:
            lines = [line]
        for piece in lines:
            if not piece.startswith("*"):
                digest.update(piece.encode() + b"\n")
    return digest.hexdigest()[:24]


def startups_running(store):
    """How many startup runs hold their lock in the store's slot folder now."""
    held = 0
    for path in sorted((store / "slots").glob("startup_*")):
        with open(path, "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                held += 1
    return held


@contextlib.contextmanager
def startup_hold(store, name):
    """A startup run's lock for as long as it simulates, so that short runs leave its core to it."""
    folder = store / "slots"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"startup_{name}", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def run_slot(store, cores=None):
    """Hold one of the store's slots for short runs: a lock on an open file, kept until the file is closed.

    The slots are the cores less the startup runs simulating now, one at least, so that a short run starts
    on the core of a startup run that has ended. They open STARTUP_GRACE_S after the store's first request.
    """
    cores = cores or RUN_CORES
    folder = store / "slots"
    folder.mkdir(parents=True, exist_ok=True)
    opened = folder / "opened"
    with contextlib.suppress(FileExistsError):
        opened.touch(exist_ok=False)
    time.sleep(max(0.0, STARTUP_GRACE_S - (time.time() - opened.stat().st_mtime)))
    while True:
        slots = max(1, cores - startups_running(store))
        for index in range(slots):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_WAIT_S)


def shared_run(name, text, store=None):
    """The table of a deck, run once in the store for every bench that asks for the same simulation.

    A bench that asks while another runs it waits on the run's lock. The bench's folder gets the deck's
    log under its own name and a line that names the store's folder; a failed run leaves no table behind.
    """
    place = (store or STORE) / run_key(text)
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (place / "done").exists():
            (place / "run.txt").unlink(missing_ok=True)
            with run_slot(store or STORE):
                ngspice("run", text, place)
            (place / "done").write_text(f"first asked for as {name} in {folder()}\n")
    shutil.copyfile(place / "run.log", folder() / f"{name}.log")
    (folder() / f"{name}.run").write_text(f"{name}: the run in {place}\n")
    return measure.read_table(place / "run.txt")


def transient(name, params, stop=STOP, start=SETTLE):
    """One chain transient at this corner, from the store: a table of every wave that a bench reads."""
    body = [
        f".tran {TRAN_STEP:g} {stop:g} {start - 10e-9:g} {TRAN_CEILING:g}",
        TOLERANCES,
        KLU,
        ".control",
        "run",
        *(f"let {wave} = {expression}" for wave, expression in WAVE_LINES),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata run.txt {' '.join(wave for wave, _ in WAVE_LINES)}",
        ".endc",
    ]
    return shared_run(name, compose("run", params, body))


def side_by_side(*calls):
    """Independent runs of one bench at once, each its own single-threaded ngspice; their results in order.

    The bench's wall time is then that of its longest run, not of their sum; the CPU time is the same.
    """
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def tone_gain(table, freq, start=SETTLE, stop=STOP):
    """Gain of one tone against half the open-circuit differential source phasor of that tone."""
    output = measure.tone(table["time"], measure.column(table, "vout"), freq, start, stop)
    source = measure.tone(table["time"], measure.column(table, "vopen"), freq, start, stop)
    return measure.gain_db(output, abs(source) / 2)


def small():
    return measure.source_amplitude(SMALL_DBM)


def leakage():
    return measure.source_amplitude(LEAKAGE_DBM)


def quiet(code):
    """The passband stimulus: three small tones, at LO + 1, LO - 2 and LO + 3 MHz."""
    return {"code": code, "amp1": small(), "amp3": small(), "amp4": small()}


def loud(code):
    """The notch stimulus: the passband's three small tones and the leakage at LO + 40 MHz at its own level."""
    return {**quiet(code), "amp2": leakage()}


def passband():
    """Gain at LO + 1 MHz, worst return loss over the three passband tones, supply power; code 16."""
    flo, vdd = lo_frequency(), float(setting("vdd"))
    table = transient("passband", quiet(UNTRIMMED_CODE))
    tones = {"lo_plus_1": flo + 1e6, "lo_minus_2": flo - 2e6, "lo_plus_3": flo + 3e6}
    figure("gain_db", tone_gain(table, tones["lo_plus_1"]))
    losses = {}
    for label, freq in tones.items():
        pins = measure.tone(table["time"], measure.column(table, "vpins"), freq, SETTLE, STOP)
        source = measure.tone(table["time"], measure.column(table, "vopen"), freq, SETTLE, STOP)
        losses[label] = measure.return_loss_db(pins, source)
        figure(f"return_loss_{label}_db", min(losses[label], 99.0))
    figure("return_loss_db", min(measure.worst(losses)[1], 99.0))
    figure("power_mw", measure.power_mw(table["time"], measure.column(table, "ivdd"), vdd, SETTLE, STOP))


def startup():
    """Settling of every self-biased node after a supply ramp, with clocks and iref present."""
    waves = [f"n{index}" for index in range(len(STARTUP_NODES))]
    body = [
        f".tran {STARTUP_CEILING:g} {STARTUP_STOP:g} 0 {STARTUP_CEILING:g}",
        STARTUP_TOLERANCES,
        KLU,
        ".control",
        "run",
        *(f"let {wave} = v({node})" for wave, node in zip(waves, STARTUP_NODES)),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata startup.txt {' '.join(waves)}",
        ".endc",
    ]
    saves = ".save " + " ".join(f"v({node})" for node in STARTUP_NODES)
    ramp = f"vvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"
    with startup_hold(STORE, setting("corner", "here")):
        ngspice("startup", compose("startup", {"flo": STARTUP_LO, "code": UNTRIMMED_CODE}, body, saves, supply=ramp),
                nice=STARTUP_NICE)
    table = measure.read_table(folder() / "startup.txt")
    times = {}
    for wave, node in zip(waves, STARTUP_NODES):
        settle, moving = measure.settle_us(table["time"], measure.column(table, wave), 1 / STARTUP_LO, RAMP)
        label = re.sub(r"\W+", "_", node).strip("_")
        figure(f"settle_{label}_us", settle)
        if moving:
            print(f"note: {node} still drifts in the last microsecond, so the run length is given")
        times[label] = settle
    figure("settle_us", measure.worst(times, lowest=False)[1])


# command benches

def notch():
    """Rejection at code 16, or at signoff's code, with the notch tone at the leakage's own level and a small passband tone."""
    flo, code = lo_frequency(), trim_code()
    label = code_label(code)
    table = transient("notch", loud(code))
    passband_db = tone_gain(table, flo + 1e6)
    figure(f"gain_{label}_db", passband_db)
    figure(f"rejection_{label}_db", measure.rejection_db(passband_db, tone_gain(table, flo + 40e6)))
    figure(f"code_{label}" if code == UNTRIMMED_CODE else "code", code)
    for name, value in budget(table, flo).items():
        figure(name, value)


def budget(table, flo):
    """Node-to-node gain at LO + 1 MHz and LO + 40 MHz and the rejection of each section, from one run.

    Sections: bpf_in and the match (the pins against half the open source), gm_stage (X over the pins), the
    bandstop with its coupling and R_L (Y over X), R_O and bpf_out (the output over Y).
    """
    nodes = ["vpins", "vx", "vy", "vout"]
    gains = {}
    for tone, freq in (("pass", flo + 1e6), ("notch", flo + 40e6)):
        phasors = {node: measure.tone(table["time"], measure.column(table, node), freq, SETTLE, STOP) for node in nodes}
        source = abs(measure.tone(table["time"], measure.column(table, "vopen"), freq, SETTLE, STOP)) / 2
        levels = [source] + [abs(phasors[node]) for node in nodes]
        for section, (low, high) in zip(BUDGET_SECTIONS, zip(levels, levels[1:])):
            gains[(section, tone)] = measure.gain_db(high, low)
    out = {}
    for section in BUDGET_SECTIONS:
        out[f"budget_{section}_pass_db"] = gains[(section, "pass")]
        out[f"budget_{section}_rejection_db"] = gains[(section, "pass")] - gains[(section, "notch")]
    return out


def blocker():
    """Compression of a small tone at LO + 1 MHz under the leakage at LO + 40 MHz, and the swings it leaves.

    x_peak_v: the larger of the two sides' peak departures from their means at X over the window.
    node_peak_v: the tone at the leakage's baseband offset on a switched node, half of p0 - p2.
    """
    flo, code = lo_frequency(), trim_code()
    pass_freq, notch_freq = flo + 1e6, flo + 40e6
    alone, loud_run = side_by_side(lambda: transient("blocker_off", quiet(code)),
                                   lambda: transient("blocker_on", loud(code)))
    alone_db, label = tone_gain(alone, pass_freq), code_label(code)
    figure(f"compression_{label}_db", measure.compression_db(alone_db, tone_gain(loud_run, pass_freq)))
    figure(f"blocker_rejection_{label}_db", measure.rejection_db(alone_db, tone_gain(loud_run, notch_freq)))
    inside = loud_run["time"] >= SETTLE
    waves = {name: measure.column(loud_run, name)[inside] for name in ("vgate", "vdrain", "vsource")}
    figure("switch_vgs_min_v", measure.conducting_vgs_min(waves["vgate"], waves["vdrain"], waves["vsource"],
                                                          float(setting("vdd"))))
    sides = [measure.column(loud_run, "vx_p"), measure.column(loud_run, "vx_n")]
    figure("x_peak_v", measure.peak_departure_v(loud_run["time"], sides, SETTLE, STOP))
    node = measure.tone(loud_run["time"], measure.column(loud_run, "vres"), notch_freq - flo, SETTLE, STOP) / 2
    figure("node_peak_v", abs(node))


def confirm():
    """Output at the notch tone for the code and its two neighbours, the leakage alone at its own level.

    The code is 16, or signoff's code parameter. Only the notch tone is read, so a 0.5 us window on the
    2 MHz grid of that tone and the LO serves. The passband tones stay out: LO + 1 and LO + 3 MHz are not
    on that grid, and their spill into the notch tone's bin moved the loss by about 0.3 dB.
    """
    flo, centre = lo_frequency(), trim_code()
    if not 1 <= centre <= 30:
        raise BenchError(f"code {centre} has no neighbour on both sides")
    stop = SETTLE + CONFIRM_WINDOW
    codes = (centre - 1, centre, centre + 1)
    tables = side_by_side(*(lambda code=code: transient(f"confirm_{code}", {"code": code, "amp2": leakage()}, stop=stop)
                            for code in codes))
    levels = {}
    for code, table in zip(codes, tables):
        levels[code] = tone_gain(table, flo + 40e6, SETTLE, stop)
        figure(f"output_code{code}_db", levels[code])
    figure(f"loss_{code_label(centre)}_db", levels[centre] - measure.worst(levels)[1])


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
            body = [
                ".control",
                "op",
                "ac dec 40 1e3 20e9",
                *vectors,
                "set wr_singlescale",
                "set wr_vecnames",
                "option numdgt=9",
                f"wrdata {deck_name}.txt {' '.join(columns)}",
                ".endc",
            ]
            ngspice(deck_name, compose(deck_name, {"code": UNTRIMMED_CODE, "held": 1}, body, saves="",
                                       cells=[folder() / f"{deck_name}.cells"]))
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

    burst_end = SETTLE
    table = transient("ring_down", {"code": UNTRIMMED_CODE, "amp2": small(), "stop2": burst_end},
                      stop=burst_end + 1e-6, start=burst_end - 0.2e-6)
    figure("ring_decay", measure.envelope_ratio(table["time"], measure.column(table, "vres"), 40e6, burst_end))
    if failed:
        raise BenchError("no phase margin for " + "; ".join(failed))


def trim():
    """The tester procedure on the model picks the code; neither is built yet, so no code can be printed."""
    raise BenchError("the real-number model and the tester procedure are not built yet, so no code is picked")


COMMANDS = {"trim": trim, "passband": passband, "startup": startup, "notch": notch, "blocker": blocker, "confirm": confirm,
            "stability": stability}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: chain.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]]()
    except (BenchError, measure.MeasureError) as error:
        print(f"chain.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
