"""Drain current spread of folded kit devices: one unit, m alone, m with mult, and separate copies.

Runs tests/cases/folded_mismatch.sp once a seed (the kit draws AGAUSS when ngspice reads the deck), two ngspice
processes at a time, then once with mismatch off. Prints each case's mean and sigma a unit and the sigma's ratio to
one unit's; fails when a run fails, an output line is missing, or the ratios are not the expected ones: m alone
about 1, m with mult and eight copies about 1/sqrt(8), and m alone equal to m with mult with mismatch off.

    python3 tests/folded_mismatch.py [SEEDS]
"""

import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECK = Path(__file__).resolve().parent / "cases" / "folded_mismatch.sp"
CASES = tuple(f"{device}_{case}" for device in ("pfet", "nfet") for case in "uabc")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def deck(text, seed, mismatch):
    """The deck with its seed and mismatch switch set; fails when either line is missing."""
    text, seeds = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=\d", f".param MC_MM_SWITCH={mismatch}", text, flags=re.M)
    if seeds != 1 or switches != 1:
        raise ValueError("the deck needs one '.option seed=' and one '.param MC_MM_SWITCH=' line")
    return text


def currents(output):
    """Each case's current a unit from ngspice's print; fails on a missing or garbled case."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in CASES:
            found[match.group(1)] = float(match.group(2))
    missing = [case for case in CASES if case not in found]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    return found


def run(seed, mismatch=1):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(deck(DECK.read_text(), seed, mismatch))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed at seed {seed}: {done.stderr.strip()[-400:]}")
    return currents(done.stdout)


def main(argv):
    count = int(argv[1]) if len(argv) > 1 else 40
    seeds = list(range(1, count + 1))
    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = list(pool.map(run, seeds))
    print(f"seeds {seeds[0]}..{seeds[-1]}, tt, 27 C; currents a unit")
    print("| case | mean (uA) | sigma (nA) | sigma / mean (%) | sigma / sigma of u |")
    print("| --- | --- | --- | --- | --- |")
    ratios = {}
    for device in ("pfet", "nfet"):
        unit = statistics.stdev(sample[f"{device}_u"] for sample in samples)
        for case in "uabc":
            values = [sample[f"{device}_{case}"] for sample in samples]
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            ratios[f"{device}_{case}"] = sigma / unit
            print(f"| {device}_{case} | {mean * 1e6:.3f} | {sigma * 1e9:.1f} | {100 * sigma / mean:.2f} | {sigma / unit:.3f} |")
    quiet = run(1, mismatch=0)
    print("mismatch off: " + ", ".join(f"{case}={quiet[case]:.10e}" for case in CASES))
    expected = {"u": (1, 1), "a": (0.6, 1.7), "b": (0.2, 0.6), "c": (0.2, 0.6)}
    faults = [case for case in ratios if not expected[case[-1]][0] <= ratios[case] <= expected[case[-1]][1]]
    faults += [f"{device} a and b differ with mismatch off" for device in ("pfet", "nfet")
               if abs(quiet[f"{device}_a"] - quiet[f"{device}_b"]) > 1e-6 * abs(quiet[f"{device}_a"])]
    if faults:
        print("folded_mismatch: not as expected: " + "; ".join(faults), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
