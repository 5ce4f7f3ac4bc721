import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def uneven_time(stop, step, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.3 * step, step, int(2 * stop / step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


# tone phasors

def test_tone_amplitude_and_phase():
    time = uneven_time(1.5e-6, 20e-12)
    wave = 0.3 * numpy.cos(2 * math.pi * 401e6 * time - 0.5) + 0.1 * numpy.cos(2 * math.pi * 440e6 * time) + 0.7
    found = measure.tone(time, wave, 401e6, 0.5e-6, 1.5e-6)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(found) == pytest.approx(-0.5, abs=1e-2)
    assert abs(measure.tone(time, wave, 440e6, 0.5e-6, 1.5e-6)) == pytest.approx(0.1, rel=1e-3)


def test_tone_rejects_neighbours_and_window_outside():
    time = uneven_time(1.5e-6, 20e-12)
    wave = numpy.sin(2 * math.pi * 400e6 * time)
    assert abs(measure.tone(time, wave, 401e6, 0.5e-6, 1.5e-6)) < 1e-3
    with pytest.raises(measure.MeasureError):
        measure.tone(time, wave, 401e6, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time[:2], wave[:2], 401e6, 0, 1e-12)


# gain and its arithmetic

def test_source_amplitude_known_answers():
    assert measure.source_amplitude(-3) == pytest.approx(0.3166, rel=1e-3)
    assert measure.source_amplitude(-40) == pytest.approx(4.472e-3, rel=1e-3)


def test_gain_rejection_compression_signs():
    assert measure.gain_db(4.0, 1.0) == pytest.approx(12.04, abs=0.01)
    assert measure.gain_db(0.5, 1.0) == pytest.approx(-6.02, abs=0.01)
    assert measure.rejection_db(13.0, -25.0) == 38.0
    assert measure.compression_db(13.0, 12.2) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(1.0, 0.0)


def test_return_loss_matched_and_mismatched():
    assert measure.return_loss_db(0.5, 1.0) == math.inf
    assert measure.return_loss_db(2 / 3, 1.0) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert measure.return_loss_db(1 / 3, 1.0) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert measure.return_loss_db(0.55, 1.0) > measure.return_loss_db(0.6, 1.0)


def test_power_sign_and_scale():
    time = numpy.linspace(0, 2e-6, 2001)
    current = -10e-3 * numpy.ones_like(time)
    assert measure.power_mw(time, current, 1.8, 0.5e-6, 1.5e-6) == pytest.approx(18.0)


# worst of several

def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("a", 1.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, lowest=False) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, lowest=False) == ("b", 3.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# settling and ring-down

def settling_wave(tau, stop=10e-6, ramp=1e-6):
    time = numpy.linspace(0, stop, 200001)
    level = numpy.where(time < ramp, 0.0, 0.45 * (1 - numpy.exp(-(time - ramp) / tau)))
    ripple = 0.02 * numpy.sin(2 * math.pi * 250e6 * time)
    return time, level + ripple


def test_settle_known_time_and_ripple_ignored():
    time, wave = settling_wave(0.5e-6)
    found, moving = measure.settle_us(time, wave, 4e-9, 1e-6)
    assert not moving
    assert found == pytest.approx(0.5 * math.log(50), abs=0.02)


def test_settle_reports_a_node_still_moving():
    time, wave = settling_wave(3e-6)
    found, moving = measure.settle_us(time, wave, 4e-9, 1e-6)
    assert moving and found == pytest.approx(9.0, abs=1e-6)


def test_settle_needs_eight_microseconds():
    time, wave = settling_wave(0.5e-6, stop=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, wave, 4e-9, 1e-6)


def test_envelope_ratio_of_a_decaying_tone():
    time = numpy.linspace(0, 3e-6, 300001)
    end = 1e-6
    envelope = numpy.where(time < end, 1.0, numpy.exp(-(time - end) / 0.5e-6))
    wave = envelope * numpy.cos(2 * math.pi * 40e6 * time)
    expected = 0.5 / 0.1 * (math.exp(-1.8) - math.exp(-2.0))
    assert measure.envelope_ratio(time, wave, 40e6, end) == pytest.approx(expected, rel=0.02)


# waveform files

def test_read_table_good_and_garbled(tmp_path):
    good = CASES / "wave_two_tones.txt"
    table = measure.read_table(good)
    assert set(table) >= {"time", "v(out)"}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(nothing)")


def test_read_table_repeated_and_falling_time(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("time v(out)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    table = measure.read_table(repeated)
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(out)"]) == [1, 3, 4]
    falling = tmp_path / "falling.txt"
    falling.write_text("time v(out)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(falling)


# switch overdrive and swing

def test_conducting_vgs_min_picks_the_higher_terminal():
    gate = numpy.array([0.0, 1.8, 1.8, 1.8, 0.0])
    drain = numpy.array([0.9, 0.50, 0.70, 0.45, 0.9])
    source = numpy.array([0.9, 0.60, 0.40, 0.45, 0.9])
    assert measure.conducting_vgs_min(gate, drain, source, 1.8) == pytest.approx(1.1)
    assert measure.conducting_vgs_min(gate, source, drain, 1.8) == pytest.approx(1.1)
    with pytest.raises(measure.MeasureError):
        measure.conducting_vgs_min(gate * 0.5, drain, source, 1.8)


def test_peak_departure_known_answer_and_offset():
    time = numpy.linspace(0, 1.5e-6, 150001)
    side = 0.9 + 0.3 * numpy.sin(2 * math.pi * 440e6 * time)
    # a peak per side, not peak to peak, and the resting level left out
    assert measure.peak_departure_v(time, [side], 0.5e-6, 1.5e-6) == pytest.approx(0.3, rel=1e-3)
    lopsided = 0.45 + numpy.where(numpy.sin(2 * math.pi * 40e6 * time) > 0, 0.3, -0.1)
    # mean 0.55 over whole periods: departures +0.2 and -0.2
    assert measure.peak_departure_v(time, [lopsided], 0.5e-6, 1.5e-6) == pytest.approx(0.2, abs=2e-3)


def test_peak_departure_picks_the_larger_side_in_both_orders():
    time = numpy.linspace(0, 1.5e-6, 150001)
    small = 0.9 + 0.2 * numpy.sin(2 * math.pi * 440e6 * time)
    large = 0.9 - 0.32 * numpy.sin(2 * math.pi * 440e6 * time)
    assert measure.peak_departure_v(time, [small, large], 0.5e-6, 1.5e-6) == pytest.approx(0.32, rel=1e-3)
    assert measure.peak_departure_v(time, [large, small], 0.5e-6, 1.5e-6) == pytest.approx(0.32, rel=1e-3)


def test_peak_departure_only_inside_the_window():
    time = numpy.linspace(0, 1.5e-6, 150001)
    side = numpy.where(time < 0.4e-6, 1.8, 0.9) + 0.1 * numpy.sin(2 * math.pi * 440e6 * time)
    assert measure.peak_departure_v(time, [side], 0.5e-6, 1.5e-6) == pytest.approx(0.1, rel=1e-3)


def test_peak_departure_garbled():
    time = numpy.linspace(0, 1.5e-6, 1501)
    side = numpy.sin(2 * math.pi * 40e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.peak_departure_v(time, [side[:-1]], 0.5e-6, 1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_departure_v(time, [side], 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_departure_v(time, [], 0.5e-6, 1.5e-6)
    bad = side.copy()
    bad[700] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.peak_departure_v(time, [side, bad], 0.5e-6, 1.5e-6)


# windowed tones and the two-window check

def two_tones(stop=0.7e-6, step=20e-12):
    time = uneven_time(stop, step)
    wave = 0.3 * numpy.cos(2 * math.pi * 401e6 * time - 0.5) + 0.2 * numpy.cos(2 * math.pi * 440e6 * time) + 0.7
    return time, wave


def test_windowed_tone_reads_each_of_two_tones():
    time, wave = two_tones()
    found = measure.windowed_tone(time, wave, 401e6, 0.4e-6, 0.7e-6)
    assert abs(found) == pytest.approx(0.3, rel=2e-4)
    assert numpy.angle(found) == pytest.approx(-0.5, abs=1e-3)
    assert abs(measure.windowed_tone(time, wave, 440e6, 0.4e-6, 0.7e-6)) == pytest.approx(0.2, rel=2e-4)
    # 39 MHz off, outside the main lobe of a 0.3 us window: read about 90 dB down
    assert abs(measure.windowed_tone(time, 0.2 * numpy.cos(2 * math.pi * 440e6 * time), 401e6, 0.4e-6, 0.7e-6)) < 1e-5


def test_windowed_tone_window_outside_the_data_fails():
    time, wave = two_tones()
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        measure.windowed_tone(time, wave, 401e6, 0.5e-6, 0.8e-6)
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        measure.windowed_tone(time[time > 0.35e-6], wave[time > 0.35e-6], 401e6, 0.3e-6, 0.6e-6)


def test_two_windows_agree_on_a_settled_tone():
    time, wave = two_tones()

    def gain(start, stop):
        return 20 * math.log10(abs(measure.windowed_tone(time, wave, 401e6, start, stop)))
    value, drift = measure.two_windows(gain, 0.4e-6, 0.3e-6, 0.1e-6, 0.05, "gain_db")
    assert value == pytest.approx(20 * math.log10(0.3), abs=1e-3)
    assert abs(drift) < 1e-3


def test_two_windows_fail_on_a_tone_still_settling():
    time = uneven_time(0.7e-6, 20e-12)
    wave = 0.3 * (1 - 0.5 * numpy.exp(-time / 0.2e-6)) * numpy.cos(2 * math.pi * 401e6 * time)

    def gain(start, stop):
        return 20 * math.log10(abs(measure.windowed_tone(time, wave, 401e6, start, stop)))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.two_windows(gain, 0.4e-6, 0.3e-6, 0.1e-6, 0.05, "gain_db")


def test_two_windows_before_the_data_or_past_it_fail():
    time, wave = two_tones()
    late = time >= 0.35e-6

    def gain(start, stop):
        return 20 * math.log10(abs(measure.windowed_tone(time[late], wave[late], 401e6, start, stop)))
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        measure.two_windows(gain, 0.4e-6, 0.3e-6, 0.1e-6, 0.05, "gain_db")
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        measure.two_windows(gain, 0.45e-6, 0.3e-6, 0.1e-6, 0.05, "gain_db")
    with pytest.raises(measure.MeasureError, match="second window"):
        measure.two_windows(gain, 0.4e-6, 0.3e-6, 0.5e-6, 0.05, "gain_db")


# start-up against the run from the operating point

def test_settle_stuck_in_a_wrong_state():
    # flat and settled, but at 0.9 V where the run from the operating point rests at 0.45 V
    time = numpy.linspace(0, 10e-6, 200001)
    stuck = numpy.where(time < 1e-6, 0.9 * time / 1e-6, 0.9) + 0.02 * numpy.sin(2 * math.pi * 250e6 * time)
    found, reason = measure.settle_us(time, stuck, 4e-9, 1e-6)
    assert found == 0.0 and reason is None
    found, reason = measure.settle_us(time, stuck, 4e-9, 1e-6, reference=0.45)
    assert found == pytest.approx(9.0, abs=1e-6) and "operating point" in reason


def test_settle_within_two_percent_of_the_operating_point():
    time, wave = settling_wave(0.5e-6)
    found, reason = measure.settle_us(time, wave, 4e-9, 1e-6, reference=0.45 * 1.015)
    assert reason is None and found == pytest.approx(0.5 * math.log(50), abs=0.02)
    found, reason = measure.settle_us(time, wave, 4e-9, 1e-6, reference=0.45 * 1.03)
    assert reason and found == pytest.approx(9.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, wave, 4e-9, 1e-6, reference=float("nan"))


# post scripts

def write_table(path, time, waves):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(waves) + "\n")
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{value:.12g}" for value in [moment, *(wave[index] for wave in waves.values())]) + "\n")


def write_settings(place, **values):
    (place / "settings.txt").write_text("".join(f"{name} {value:g}\n" for name, value in values.items()))


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def notch_run(place, code=16, pass_gain=4.0, notch_gain=0.04):
    """A notch run with known gains: the passband tone 12.04 dB, the leakage 40 dB below it."""
    time = numpy.arange(0, 0.7e-6 + 1e-13, 20e-12)
    small, leak = 4.472e-3, 0.3166
    source = small * numpy.cos(2 * math.pi * 401e6 * time) + leak * numpy.cos(2 * math.pi * 440e6 * time)
    out = pass_gain * small * numpy.cos(2 * math.pi * 401e6 * time) + notch_gain * leak * numpy.cos(2 * math.pi * 440e6 * time)
    pins, x, y = source / 2, 4 * source / 2, out / 0.5
    write_table(place / "notch.txt", time, {"vout": out, "vopen": 2 * source, "vpins": pins, "vx": x, "vy": y})
    write_settings(place, flo=400e6, small=4.472e-3, leak=0.3166, code=code, settle=0.4e-6, window=0.3e-6, earlier=0.1e-6)


def test_post_notch_known_answer(tmp_path, capsys):
    notch_run(tmp_path)
    measure.post_notch(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_untrimmed_db"] == pytest.approx(12.04, abs=0.01)
    assert found["rejection_untrimmed_db"] == pytest.approx(40.0, abs=0.01)
    assert found["code_untrimmed"] == 16
    assert found["budget_bpf_in_pass_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["budget_gm_stage_pass_db"] == pytest.approx(12.04, abs=0.01)
    assert found["budget_bandstop_rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert found["budget_bpf_out_pass_db"] == pytest.approx(-6.02, abs=0.01)


def test_post_notch_names_another_code(tmp_path, capsys):
    notch_run(tmp_path, code=14)
    measure.post_notch(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["code"] == 14 and "rejection_code14_db" in found


def test_post_notch_missing_or_garbled_settings_fail(tmp_path):
    notch_run(tmp_path)
    (tmp_path / "settings.txt").write_text("flo 400e6\ncode sixteen\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.post_notch(tmp_path)
    (tmp_path / "settings.txt").unlink()
    with pytest.raises(measure.MeasureError, match="settings.txt"):
        measure.post_notch(tmp_path)


def confirm_runs(place, levels, centre=16, window=25e-9, flo=400e6):
    time = numpy.arange(0, 0.425e-6 + 1e-13, 20e-12)
    source = 0.3166 * numpy.cos(2 * math.pi * (flo + 40e6) * time)
    for name, gain in zip(("below", "centre", "above"), levels):
        write_table(place / f"confirm_{name}.txt", time, {"vout": gain * source, "vopen": 2 * source})
    write_settings(place, flo=flo, small=4.472e-3, leak=0.3166, code=centre, settle=0.4e-6, window=window, earlier=0.1e-6)


@pytest.mark.parametrize("levels", [(0.01, 0.02, 0.03), (0.03, 0.02, 0.01)])
def test_post_confirm_loss_against_the_least_in_both_orders(tmp_path, capsys, levels):
    confirm_runs(tmp_path, levels)
    measure.post_confirm(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["loss_untrimmed_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("window, flo", [(20e-9, 400e6), (25e-9, 250e6)], ids=["off_40_mhz", "off_the_lo"])
def test_post_confirm_window_off_the_grid_fails(tmp_path, window, flo):
    confirm_runs(tmp_path, (0.01, 0.02, 0.03), window=window, flo=flo)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.post_confirm(tmp_path)


def test_post_confirm_at_the_end_of_the_range_fails(tmp_path):
    confirm_runs(tmp_path, (0.01, 0.02, 0.03), centre=31)
    with pytest.raises(measure.MeasureError, match="neighbour"):
        measure.post_confirm(tmp_path)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "notch"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


def blocker_runs(place, alone_gain=4.0, loud_gain=3.6):
    """The tone alone and under the leakage: 0.915 dB of compression, the leakage 40 dB below the tone alone."""
    time = numpy.arange(0, 0.7e-6 + 1e-13, 20e-12)
    small, leak = 4.472e-3, 0.3166
    tone_wave = small * numpy.cos(2 * math.pi * 401e6 * time)
    leak_wave = leak * numpy.cos(2 * math.pi * 440e6 * time)
    gate = numpy.where(numpy.sin(2 * math.pi * 400e6 * time) > 0, 1.8, 0.0)
    write_table(place / "blocker_off.txt", time, {"vout": alone_gain * tone_wave, "vopen": 2 * tone_wave})
    x_side = 0.85 + 0.25 * numpy.cos(2 * math.pi * 440e6 * time)
    write_table(place / "blocker_on.txt", time, {
        "vout": loud_gain * tone_wave + 0.04 * leak_wave, "vopen": 2 * (tone_wave + leak_wave), "vx_p": x_side,
        "vx_n": 1.7 - x_side, "vgate": gate, "vdrain": 0.5 + 0 * time, "vsource": 0.6 + 0 * time,
        "vres": 0.3 * numpy.cos(2 * math.pi * 40e6 * time)})
    write_settings(place, flo=400e6, small=4.472e-3, leak=0.3166, code=16, settle=0.4e-6, window=0.3e-6, earlier=0.1e-6)


def test_post_blocker_known_answer_and_sign(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    blocker_runs(tmp_path)
    measure.post_blocker(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["compression_untrimmed_db"] == pytest.approx(20 * math.log10(4.0 / 3.6), abs=1e-3)
    assert found["blocker_rejection_untrimmed_db"] == pytest.approx(40.0, abs=0.01)
    assert found["x_peak_v"] == pytest.approx(0.25, rel=1e-2)
    assert found["node_peak_v"] == pytest.approx(0.15, rel=1e-3)
    assert found["switch_vgs_min_v"] == pytest.approx(1.2, abs=1e-6)
    blocker_runs(tmp_path, alone_gain=3.6, loud_gain=4.0)
    measure.post_blocker(tmp_path)
    assert figures(capsys.readouterr().out)["compression_untrimmed_db"] == pytest.approx(-0.915, abs=1e-3)


def test_post_blocker_without_the_loud_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    blocker_runs(tmp_path)
    (tmp_path / "blocker_on.txt").unlink()
    with pytest.raises(measure.MeasureError, match="blocker_on.txt"):
        measure.post_blocker(tmp_path)


def seeded_notch_run(place, image=0.5):
    """A seeded notch run over 1.4 us: the passband tone at 12.04 dB with an image at LO - 1 MHz of `image` times it."""
    time = numpy.arange(0, 1.4e-6 + 1e-13, 20e-12)
    small, leak = 4.472e-3, 0.3166
    source = small * numpy.cos(2 * math.pi * 401e6 * time) + leak * numpy.cos(2 * math.pi * 440e6 * time)
    out = 4 * small * (numpy.cos(2 * math.pi * 401e6 * time) + image * numpy.cos(2 * math.pi * 399e6 * time))
    out = out + 0.04 * leak * numpy.cos(2 * math.pi * 440e6 * time)
    write_table(place / "notch.txt", time, {"vout": out, "vopen": 2 * source, "vpins": source / 2, "vx": 2 * source,
                                            "vy": out / 0.5})
    write_settings(place, flo=400e6, small=small, leak=leak, code=16, settle=0.4e-6, window=1e-6, earlier=0.1e-6,
                   mismatch=1)


def test_post_notch_under_mismatch_parts_the_image(tmp_path, capsys):
    seeded_notch_run(tmp_path)
    measure.post_notch(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_untrimmed_db"] == pytest.approx(12.04, abs=0.01)
    assert found["rejection_untrimmed_db"] == pytest.approx(40.0, abs=0.01)


def test_short_window_cannot_part_the_image():
    time = numpy.arange(0, 0.7e-6 + 1e-13, 20e-12)
    values = numpy.cos(2 * math.pi * 401e6 * time) + 0.5 * numpy.cos(2 * math.pi * 399e6 * time)
    assert abs(abs(measure.windowed_tone(time, values, 401e6, 0.4e-6, 0.7e-6)) - 1) > 0.1


@pytest.mark.parametrize("mismatch, window, message", [(1, 0.3e-6, "1 us window"), (2, 1e-6, "neither 0 nor 1")])
def test_passband_reader_wrong_window_or_flag_fails(mismatch, window, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.passband_reader({"mismatch": mismatch, "window": window})


def passband_run(place, tones=1):
    """A passband run: 12.04 dB of gain, a 50 ohm input (9.54 dB return loss) and 10 mA from the supply."""
    time = numpy.arange(0, 1.4e-6 + 1e-13, 20e-12)
    small = 4.472e-3
    freqs = (401e6, 398e6, 403e6) if tones else (401e6,)
    source = sum(small * numpy.cos(2 * math.pi * freq * time) for freq in freqs)
    write_table(place / "passband.txt", time, {"vout": 4 * source, "vopen": 2 * source, "vpins": 2 * source / 3,
                                               "ivdd": numpy.full(time.shape, -0.01)})
    write_settings(place, flo=400e6, small=small, leak=0.3166, rltones=tones, settle=0.4e-6,
                   window=1e-6 if tones else 0.3e-6, earlier=0.1e-6)


@pytest.mark.parametrize("tones", [1, 0])
def test_post_passband_known_answer(tmp_path, capsys, monkeypatch, tones):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    passband_run(tmp_path, tones)
    measure.post_passband(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_db"] == pytest.approx(12.04, abs=0.01)
    assert found["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert ("return_loss_db" in found) == bool(tones)
    if tones:
        assert found["return_loss_db"] == pytest.approx(9.54, abs=0.01)


def test_post_passband_without_the_supply_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    passband_run(tmp_path)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VDD"):
        measure.post_passband(tmp_path)


def startup_run(place, stuck=False):
    """A startup run at 250 MHz: each node rises to 0.6 V with a 0.5 us time constant after a 1 us ramp."""
    time = numpy.arange(0, 9.05e-6 + 1e-12, 0.5e-9)
    rising = 0.6 * (1 - numpy.exp(-numpy.clip(time - 1e-6, 0, None) / 0.5e-6))
    resting = numpy.full(numpy.arange(0, 1e-6 + 1e-12, 0.5e-9).shape, 0.6)
    nodes = {node: (numpy.full(time.shape, 1.7) if stuck and node == "vcm" else rising) for node in measure.STARTUP_NODES}
    write_table(place / "startup.txt", time, nodes)
    write_table(place / "startup_op.txt", numpy.arange(0, 1e-6 + 1e-12, 0.5e-9),
                {node: resting for node in measure.STARTUP_NODES})
    write_settings(place, flo=250e6, ramp=1e-6)


def test_post_startup_known_answer_and_wrong_state(tmp_path, capsys):
    startup_run(tmp_path)
    measure.post_startup(tmp_path)
    # within 2 % of 0.6 V after ln(50) time constants, 1.96 us, to the end of the period
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1.96, abs=0.01)
    startup_run(tmp_path, stuck=True)
    measure.post_startup(tmp_path)
    out = capsys.readouterr().out
    assert figures(out)["settle_vcm_us"] == pytest.approx(8.05, abs=1e-6)
    assert figures(out)["settle_us"] == pytest.approx(8.05, abs=1e-6) and "operating point" in out


def test_post_startup_without_the_operating_point_run_fails(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "startup_op.txt").unlink()
    with pytest.raises(measure.MeasureError, match="startup_op"):
        measure.post_startup(tmp_path)
