"""Magic's flat netlist of a drawn cell with parallel copies of one device folded into one line with m.

Magic writes one device a gate finger, resistor strip or MIM unit, so the drawn bandstop holds over a thousand
devices where its schematic holds about two hundred, and a chain transient would take several times as long. Copies
on the same nets with the same sizes are one device with m in ngspice (currents, charges and junctions scale with m),
so folding them changes no figure. m alone leaves the kit's mismatch at one copy's sigma, drawn once for all of
them; the kit divides it by sqrt(mult), so a folded line carries mult=N beside m=N, and its one draw has the spread
of N copies drawn apart. Resistors are cheap to simulate and are left as drawn. Dummies with every terminal on one net are left out. A FET's drain and source may come in either order; junction areas are averaged
over the copies, which keeps their sum.

    python3 layout/merge.py IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
# poly resistors stay as drawn: ngspice drops m on the kit's fixed-width res_high_po subcircuits in some decks
FOLDED = re.compile(r"^sky130_fd_pr__(?:[np]fet_\w+|cap_mim_m3_[12])$")


class NetlistError(ValueError):
    """A line of the extracted netlist that cannot be read."""


def parse(line):
    words = line.split()
    nodes, values, model = [], {}, None
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"cannot read the parameter {word!r} in: {line}")
            values[key.lower()] = value
        elif values:
            raise NetlistError(f"a node after the parameters in: {line}")
        else:
            nodes.append(word)
    if len(nodes) < 3:
        raise NetlistError(f"a device needs at least two nodes and a model: {line}")
    model = nodes.pop()
    return words[0], nodes, model, values


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def key_of(nodes, model, values):
    """The device's identity, with a FET's drain and source in a fixed order, and whether they were swapped."""
    sizes = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS + ("m", "mult")))
    if "fet" in model:
        if len(nodes) != 4:
            raise NetlistError(f"a FET with {len(nodes)} nodes")
        drain, gate, source, body = nodes
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        return (model, ends[0], gate, ends[1], body, sizes), swapped
    return (model, *nodes, sizes), False


def fold(lines):
    """Netlist lines with parallel copies folded; lines that are not kit devices pass unchanged."""
    folded, order, out = {}, [], []
    for line in lines:
        if not line.startswith(("X", "x")) or line.lower().startswith("xparasitic"):
            out.append(("line", line))
            continue
        name, nodes, model, values = parse(line)
        if not FOLDED.search(model):
            out.append(("line", line))
            continue
        if len(set(nodes)) == 1:
            continue  # a dummy with every terminal on one net carries nothing
        key, swapped = key_of(nodes, model, values)
        copies = number(values.get("m", "1"))
        if number(values.get("mult", values.get("m", "1"))) != copies:
            raise NetlistError(f"mult differs from m, copies that share a draw: {line}")
        junction = {key_: number(values[key_]) * copies for key_ in JUNCTIONS if key_ in values}
        if swapped:
            junction = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_]: value for key_, value in junction.items()}
        if key not in folded:
            folded[key] = {"name": name, "copies": 0.0, "junction": dict.fromkeys(junction, 0.0), "values": values}
            order.append(key)
            out.append(("device", key))
        entry = folded[key]
        if set(entry["junction"]) != set(junction):
            raise NetlistError(f"copies of {entry['name']} differ in their junction parameters")
        entry["copies"] += copies
        for key_, value in junction.items():
            entry["junction"][key_] += value
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        entry = folded[item]
        model, *nodes, sizes = item
        words = [entry["name"], *nodes, model, *(f"{key}={value}" for key, value in sizes)]
        words += [f"{key}={value / entry['copies']:.6g}" for key, value in entry["junction"].items()]
        if entry["copies"] != 1:
            words += [f"mult={entry['copies']:g}", f"m={entry['copies']:g}"]
        text.append(" ".join(words))
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source = Path(argv[1])
    try:
        lines = source.read_text().splitlines()
        if not lines or not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
            raise NetlistError(f"{source} holds no subcircuit")
        result = fold(lines)
    except (OSError, NetlistError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(result) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in result if line[:1] in "Xx")
    print(f"merge.py: {before} devices folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
