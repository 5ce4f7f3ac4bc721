"""Best code on transistors at one corner and temperature: a stand-in until the model and the tester procedure exist.

    python3 benches/best_code.py --corner tt [--temp 27] [--centre K] [--out build/best_code]
    python3 benches/best_code.py --crossed --corner fast_cold      (a crossing of benches/chain_crossed.toml)

1. Coarse pick: the bandstop bench's notch offset at code 16, then at the code that this first figure points
   to, and the code k that puts the notch at LO + 40 MHz, linear in the code between the two.
2. The chain at k - 1, k and k + 1 with the leakage (the notch bench at the three codes side by side), and the
   code with the highest rejection; where that is an edge code, the window moves one code that way, twice at most.
3. The blocker bench at that code, for the compression of the passband tone and the swing at X.
With --centre K the coarse pick is skipped and the chain runs at K - 1, K and K + 1.

Every simulation runs through signoff sim, so the kit, corner and temperature are signoff's. It prints the code,
its distance from either end of the 5-bit range and the rejection there. No locked row is met by it.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import measure
import simlines

ROOT = Path(__file__).resolve().parents[1]
CHAIN = "signoff/nicnotch.toml"
BLOCK = "signoff/bandstop.toml"
# the crossed corners: the chain's command benches and the bandstop bench in one configuration
CROSSED = "benches/chain_crossed.toml"
FIRST_CODE, BASE_UNITS = 16, 24
MOVES = 2
TARGET_MHZ = 40.0
LAST_CODE = 31


class PickError(RuntimeError):
    pass


def simulate(config, benches, corner, ats, out, cores=1):
    """One signoff sim call, echoed as it runs; the runs it reports, each of which must have its figures.

    signoff sim exits 1 when a row that the bench feeds gets no figure, which the trimmed rows do until the
    model exists, so its exit alone decides nothing here; a failed run does.
    """
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "-j", str(cores),
               "--out", str(out)]
    for at in ats:
        command += ["--at", at]
    print("$", " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            print("  " + line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    if run.returncode not in (0, 1):
        raise PickError(f"signoff sim exited {run.returncode}")
    found = simlines.runs(lines, benches)
    failed = [f"{item.bench} at {item.corner} {item.params}: {item.text}" for item in found if item.failed]
    if failed:
        raise PickError("a simulation failed: " + "; ".join(failed))
    if not found:
        raise PickError(f"signoff sim reported no run of {', '.join(benches)}")
    return found


def figure_of(found, name, **params):
    """The figure of the one run whose parameters match."""
    chosen = [item for item in found if all(float(item.params.get(key, "nan")) == value for key, value in params.items())]
    if len(chosen) != 1:
        raise PickError(f"expected one run at {params}, found {len(chosen)}")
    if name not in chosen[0].figures:
        raise PickError(f"the run at {params} printed no {name}")
    return chosen[0].figures[name]


def coarse_code(notch_mhz):
    """Code for the target offset, linear between the two coarse codes, and that code rounded into 1 to 30."""
    (low, low_mhz), (high, high_mhz) = sorted(notch_mhz.items())
    if high_mhz == low_mhz:
        raise PickError(f"the notch does not move between codes {low} and {high}")
    exact = low + (TARGET_MHZ - low_mhz) * (high - low) / (high_mhz - low_mhz)
    return exact, min(max(round(exact), 1), LAST_CODE - 1)


def netlists():
    """What the chain runs on: the extracted bandstop where the chain's configuration names it."""
    text = (ROOT / CHAIN).read_text()
    return "bandstop extracted, the rest schematic" if "extracted" in text else "schematic"


def highest_rejection(rejections):
    """The code whose rejection is highest; unequal values only, since a tie would pick by order."""
    best = max(rejections, key=rejections.get)
    if sum(1 for value in rejections.values() if value == rejections[best]) > 1:
        raise PickError(f"codes tie at the highest rejection: {rejections}")
    return best


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", help="temperature in C; the corner's own when left out")
    parser.add_argument("--flo", type=float, default=400e6)
    parser.add_argument("--out", default="build/best_code")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--centre", type=int, help="skip the coarse pick and run the chain around this code")
    parser.add_argument("--crossed", action="store_true", help=f"the corner is a crossing of {CROSSED}")
    args = parser.parse_args(argv[1:])
    chain_config, block_config = (CROSSED, CROSSED) if args.crossed else (CHAIN, BLOCK)
    where = f"{args.corner}" + (f"_{args.temp}C" if args.temp else "")
    out = ROOT / args.out / where
    ats = [f"flo={args.flo:.0f}"] + ([f"temp={args.temp}"] if args.temp else [])
    try:
        if args.centre is None:
            first = simulate(block_config, ["bandstop"], args.corner, ats + [f"code={FIRST_CODE}"], out / "coarse_first")
            notch_mhz = {FIRST_CODE: figure_of(first, "notch_mhz", code=FIRST_CODE)}
            # the notch moves with the units switched in, base plus code
            guess = round((BASE_UNITS + FIRST_CODE) * TARGET_MHZ / notch_mhz[FIRST_CODE]) - BASE_UNITS
            second = min(max(guess, 0), LAST_CODE)
            if abs(second - FIRST_CODE) < 4:
                second = FIRST_CODE + (4 if second >= FIRST_CODE else -4)
            found = simulate(block_config, ["bandstop"], args.corner, ats + [f"code={second}"], out / "coarse_second")
            notch_mhz[second] = figure_of(found, "notch_mhz", code=second)
            exact, centre = coarse_code(notch_mhz)
            print(f"coarse: notch at LO + {notch_mhz[FIRST_CODE]:.2f} MHz at code {FIRST_CODE}, "
                  f"{notch_mhz[second]:.2f} MHz at code {second}; {TARGET_MHZ:g} MHz at code "
                  f"{exact:.2f}, so the chain runs at codes {centre - 1} to {centre + 1}", flush=True)
        elif 1 <= args.centre <= LAST_CODE - 1:
            exact = centre = args.centre
        else:
            raise PickError(f"--centre {args.centre} has no neighbour on both sides")
        levels = {}
        for move in range(MOVES + 1):
            window = (centre - 1, centre, centre + 1)
            codes = [code for code in window if code not in levels]
            found = simulate(chain_config, ["notch"], args.corner, ats + ["code=" + ",".join(map(str, codes))],
                             out / f"notch_{centre}", cores=len(codes))
            levels.update({code: figure_of(found, f"rejection_{measure.code_label(code)}_db", code=code) for code in codes})
            best = highest_rejection({code: levels[code] for code in window})
            if best == centre or move == MOVES or not 1 <= best <= LAST_CODE - 1:
                break
            centre = best
        rejection = levels[best]
        found = simulate(chain_config, ["blocker"], args.corner, ats + [f"code={best}"], out / "at_best")
        compression = figure_of(found, f"compression_{measure.code_label(best)}_db")
        swing = figure_of(found, "x_peak_v")
    except (PickError, ValueError, OSError) as error:
        print(f"best_code: {error}", file=sys.stderr)
        return 1
    summary = [
        f"== best code on transistors at {args.corner}"
        + (f", {args.temp} C" if args.temp else ", the corner's temperature")
        + f", {args.flo / 1e6:g} MHz LO, leakage at -3 dBm ({netlists()}; a stand-in for the tester procedure)",
        *(f"rejection at code {code}: {level:.2f} dB" for code, level in sorted(levels.items())),
        f"best_code = {best}",
        f"codes_above_0 = {best}",
        f"codes_below_31 = {LAST_CODE - best}",
        f"rejection_db = {rejection:.2f}",
        f"compression_db = {compression:.2f}",
        f"x_peak_v = {swing:.3f}",
    ]
    if best != centre:
        summary.append(f"note: the highest rejection is at the edge of codes {centre - 1} to {centre + 1}, "
                       f"so a code further out may be lower still (rerun with --centre {best})")
    if not 1 <= exact <= LAST_CODE - 1:
        summary.append(f"note: the coarse pick {exact:.2f} lies outside codes 1 to {LAST_CODE - 1}")
    print("\n".join(summary))
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
