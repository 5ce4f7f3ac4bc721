"""The main job: one passband and one notch run of the chain at 400 MHz LO, code 16, no mismatch samples.

    python3 benches/main_job.py [--corner tt] [--out build/sim]

The runs go through signoff sim, which composes them at the corner, one call a bench side by side,
because signoff refuses a parameter that a bench's deck never uses. The passband run leaves out the
return-loss tones (rltones=0), so that it is as short as the notch run. The job prints the figures that
each run's post script wrote, with the run's folder, and fails when a run left no figures: a simulation
or a measurement that failed. It judges no row; signoff run does.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/nicnotch.toml"
SHOWN = {"passband": ["gain_db", "power_mw"], "notch": ["gain_untrimmed_db", "rejection_untrimmed_db"]}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class JobError(RuntimeError):
    pass


def run_folder(out, bench, corner):
    """The one folder in which signoff sim ran the bench at the corner."""
    found = sorted(path for path in (out / "spec" / bench).glob(f"{corner}_*") if path.is_dir())
    if len(found) != 1:
        raise JobError(f"expected one run of {bench} at {corner} under {out / 'spec' / bench}, found {len(found)}")
    return found[0]


def figures(folder):
    """The figures that the post script printed in the run's folder."""
    path = folder / "post.log"
    if not path.is_file():
        raise JobError(f"{folder} holds no post.log: the simulation did not finish (see run.log there)")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise JobError(f"{path}: {line!r} is not a figure") from None
    return values


def commands(corner, out):
    """One signoff sim a bench, each into its own folder: rltones is a parameter of the passband deck alone."""
    extra = {"passband": ["--at", "rltones=0"], "notch": []}
    return {bench: ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "flo=400e6", *extra[bench],
                    "--samples", "0", "-j", "1", "--out", str(out / bench)] for bench in SHOWN}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/sim")
    args = parser.parse_args(argv[1:])
    out = ROOT / args.out
    started = {}
    for bench, command in commands(args.corner, out).items():
        print("$", " ".join(command), flush=True)
        started[bench] = subprocess.Popen(command, cwd=ROOT)
    codes = {bench: job.wait() for bench, job in started.items()}
    try:
        for bench, code in codes.items():
            if code not in (0, 1):
                raise JobError(f"signoff sim of {bench} exited {code}")
        print(f"== main job at {args.corner}, 400 MHz LO, code 16, no mismatch samples "
              "(extracted bandstop core, the other blocks schematic)")
        for bench, names in SHOWN.items():
            folder = run_folder(out / bench, bench, args.corner)
            values = figures(folder)
            missing = [name for name in names if name not in values]
            if missing:
                raise JobError(f"the {bench} run printed no {', '.join(missing)}; see {folder}")
            for name in names:
                print(f"{bench}.{name} = {values[name]:.2f}")
            print(f"   run folder {folder}")
    except (JobError, OSError) as error:
        print(f"main job: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
