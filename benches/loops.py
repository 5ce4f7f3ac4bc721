"""Loop gain by double injection: a probe cut into a net of a netlist, or antiphase probes cut into two nets for
a differential loop, and the phase margin of the result."""

import math

import numpy

from measure import MeasureError

PROBE_V = "vloopprobe"
PROBE_I = "iloopprobe"
# differential probe: load minus driver of the voltage run, in V, against the unit injection (9 digits written)
INJECTION_TOLERANCE = 1e-4
# a low-frequency loop gain further than this from 0 deg in phase is positive feedback
POSITIVE_FEEDBACK_DEG = 135.0


def subcircuits(text):
    """The netlist's subcircuits as name -> lines, continuation lines joined, in order."""
    lines = text.replace("\n+", " ").split("\n")
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if head == ".ends":
                current = None
    return found


def _nodes(words):
    """Indices of the node words of an element line."""
    kind = words[0][0].lower()
    if kind in "rclvid":
        return [1, 2]
    if kind == "x":
        named = [index for index, word in enumerate(words) if "=" in word]
        model = (named[0] if named else len(words)) - 1
        return list(range(1, model))
    if kind == "m":
        return [1, 2, 3, 4]
    raise MeasureError(f"cannot cut a net at the element {words[0]}")


def elements_on(lines, net):
    """Names of the elements of a subcircuit with a node on net, in order."""
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in ".*+":
            continue
        if any(words[index].lower() == net.lower() for index in _nodes(words)):
            found.append(words[0])
    return found


def cut(lines, net, moved, moved_is_load, tv, ti, suffix=""):
    """Lines of a subcircuit with net cut in two and the double-injection probe between the halves.

    The elements named in moved (exact names, or prefixes ending in '*') take the new half. The probe's
    voltage source runs from the driver half a to the load half b, v(b) = v(a) + tv, and its current
    source injects ti into a. The probe's names are PROBE_V and PROBE_I with suffix.
    """
    half = f"{net}_loopside"
    chosen = 0
    body = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name[0] != "." and any(name == item.lower() or item.endswith("*") and name.startswith(item[:-1].lower()) for item in moved):
            places = [index for index in _nodes(words) if words[index].lower() == net.lower()]
            if not places:
                raise MeasureError(f"{words[0]} is not on the net {net}")
            for index in places:
                words[index] = half
            chosen += 1
            line = " ".join(words)
        body.append(line)
    if not chosen:
        raise MeasureError(f"no element of {', '.join(moved)} in the subcircuit {lines[0].split()[1]}")
    if not elements_on(body, net):
        raise MeasureError(f"nothing is left on the net {net} once {', '.join(moved)} take the new half")
    driver, load = (net, half) if moved_is_load else (half, net)
    probe = [f"{PROBE_V}{suffix} {load} {driver} dc 0 ac {tv}", f"{PROBE_I}{suffix} 0 {driver} dc 0 ac {ti}"]
    return body[:-1] + probe + body[-1:], driver, load


def cut_pair(lines, sides, moved_is_load, tv, ti):
    """Lines of a subcircuit with two nets cut at once and antiphase probes, for the differential mode.

    sides: two (net, moved) pairs, as cut takes them. The first net's probe has +tv and +ti, the second's
    -tv and -ti; each probe's names carry its net. Returns the lines and, for each side in order, its
    driver half, load half and voltage source.
    """
    if len(sides) != 2:
        raise MeasureError(f"a differential cut takes two nets, not {len(sides)}")
    if sides[0][0].lower() == sides[1][0].lower():
        raise MeasureError(f"a differential cut takes two different nets, not {sides[0][0]} twice")
    for net, _ in sides:
        if not elements_on(lines, net):
            raise MeasureError(f"no net {net} in the subcircuit {lines[0].split()[1]}")
    probes = []
    for (net, moved), sign in zip(sides, (1, -1)):
        lines, driver, load = cut(lines, net, moved, moved_is_load, sign * tv, sign * ti, f"_{net}")
        probes.append((driver, load, f"{PROBE_V}_{net}"))
    return lines, probes


def retarget(lines, instance, model):
    """Lines of a parent subcircuit with one instance pointed at another subcircuit of the same ports."""
    done, out = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == instance.lower():
            words[_nodes(words)[-1] + 1] = model
            line, done = " ".join(words), True
        out.append(line)
    if not done:
        raise MeasureError(f"no instance {instance}")
    return out


def loop_gain(v_driver, v_load, i_probe_current_run):
    """Loop gain from the two runs.

    v_driver, v_load: node phasors of the voltage-injection run (tv = 1, ti = 0).
    i_probe_current_run: current of the probe's voltage source in the current-injection run (tv = 0, ti = 1),
    ngspice's sign, so that the current into the load half is its negative.
    """
    v_driver, v_load = numpy.asarray(v_driver), numpy.asarray(v_load)
    into_load = -numpy.asarray(i_probe_current_run)
    t_voltage = -v_driver / v_load
    t_current = (1 - into_load) / into_load
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def differential_loop_gain(v_driver, v_load, i_probe_current_run):
    """Loop gain of the differential mode of a two-net cut (cut_pair), from the two runs.

    Each argument is a pair, (first net, second net), of what loop_gain takes for one net: node phasors of
    the voltage-injection run (tv = 1, ti = 0) and the probe currents of the current-injection run (tv = 0,
    ti = 1). Their half-differences are the differential mode's driver, load and probe current, whose
    injections are then 1 V and 1 A, and loop_gain forms the loop gain from them. A voltage run whose
    half-difference of load minus driver is not the unit injection (sides swapped or one probe missing)
    fails.
    """
    halves = []
    for name, pair in (("v_driver", v_driver), ("v_load", v_load), ("i_probe_current_run", i_probe_current_run)):
        if len(pair) != 2:
            raise MeasureError(f"{name} needs one array for each of the two nets")
        first, second = (numpy.asarray(side, complex) for side in pair)
        if first.shape != second.shape or not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
            raise MeasureError(f"{name} needs matching, finite arrays for the two nets")
        halves.append((first - second) / 2)
    driver, load, current = halves
    if driver.shape != load.shape or driver.shape != current.shape:
        raise MeasureError("the two runs need phasors at the same frequencies")
    injected = load - driver
    if not numpy.allclose(injected, 1, rtol=0, atol=INJECTION_TOLERANCE):
        worst = injected[numpy.argmax(abs(injected - 1))]
        raise MeasureError(f"the differential probe voltage is {worst:.4g} V, not the unit injection: "
                           "sides swapped or a probe missing")
    return loop_gain(driver, load, current)


def check_negative_feedback(freq, gain):
    """Fail a loop whose gain at the lowest frequency lies nearer -1 than +1 in phase (over 135 deg off 0).

    By loop_gain's sign, negative feedback is a gain near +1 times its magnitude at low frequency. A loop
    with positive feedback there and a gain of one or more latches at a rail or sits at a metastable
    operating point, where phase_margin still reads a crossing.
    """
    freq, gain = numpy.asarray(freq, float), numpy.asarray(gain, complex)
    if freq.size < 1 or freq.shape != gain.shape or not numpy.all(numpy.isfinite(gain)):
        raise MeasureError("the loop gain needs matching, finite frequency and gain arrays")
    first = numpy.argmin(freq)
    value = gain[first]
    if value == 0:
        raise MeasureError("the loop gain is exactly zero at the lowest frequency")
    angle = math.degrees(numpy.angle(value))
    if abs(angle) > POSITIVE_FEEDBACK_DEG:
        level = 20 * math.log10(abs(value))
        latch = ", so the loop latches" if abs(value) >= 1 else ""
        raise MeasureError(f"the feedback is positive at low frequency: the loop gain is {level:.1f} dB at "
                           f"{angle:.0f} deg at {freq[first]:.3g} Hz{latch}")


def phase_margin(freq, gain):
    """Worst phase margin over the downward unity crossings of |T|, in degrees.

    The phase is unwrapped from its value at the lowest frequency, taken in (-360, 0], so a loop whose
    feedback is positive at low frequency gives a margin near zero or below. A loop whose gain never
    crosses one has no phase margin and fails with that reason, since a loop latched at a rail looks so.
    """
    freq, gain = numpy.asarray(freq, float), numpy.asarray(gain, complex)
    if freq.size < 3 or freq.shape != gain.shape or not numpy.all(numpy.isfinite(gain)):
        raise MeasureError("the loop gain needs matching, finite frequency and gain arrays")
    phase = numpy.unwrap(numpy.angle(gain))
    first = math.degrees(phase[0])
    shift = -360.0 * math.ceil(first / 360.0 - 1e-12) if first > 0 else 0.0
    phase_deg = numpy.degrees(phase) + shift
    magnitude = numpy.abs(gain)
    crossings = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        if magnitude[0] >= 1:
            raise MeasureError("the loop gain stays above one over the whole sweep")
        peak = magnitude.max()
        most = f"{20 * math.log10(peak):.1f} dB" if peak > 0 else "zero"
        raise MeasureError(f"the loop gain never crosses one (at most {most}), so there is no phase margin")
    margins = []
    for index in crossings:
        low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = low / (low - high)
        margins.append(180.0 + phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index]))
    return min(margins)


def low_frequency_gain_db(freq, gain):
    """Loop gain magnitude at the lowest frequency of the sweep, in dB."""
    freq, gain = numpy.asarray(freq, float), numpy.asarray(gain, complex)
    if freq.size < 1 or freq.shape != gain.shape or not numpy.all(numpy.isfinite(gain)):
        raise MeasureError("the loop gain needs matching, finite frequency and gain arrays")
    first = abs(gain[numpy.argmin(freq)])
    if first == 0:
        raise MeasureError("the loop gain is exactly zero at the lowest frequency")
    return 20 * math.log10(first)
