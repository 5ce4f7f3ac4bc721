"""Measurements of the nicnotch benches: tone phasors, gain, rejection, return loss, power and settling.

As a post script of a chain deck, `python3 benches/measure.py BENCH` reads what the deck wrote in $SIGNOFF_DIR
and prints its figures as name = number.
"""

import math
import os
import sys
from pathlib import Path

import numpy

SOURCE_OHMS = 100.0


class MeasureError(ValueError):
    """A waveform or a figure that cannot be read."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: expected a header of {rows.shape[1] if rows.size else 0} names and data below it")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: the data holds values that are not numbers")
    steps = numpy.diff(rows[:, 0])
    if numpy.any(steps < 0):
        raise MeasureError(f"{path}: the first column is not a rising time axis")
    # ngspice repeats a time point at a breakpoint; the later sample stands
    rows = rows[numpy.append(steps > 0, True)]
    table = {name.lower(): rows[:, column] for column, name in enumerate(names)}
    table["time"] = rows[:, 0]
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no waveform {name} among {', '.join(sorted(table))}") from None


def _window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if time[0] > start * (1 + 1e-9) + 1e-15 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return numpy.unique(grid)


def tone(time, values, freq, start, stop):
    """Peak phasor of the tone at freq, from a single-frequency DFT over [start, stop].

    The window must hold a whole number of periods of freq and of every other tone that is read,
    which the 1 MHz grid and a 1 us window give. Samples may be unevenly spaced.
    """
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.shape != values.shape or time.size < 4:
        raise MeasureError("a waveform needs matching time and value arrays of several samples")
    grid = _window(time, start, stop)
    sampled = numpy.interp(grid, time, values)
    steps = numpy.diff(grid)
    if steps.max() * freq > 0.1:
        raise MeasureError(f"samples {steps.max():g} s apart are too coarse for {freq:g} Hz")
    carrier = numpy.exp(-2j * math.pi * freq * grid) * sampled
    return complex(2.0 / (stop - start) * numpy.sum(0.5 * (carrier[1:] + carrier[:-1]) * steps))


# 4-term Blackman-Harris: sidelobes 92 dB down, main lobe 4 bins either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def windowed_tone(time, values, freq, start, stop):
    """Peak phasor of the tone at freq through a Blackman-Harris window over [start, stop].

    Tones at least 4 / (stop - start) away are read 92 dB down, so the window need not hold whole periods.
    Samples may be unevenly spaced.
    """
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.shape != values.shape or time.size < 4:
        raise MeasureError("a waveform needs matching time and value arrays of several samples")
    grid = _window(time, start, stop)
    steps = numpy.diff(grid)
    if steps.max() * freq > 0.1:
        raise MeasureError(f"samples {steps.max():g} s apart are too coarse for {freq:g} Hz")
    phase = 2 * math.pi * (grid - start) / (stop - start)
    weight = sum((-1) ** k * a * numpy.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    carrier = weight * numpy.exp(-2j * math.pi * freq * grid) * numpy.interp(grid, time, values)
    return complex(2.0 / (BLACKMAN_HARRIS[0] * (stop - start)) * numpy.sum(0.5 * (carrier[1:] + carrier[:-1]) * steps))


def two_windows(read, settle, length, earlier, tolerance, name):
    """A figure read over [settle, settle + length] and again `earlier` seconds before; the first, if they agree.

    read(start, stop) forms the figure over one window. The chain has not settled, or the step control
    wanders, when the two readings differ by more than tolerance, and that fails the figure.
    """
    if not 0 < earlier < settle:
        raise MeasureError(f"the second window must start between 0 and the settling, not {earlier:g} s before it")
    late, early = read(settle, settle + length), read(settle - earlier, settle + length - earlier)
    if not (math.isfinite(late) and math.isfinite(early)):
        raise MeasureError(f"{name} reads {late} and {early} in its two windows")
    if abs(late - early) > tolerance:
        raise MeasureError(f"{name} reads {late:.4f} over {1e6 * settle:.2f} to {1e6 * (settle + length):.2f} us but "
                           f"{early:.4f} from {1e6 * earlier:.2f} us earlier, more than {tolerance:g} apart: not settled")
    return late, late - early


def source_amplitude(dbm, ohms=SOURCE_OHMS):
    """Open-circuit peak amplitude of each of the two antiphase generators for an available power in dBm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(2 * watts * ohms)


def gain_db(output, amplitude):
    """|V_out,diff| over half the open-circuit differential source voltage, which is one generator's amplitude."""
    if amplitude <= 0:
        raise MeasureError("the source amplitude must be positive")
    if abs(output) == 0:
        raise MeasureError("the output tone is exactly zero")
    return 20 * math.log10(abs(output) / amplitude)


def rejection_db(passband_db, notch_db):
    """Gain in the passband less gain at the notch tone."""
    return passband_db - notch_db


def compression_db(small_db, blocked_db):
    """Gain drop of the small tone when the blocker is on."""
    return small_db - blocked_db


def return_loss_db(v_pins, v_open, ohms=SOURCE_OHMS):
    """Input return loss from the differential pin phasor and the open-circuit differential source phasor."""
    if abs(v_open) == 0:
        raise MeasureError("the source phasor is zero")
    current = (v_open - v_pins) / ohms
    if abs(current) == 0:
        return 0.0
    impedance = v_pins / current
    reflection = abs((impedance - ohms) / (impedance + ohms))
    return math.inf if reflection == 0 else -20 * math.log10(reflection)


def average(time, values, start, stop):
    grid = _window(numpy.asarray(time, float), start, stop)
    sampled = numpy.interp(grid, time, values)
    return float(numpy.sum(0.5 * (sampled[1:] + sampled[:-1]) * numpy.diff(grid)) / (stop - start))


def power_mw(time, supply_current, vdd, start, stop):
    """Average power drawn from a supply source, whose ngspice current is negative when it delivers."""
    return -average(time, supply_current, start, stop) * vdd * 1e3


def worst(figures, lowest=True):
    """The name and value of the worst figure: the lowest, or with lowest=False the highest."""
    if not figures:
        raise MeasureError("no figures to choose from")
    for name, value in figures.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"the figure {name} is {value}")
    pick = min if lowest else max
    name = pick(figures, key=figures.get)
    return name, figures[name]


def period_means(time, values, period, start):
    """Averages over consecutive whole periods from start to the end of the run: centres and means."""
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    count = int((time[-1] - start) / period + 1e-9)
    if count < 2:
        raise MeasureError("the run holds fewer than two periods after the start")
    centres = start + period * (numpy.arange(count) + 0.5)
    means = numpy.array([average(time, values, start + k * period, start + (k + 1) * period) for k in range(count)])
    return centres, means


def settle_us(time, values, period, ramp_end, reference=None, tolerance=0.02, last=1e-6, drift=0.005):
    """Time after ramp_end until the period-averaged node stays within tolerance of its final value.

    The final value is the mean of the last microsecond. A node whose halves of that microsecond differ
    by more than drift is still moving, and one whose last period average differs by more than tolerance
    from reference, the same node's last period average in a run started from the operating point, has
    powered up into another state: both give the run length after ramp_end, with the reason.
    """
    end = float(time[-1])
    if end - ramp_end < 8e-6 - 1e-9:
        raise MeasureError(f"the run ends {1e6 * (end - ramp_end):.2f} us after the ramp, short of 8 us")
    centres, means = period_means(time, values, period, ramp_end)
    final_window = centres > end - last
    early = final_window & (centres < end - last / 2)
    late = final_window & (centres >= end - last / 2)
    final = float(numpy.mean(means[final_window]))
    if final == 0:
        raise MeasureError("the node settles at exactly 0 V, so a relative band means nothing")
    if abs(numpy.mean(means[late]) - numpy.mean(means[early])) > drift * abs(final):
        return 1e6 * (end - ramp_end), "still moving"
    if reference is not None:
        if not math.isfinite(reference) or reference == 0:
            raise MeasureError(f"the operating-point run's level {reference} cannot be compared")
        if abs(means[-1] - reference) > tolerance * abs(reference):
            return 1e6 * (end - ramp_end), f"ends at {means[-1]:.4f} V against {reference:.4f} V from the operating point"
    outside = numpy.nonzero(numpy.abs(means - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0, None
    return 1e6 * (centres[outside[-1]] + period / 2 - ramp_end), None


def envelope_ratio(time, values, freq, burst_end, delay=1e-6, window=100e-9):
    """Tone envelope at freq a delay after a burst ends, over its value just before the end."""
    at_end = abs(tone(time, values, freq, burst_end - window, burst_end))
    later = abs(tone(time, values, freq, burst_end + delay - window, burst_end + delay))
    if at_end == 0:
        raise MeasureError("the burst left no tone at its end")
    return later / at_end


def conducting_vgs_min(gate, drain, source, vdd, on=0.95):
    """Lowest gate voltage over the higher channel terminal while the gate is above on x vdd."""
    gate, drain, source = (numpy.asarray(wave, float) for wave in (gate, drain, source))
    conducting = gate > on * vdd
    if not conducting.any():
        raise MeasureError(f"the gate never rose above {on:.0%} of vdd")
    return float(numpy.min(gate[conducting] - numpy.maximum(drain, source)[conducting]))


def peak_departure_v(time, sides, start, stop):
    """Largest departure of any side from its own mean over [start, stop]: the peak swing per side.

    sides holds one waveform a side, sampled on time. Each side's mean is its time average over the
    window, and its peak is the largest distance of a sample, or of a window edge, from that mean.
    """
    time = numpy.asarray(time, float)
    if not len(sides):
        raise MeasureError("no waveforms to take a swing from")
    peaks = []
    for values in sides:
        values = numpy.asarray(values, float)
        if time.shape != values.shape or time.size < 4:
            raise MeasureError("a waveform needs matching time and value arrays of several samples")
        if not numpy.all(numpy.isfinite(values)):
            raise MeasureError("a waveform holds values that are not numbers")
        grid = _window(time, start, stop)
        sampled = numpy.interp(grid, time, values)
        mean = float(numpy.sum(0.5 * (sampled[1:] + sampled[:-1]) * numpy.diff(grid)) / (stop - start))
        peaks.append(float(numpy.max(numpy.abs(sampled - mean))))
    return max(peaks)


# post scripts of the chain decks

SMALL_DBM, LEAKAGE_DBM = -40.0, -3.0
UNTRIMMED_CODE = 16
# two windows 0.1 us apart must agree this closely, or the run has not settled
GAIN_TOLERANCE_DB, REJECTION_TOLERANCE_DB, LOSS_TOLERANCE_DB = 0.05, 0.3, 0.02
BUDGET_SECTIONS = ("bpf_in", "gm_stage", "bandstop", "bpf_out")
STARTUP_NODES = ("vcm", "ptail", "x_p", "x_n", "xbs_p0", "xbs_n0", "xc_p", "rfout_p")


def settings(place):
    """What a deck wrote of its own parameters in settings.txt, a name and a number a line."""
    path = Path(place) / "settings.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    values = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: cannot read the line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: {words[1]!r} is not a number") from None
    return values


def setting(values, name):
    if name not in values:
        raise MeasureError(f"the deck wrote no {name} in settings.txt")
    return values[name]


def show(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"the figure {name} has no value")
    print(f"{name} = {value:.6g}")


def code_label(code):
    """Figures at code 16 are the untrimmed ones; at any other code they name it."""
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"{code:g} is not a code from 0 to 31")
    return "untrimmed" if code == UNTRIMMED_CODE else f"code{int(code)}"


def level_db(table, wave, freq, start, stop, amplitude, reader=windowed_tone):
    """Gain of one tone on wave against half the open-circuit differential source, one generator's amplitude.

    The generators are ideal, so their programmed amplitude is taken rather than read: beside the leakage,
    37 dB above the passband tone at the source, a windowed reading of the source would carry the
    leakage's sidelobes.
    """
    return gain_db(reader(table["time"], column(table, wave), freq, start, stop), amplitude)


def passband_reader(values):
    """Under mismatch the passband tone's image at LO - 1 MHz lies 2 MHz off, which no 0.3 us window parts from
    it, so seeded runs read both on the 1 MHz grid with a plain DFT over 1 us; other runs use Blackman-Harris."""
    mismatch = values.get("mismatch", 0.0)
    if mismatch not in (0.0, 1.0):
        raise MeasureError(f"mismatch is {mismatch:g}, neither 0 nor 1")
    if mismatch and abs(setting(values, "window") - 1e-6) > 1e-12:
        raise MeasureError("a run under mismatch needs the 1 us window")
    return tone if mismatch else windowed_tone


def checked(name, read, values, tolerance, length=None):
    """A figure over the deck's window, shown with its drift against the window 0.1 us earlier."""
    settle, earlier = setting(values, "settle"), setting(values, "earlier")
    value, drift = two_windows(read, settle, length or setting(values, "window"), earlier, tolerance, name)
    show(name, value)
    print(f"note: {name} moved {drift:+.4f} from the window {1e6 * earlier:.2f} us earlier")
    return value


def post_passband(place):
    """Gain at LO + 1 MHz and supply power; with the return-loss tones, the worst return loss of three."""
    values = settings(place)
    table = read_table(Path(place) / "passband.txt")
    flo, tones, small = setting(values, "flo"), setting(values, "rltones"), setting(values, "small")
    reader = tone if tones else windowed_tone
    checked("gain_db", lambda a, b: level_db(table, "vout", flo + 1e6, a, b, small, reader), values, GAIN_TOLERANCE_DB)
    if tones:
        losses = {}
        for label, freq in (("lo_plus_1", flo + 1e6), ("lo_minus_2", flo - 2e6), ("lo_plus_3", flo + 3e6)):
            def loss(a, b, freq=freq):
                pins = tone(table["time"], column(table, "vpins"), freq, a, b)
                return min(return_loss_db(pins, tone(table["time"], column(table, "vopen"), freq, a, b)), 99.0)
            losses[label] = checked(f"return_loss_{label}_db", loss, values, GAIN_TOLERANCE_DB)
        show("return_loss_db", worst(losses)[1])
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set, so the power has no supply voltage")

    def power_dbm(a, b):
        return 10 * math.log10(power_mw(table["time"], column(table, "ivdd"), vdd, a, b))
    show("power_mw", 10 ** (checked("power_dbm", power_dbm, values, GAIN_TOLERANCE_DB) / 10))


def post_notch(place):
    """Gain at LO + 1 MHz and rejection of the leakage, and the node-to-node budget from the same run.

    Budget sections: bpf_in with the match (pins over half the open source), gm_stage (X over the pins),
    the bandstop with its coupling and R_L (Y over X), R_O and bpf_out (the output over Y).
    """
    values = settings(place)
    table = read_table(Path(place) / "notch.txt")
    flo, label = setting(values, "flo"), code_label(setting(values, "code"))
    amplitude = {flo + 1e6: setting(values, "small"), flo + 40e6: setting(values, "leak")}
    reader = passband_reader(values)
    checked(f"gain_{label}_db", lambda a, b: level_db(table, "vout", flo + 1e6, a, b, amplitude[flo + 1e6], reader),
            values, GAIN_TOLERANCE_DB)

    def rejection(a, b):
        return (level_db(table, "vout", flo + 1e6, a, b, amplitude[flo + 1e6], reader)
                - level_db(table, "vout", flo + 40e6, a, b, amplitude[flo + 40e6], reader))
    checked(f"rejection_{label}_db", rejection, values, REJECTION_TOLERANCE_DB)
    show(f"code_{label}" if label == "untrimmed" else "code", setting(values, "code"))
    nodes = (None, "vpins", "vx", "vy", "vout")
    for section, low, high in zip(BUDGET_SECTIONS, nodes, nodes[1:]):
        def gain(a, b, freq, low=low, high=high):
            below = level_db(table, low, freq, a, b, amplitude[freq], reader) if low else 0.0
            return level_db(table, high, freq, a, b, amplitude[freq], reader) - below
        checked(f"budget_{section}_pass_db", lambda a, b: gain(a, b, flo + 1e6), values, GAIN_TOLERANCE_DB)
        checked(f"budget_{section}_rejection_db", lambda a, b: gain(a, b, flo + 1e6) - gain(a, b, flo + 40e6), values,
                REJECTION_TOLERANCE_DB)


def post_blocker(place):
    """Compression of the passband tone under the leakage, the leakage's own rejection, and the swings it leaves.

    x_peak_v: the larger of the two sides' peak departures from their means at X over the window.
    node_peak_v: the tone at the leakage's baseband offset on a switched node, half of p0 - p2.
    switch_vgs_min_v: the least gate drive of a bandstop switch while its gate is high.
    """
    values = settings(place)
    alone = read_table(Path(place) / "blocker_off.txt")
    loud = read_table(Path(place) / "blocker_on.txt")
    flo, label = setting(values, "flo"), code_label(setting(values, "code"))
    small, leak = setting(values, "small"), setting(values, "leak")
    reader = passband_reader(values)

    def alone_db(a, b):
        return level_db(alone, "vout", flo + 1e6, a, b, small, reader)

    def loud_db(a, b):
        return level_db(loud, "vout", flo + 1e6, a, b, small, reader)
    checked(f"gain_alone_{label}_db", alone_db, values, GAIN_TOLERANCE_DB)
    checked(f"gain_under_leakage_{label}_db", loud_db, values, GAIN_TOLERANCE_DB)
    checked(f"compression_{label}_db", lambda a, b: compression_db(alone_db(a, b), loud_db(a, b)), values,
            GAIN_TOLERANCE_DB)
    checked(f"blocker_rejection_{label}_db", lambda a, b: alone_db(a, b) - level_db(loud, "vout", flo + 40e6, a, b, leak, reader),
            values, REJECTION_TOLERANCE_DB)
    settle = setting(values, "settle")
    stop = settle + setting(values, "window")
    inside = (loud["time"] >= settle) & (loud["time"] <= stop)
    show("switch_vgs_min_v", conducting_vgs_min(*(column(loud, name)[inside] for name in ("vgate", "vdrain", "vsource")),
                                                float(os.environ.get("SIGNOFF_VDD", "nan"))))
    show("x_peak_v", peak_departure_v(loud["time"], [column(loud, "vx_p"), column(loud, "vx_n")], settle, stop))
    show("node_peak_v", abs(windowed_tone(loud["time"], column(loud, "vres"), 40e6, settle, stop)) / 2)


def post_confirm(place):
    """Output at the notch tone at the code and its two neighbours, and the code's loss against the least of them.

    Only the notch tone is read, over a window on the 40 MHz grid that it shares with the LO and its
    products, so a plain single-frequency DFT serves.
    """
    values = settings(place)
    flo, centre, leak = setting(values, "flo"), setting(values, "code"), setting(values, "leak")
    label = code_label(centre)
    if not 1 <= centre <= 30:
        raise MeasureError(f"code {centre:g} has no neighbour on both sides")
    tables = {centre + step: read_table(Path(place) / f"confirm_{name}.txt")
              for step, name in ((-1, "below"), (0, "centre"), (1, "above"))}

    def levels(a, b):
        return {code: level_db(table, "vout", flo + 40e6, a, b, leak, tone) for code, table in tables.items()}

    def loss(a, b):
        found = levels(a, b)
        return found[centre] - worst(found)[1]
    settle, length = setting(values, "settle"), setting(values, "window")
    for freq in (flo, 40e6):
        periods = length * freq
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise MeasureError(f"a {length:g} s window holds {periods:g} periods of {freq:g} Hz, not a whole number")
    for code, level in levels(settle, settle + length).items():
        show(f"output_code{int(code)}_db", level)
    checked(f"loss_{label}_db", loss, values, LOSS_TOLERANCE_DB)


def post_startup(place):
    """Settling of every self-biased node after the ramp, each held to the run from the operating point."""
    values = settings(place)
    ramp, period = setting(values, "ramp"), 1 / setting(values, "flo")
    table = read_table(Path(place) / "startup.txt")
    resting = read_table(Path(place) / "startup_op.txt")
    times = {}
    for node in STARTUP_NODES:
        reference = period_means(resting["time"], column(resting, node), period, 0.0)[1][-1]
        times[node], reason = settle_us(table["time"], column(table, node), period, ramp, reference)
        show(f"settle_{node}_us", times[node])
        if reason:
            print(f"note: {node} {reason}, so the run length is given")
    show("settle_us", worst(times, lowest=False)[1])


def ring_decay(place):
    """Envelope at LO + 40 MHz one microsecond after the burst ends, over its value at the end."""
    values = settings(place)
    table = read_table(Path(place) / "ring_down.txt")
    return envelope_ratio(table["time"], column(table, "vres"), 40e6, setting(values, "burst_end"))


POSTS = {"passband": post_passband, "notch": post_notch, "blocker": post_blocker, "confirm": post_confirm,
         "startup": post_startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: measure.py {{{'|'.join(POSTS)}}}, with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    place = os.environ.get("SIGNOFF_DIR")
    try:
        if not place:
            raise MeasureError("SIGNOFF_DIR is not set; run this as the post script of a bench")
        POSTS[argv[1]](place)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
