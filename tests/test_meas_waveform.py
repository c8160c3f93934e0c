# ------------------------------------------------------------------------------
# test_meas_waveform.py   synthetic wrdata tables through the meas commands
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

VDD  = 2.2
RISE = 20e-9
FALL = 400e-9
END  = 500e-9


# ==============================================================================
# Helpers
# ==============================================================================

def grid(stop, step, knots=(), seed=1):
    """Uneven time steps as ngspice takes them, with the knots included."""
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step))
    time = np.cumsum(np.concatenate(([0], steps)))
    time = time[time < stop]
    knots = np.asarray([*knots, stop], dtype=float)
    apart = np.min(abs(time[:, None] - knots[None, :]), axis=1) > 1e-3 * step
    time = np.union1d(time[apart], knots)
    return time[np.concatenate(([True], np.diff(time) > 1e-3 * step))]


def write_table(path, time, columns):
    """wrdata layout with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value:15.8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(module, *args):
    return subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(module, *args):
    result = run(module, *args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def refused(module, *args):
    result = run(module, *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    return result.stderr


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


# ==============================================================================
# Mode switch
# ==============================================================================

UP   = 100e-9
DOWN = 300e-9


def mode_pin(time, up=UP, down=DOWN):
    edges = [0, up - 0.05e-9, up + 0.05e-9, down - 0.05e-9, down + 0.05e-9, 1]
    return VDD * np.interp(time, edges, [0, 0, 1, 1, 0, 0])


def switching(time, high, low, delay, tau_down, tau_up, up=UP, down=DOWN):
    """high until the pin rises, towards low after it, and back after it falls."""
    going = np.clip(time - up - delay, 0, None)
    level = high + (low - high) * (1 - np.exp(-going / tau_down))
    coming = np.clip(time - down - delay, 0, None)
    at_down = high + (low - high) * (1 - np.exp(-max(down - up, 0) / tau_down))
    back = at_down + (high - at_down) * (1 - np.exp(-coming / tau_up))
    return np.where(time < down + delay, level, back)


def switch_case(delay=2e-9, tau_down=12e-9, tau_up=6e-9, high=4.8e-3, low=2.4e-3):
    time = grid(END, 0.2e-9, [UP - 0.05e-9, UP + 0.05e-9, DOWN - 0.05e-9, DOWN + 0.05e-9,
                              UP + delay, DOWN + delay])
    columns = {"v(lp)": mode_pin(time), "i(lo)": switching(time, high, low, delay, tau_down, tau_up)}
    return time, columns, ["--current", "i(lo)", "--control", "v(lp)", "--vdd", VDD]


def expected_ns(delay, tau, step, final):
    return 1e9 * (delay + tau * math.log(abs(step) / (0.01 * abs(final))))


@pytest.mark.parametrize("tau_down, tau_up", [(12e-9, 6e-9), (6e-9, 12e-9)])
def test_switch_of_exponentials(tmp_path, tau_down, tau_up):
    time, columns, args = switch_case(tau_down=tau_down, tau_up=tau_up)
    result = figures("switch", write_table(tmp_path / "switch.dat", time, columns), *args)
    rise = expected_ns(2e-9, tau_down, 2.4e-3, 2.4e-3)
    fall = expected_ns(2e-9, tau_up, 2.4e-3, 4.8e-3)
    assert result["rise_ns"] == pytest.approx(rise, rel=0.01)
    assert result["fall_ns"] == pytest.approx(fall, rel=0.01)
    assert result["switch_ns"] == pytest.approx(max(rise, fall), rel=0.01)
    assert result["level_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_switch_of_negative_current(tmp_path):
    time, columns, args = switch_case(high=-4.8e-3, low=-2.4e-3)
    result = figures("switch", write_table(tmp_path / "switch.dat", time, columns), *args)
    assert result["rise_ns"] == pytest.approx(expected_ns(2e-9, 12e-9, 2.4e-3, 2.4e-3), rel=0.01)
    assert result["level_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_switch_pin_falling_first(tmp_path):
    time, columns, args = switch_case()
    columns["v(lp)"] = VDD - columns["v(lp)"]
    result = figures("switch", write_table(tmp_path / "switch.dat", time, columns), *args)
    assert result["fall_ns"] == pytest.approx(expected_ns(2e-9, 12e-9, 2.4e-3, 2.4e-3), rel=0.01)
    assert result["rise_ns"] == pytest.approx(expected_ns(2e-9, 6e-9, 2.4e-3, 4.8e-3), rel=0.01)
    assert result["level_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_switch_ignores_the_next_edge(tmp_path):
    time, columns, args = switch_case()
    columns["i(lo)"][(time > DOWN - 0.5e-9) & (time < DOWN)] *= 1.05
    result = figures("switch", write_table(tmp_path / "edge.dat", time, columns), *args)
    assert result["rise_ns"] == pytest.approx(expected_ns(2e-9, 12e-9, 2.4e-3, 2.4e-3), rel=0.01)


def test_switch_disturbed_in_final_window(tmp_path):
    time, columns, args = switch_case()
    columns["i(lo)"][(time > DOWN - 6e-9) & (time < DOWN - 5e-9)] *= 1.05
    refused("switch", write_table(tmp_path / "glitch.dat", time, columns), *args)


def test_switch_pin_never_falls(tmp_path):
    time, columns, args = switch_case()
    columns["v(lp)"] = mode_pin(time, down=2 * END)
    refused("switch", write_table(tmp_path / "high.dat", time, columns), *args)


def test_switch_still_moving_at_end(tmp_path):
    time, columns, args = switch_case()
    ramp = 2.4e-3 + 2.4e-3 * np.clip(time - DOWN, 0, None) / (END - DOWN)
    columns["i(lo)"] = np.where(time < DOWN, columns["i(lo)"], ramp)
    refused("switch", write_table(tmp_path / "ramp.dat", time, columns), *args)


def test_switch_level_shorter_than_final_window(tmp_path):
    time, columns, args = switch_case()
    columns["v(lp)"] = mode_pin(time, up=UP, down=UP + 8e-9)
    refused("switch", write_table(tmp_path / "short.dat", time, columns), *args)


# ==============================================================================
# Wake
# ==============================================================================

def enable(time, rise=RISE, fall=FALL):
    edges = [0, rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9, 1]
    return VDD * np.interp(time, edges, [0, 0, 1, 1, 0, 0])


def settling(time, delay, tau, level=-5e-3, decay=2e-9):
    """Exponential turn-on after EN plus delay, fast decay after EN falls."""
    on = np.clip(time - RISE - delay, 0, None)
    off = np.exp(-np.clip(time - FALL, 0, None) / decay)
    return level * (1 - np.exp(-on / tau)) * off


def wake_grid(*knots):
    edges = [RISE - 0.5e-9, RISE + 0.5e-9, FALL - 0.5e-9, FALL + 0.5e-9]
    return grid(END, 0.2e-9, [*edges, *knots])


def wake_case(delay=3e-9, tau=15e-9, level=-5e-3):
    time = wake_grid(RISE + delay)
    columns = {"v(en)": enable(time), "i(vdd)": settling(time, delay, tau, level)}
    return time, columns, ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD]


@pytest.mark.parametrize("delay, tau, level", [(0, 15e-9, -5e-3), (3e-9, 15e-9, -5e-3),
                                               (2e-9, 5e-9, 2e-3), (10e-9, 30e-9, -8e-3)])
def test_wake_of_exponential(tmp_path, delay, tau, level):
    time, columns, args = wake_case(delay, tau, level)
    path = write_table(tmp_path / "wake.dat", time, columns)
    expected = 1e9 * (delay + tau * math.log(100))
    assert figures("wake", path, *args)["wake_ns"] == pytest.approx(expected, rel=0.01)


def test_wake_still_moving(tmp_path):
    time, columns, args = wake_case()
    columns["i(vdd)"] = -5e-3 * np.clip(time - RISE, 0, FALL - RISE) / (FALL - RISE)
    refused("wake", write_table(tmp_path / "ramp.dat", time, columns), *args)


def test_wake_disturbed_in_final_window(tmp_path):
    time, columns, args = wake_case()
    glitch = (time > FALL - 6e-9) & (time < FALL - 5e-9)
    columns["i(vdd)"][glitch] *= 1.05
    refused("wake", write_table(tmp_path / "glitch.dat", time, columns), *args)


def test_wake_falling_first(tmp_path):
    time, columns, args = wake_case()
    columns["v(en)"] = VDD - columns["v(en)"]
    columns["i(vdd)"] = settling(time - FALL + RISE, 3e-9, 15e-9)
    refused("wake", write_table(tmp_path / "inverted.dat", time, columns), *args)


def test_wake_never_falls(tmp_path):
    time, columns, args = wake_case()
    columns["v(en)"] = enable(time, fall=2 * END)
    refused("wake", write_table(tmp_path / "high.dat", time, columns), *args)


def test_wake_pulse_shorter_than_final_window(tmp_path):
    time = wake_grid(RISE + 8e-9)
    columns = {"v(en)": enable(time, fall=RISE + 8e-9), "i(vdd)": settling(time, 0, 1e-9)}
    args = ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD]
    refused("wake", write_table(tmp_path / "short.dat", time, columns), *args)


def triangle(time, centre, height, width=1e-9):
    return np.interp(time, [centre - width / 2, centre, centre + width / 2], [0, height, 0])


def vce_case(first, second):
    """v(a) peaks just after EN falls and v(b) mid-pulse, spikes while off."""
    knots = [401e-9, 200e-9, 10e-9, 455e-9]
    time = wake_grid(*[knot + shift for knot in knots for shift in (-0.5e-9, 0, 0.5e-9)], 23e-9)
    gate = settling(time, 3e-9, 15e-9, -4e-3)
    columns = {
        "v(en)":  enable(time),
        "i(vdd)": settling(time, 3e-9, 15e-9),
        "v(a)":   1 + triangle(time, 401e-9, first - 1) + triangle(time, 10e-9, 1.0),
        "v(b)":   1 + triangle(time, 200e-9, second - 1) + triangle(time, 455e-9, 0.9),
        "i(q1)":  gate,
        "i(q2)":  gate / 2 + triangle(time, 455e-9, -2e-3, width=2e-9),
    }
    return time, columns


@pytest.mark.parametrize("first, second", [(1.3, 1.2), (1.2, 1.3)])
@pytest.mark.parametrize("order", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_vce_peak_while_conducting(tmp_path, first, second, order):
    time, columns = vce_case(first, second)
    path = write_table(tmp_path / "vce.dat", time, columns)
    args = ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--vce", order[0], "--vce", order[1], "--gate", "i(q1)"]
    result = figures("wake", path, *args)
    assert result["vce_peak"] == pytest.approx(max(first, second), abs=1e-6)
    assert result["wake_ns"] == pytest.approx(3 + 15 * math.log(100), rel=0.01)


def test_vce_peak_any_gate(tmp_path):
    time, columns = vce_case(1.3, 1.2)
    path = write_table(tmp_path / "vce.dat", time, columns)
    args = ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--vce", "v(a)", "--vce", "v(b)", "--gate", "i(q1)", "--gate", "i(q2)"]
    assert figures("wake", path, *args)["vce_peak"] == pytest.approx(1.9, abs=1e-6)


def test_vce_without_gate(tmp_path):
    time, columns = vce_case(1.3, 1.2)
    path = write_table(tmp_path / "vce.dat", time, columns)
    refused("wake", path, "--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--vce", "v(a)")


@pytest.mark.parametrize("first, second", [(1.3, 1.2), (1.2, 1.3)])
def test_vce_pairs(tmp_path, first, second):
    time, columns = vce_case(first, second)
    path = write_table(tmp_path / "vce.dat", time, columns)
    args = ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--pair", "v(a)", "i(q1)", "--pair", "v(b)", "i(q1)"]
    assert figures("wake", path, *args)["vce_peak"] == pytest.approx(max(first, second), abs=1e-6)


@pytest.mark.parametrize("gate, expected", [("i(q1)", 1.3), ("i(q2)", 1.9)])
def test_vce_pair_own_gate(tmp_path, gate, expected):
    time, columns = vce_case(1.2, 1.3)
    path = write_table(tmp_path / "vce.dat", time, columns)
    args = ["--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--vce", "v(a)", "--gate", "i(q1)", "--gate", "i(q2)", "--pair", "v(b)", gate]
    assert figures("wake", path, *args)["vce_peak"] == pytest.approx(expected, abs=1e-6)


def test_vce_pair_missing(tmp_path):
    time, columns = vce_case(1.3, 1.2)
    path = write_table(tmp_path / "vce.dat", time, columns)
    refused("wake", path, "--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD,
            "--pair", "v(c)", "i(q1)")


# ==============================================================================
# Disable
# ==============================================================================

@pytest.mark.parametrize("decay, level", [(2e-9, -5e-3), (2e-9, 3e-3), (6e-9, -5e-3)])
def test_off_of_exponential(tmp_path, decay, level):
    time = wake_grid()
    columns = {"v(en)": enable(time), "i(vdd)": settling(time, 3e-9, 15e-9, level, decay)}
    path = write_table(tmp_path / "off.dat", time, columns)
    result = figures("wake", path, "--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD, "--off")
    assert result["off_ns"] == pytest.approx(1e9 * decay * math.log(100), rel=0.01)
    assert result["wake_ns"] == pytest.approx(3 + 15 * math.log(100), rel=0.01)


def test_off_counts_undershoot(tmp_path):
    """Current falls within 1 ns, then dips to -5% of final from 5 to 7 ns."""
    knots = [FALL + 1e-9, FALL + 5e-9, FALL + 6e-9, FALL + 7e-9]
    time = wake_grid(*knots)
    level = settling(time, 3e-9, 15e-9, decay=1e6)
    final = settling(np.array([FALL]), 3e-9, 15e-9)[0]
    shape = np.interp(time, [FALL, *knots], [1, 0, 0, -0.05, 0])
    columns = {"v(en)": enable(time), "i(vdd)": np.where(time < FALL, level, final * shape)}
    path = write_table(tmp_path / "dip.dat", time, columns)
    result = figures("wake", path, "--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD, "--off")
    assert result["off_ns"] == pytest.approx(6.8, abs=0.01)


def test_off_only_when_asked(tmp_path):
    time, columns, args = wake_case()
    assert "off_ns" not in figures("wake", write_table(tmp_path / "wake.dat", time, columns), *args)


def test_off_still_conducting(tmp_path):
    time = wake_grid()
    columns = {"v(en)": enable(time), "i(vdd)": settling(time, 3e-9, 15e-9, decay=40e-9)}
    path = write_table(tmp_path / "slow.dat", time, columns)
    refused("wake", path, "--current", "i(vdd)", "--enable", "v(en)", "--vdd", VDD, "--off")


# ==============================================================================
# Ring
# ==============================================================================

START, STOP, RIPPLE = 100e-9, 300e-9, 10e-9


def rippled(time, level, amplitude):
    """Triangle ripple of whole periods in the window, start-up before it."""
    knots = START + np.arange(0, (STOP - START) / RIPPLE * 4 + 1) * RIPPLE / 4
    shape = np.resize([0, 1, 0, -1], knots.size)
    values = np.interp(time, knots, level + amplitude * shape)
    values[time < START] = level * (1 + 2 * time[time < START] / START)
    values[time > STOP] = 0
    return values


def ring_case(first=(-5e-3, 2e-5), second=(1.2, 0.012)):
    knots = START + np.arange(0, (STOP - START) / RIPPLE * 4 + 1) * RIPPLE / 4
    time = grid(400e-9, 0.3e-9, knots)
    columns = {"i(vdd)": rippled(time, *first), "v(out)": rippled(time, *second)}
    return time, columns, ["--column", "i(vdd)", "--column", "v(out)",
                           "--from", START, "--to", STOP]


@pytest.mark.parametrize("first, second", [((-5e-3, 2e-5), (1.2, 0.012)),
                                           ((1.2, 0.012), (-5e-3, 2e-5)),
                                           ((-5e-3, 1e-4), (1.2, 0.012))])
@pytest.mark.parametrize("order", [("i(vdd)", "v(out)"), ("v(out)", "i(vdd)")])
def test_ring_worst_column(tmp_path, first, second, order):
    time, columns, _ = ring_case(first, second)
    path = write_table(tmp_path / "ring.dat", time, columns)
    expected = 100 * max(abs(first[1] / first[0]), abs(second[1] / second[0]))
    result = figures("ring", path, "--column", order[0], "--column", order[1],
                     "--from", START, "--to", STOP)
    assert result["ring_pct"] == pytest.approx(expected, rel=1e-6)


def test_ring_one_column(tmp_path):
    time, columns, _ = ring_case()
    path = write_table(tmp_path / "ring.dat", time, columns)
    result = figures("ring", path, "--column", "i(vdd)", "--from", START, "--to", STOP)
    assert result["ring_pct"] == pytest.approx(0.4, rel=1e-6)


def test_ring_zero_mean(tmp_path):
    time, columns, args = ring_case(second=(0, 0.012))
    assert "zero" in refused("ring", write_table(tmp_path / "zero.dat", time, columns), *args)


@pytest.mark.parametrize("start, stop", [(100e-9, 450e-9), (-1e-9, 300e-9), (300e-9, 100e-9)])
def test_ring_window_not_covered(tmp_path, start, stop):
    time, columns, _ = ring_case()
    path = write_table(tmp_path / "ring.dat", time, columns)
    refused("ring", path, "--column", "i(vdd)", "--from", start, "--to", stop)


# ==============================================================================
# Tone
# ==============================================================================

TONE = 30e9


def tone_case(source=0.02, output=0.05):
    time = grid(2.5e-9, 1 / TONE / 100)
    phase = 2 * np.pi * TONE * time
    columns = {
        "v(src)": source * np.sin(phase),
        "v(out)": 0.9 + output * np.sin(phase + 1) + 0.2 * output * np.sin(2 * phase + 0.3),
    }
    return time, columns, ["--source", "v(src)", "--output", "v(out)", "--freq", TONE,
                           "--from", 1e-9, "--to", 2e-9]


@pytest.mark.parametrize("source, output", [(0.02, 0.05), (0.1, 0.01)])
def test_tone_gain(tmp_path, source, output):
    time, columns, args = tone_case(source, output)
    result = figures("tone", write_table(tmp_path / "tone.dat", time, columns), *args)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2 * output / source), abs=0.02)
    assert result["output_dbm"] == pytest.approx(dbm(output), abs=0.02)


@pytest.mark.parametrize("stop, accepted", [(2e-9 + 0.5e-3 / TONE, True),
                                            (2e-9 + 2e-3 / TONE, False),
                                            (1.95e-9, False), (3e-9, False)])
def test_tone_window(tmp_path, stop, accepted):
    time, columns, args = tone_case()
    path = write_table(tmp_path / "tone.dat", time, columns)
    args[-1] = stop
    if accepted:
        assert figures("tone", path, *args)["gain_db"] == pytest.approx(13.979, abs=0.02)
    else:
        refused("tone", path, *args)


def test_tone_bias_does_not_leak(tmp_path):
    # 3.0009 periods: inside the tolerance, yet enough for a 2 V bias to
    # leak about 1 dB into a 10 mV tone unless it is removed first.
    time, columns, args = tone_case(0.02, 0.01)
    columns["v(out)"] += 1.1
    args[-1] = 1e-9 + 3.0009 / TONE
    result = figures("tone", write_table(tmp_path / "tone.dat", time, columns), *args)
    assert result["output_dbm"] == pytest.approx(dbm(0.01), abs=0.02)


def test_tone_record_too_coarse(tmp_path):
    time, columns, args = tone_case()
    coarse = grid(2.5e-9, 1 / TONE / 16)
    columns = {name: np.interp(coarse, time, values) for name, values in columns.items()}
    assert "coarser" in refused("tone", write_table(tmp_path / "tone.dat", coarse, columns), *args)


def test_tone_without_source(tmp_path):
    time, columns, args = tone_case()
    columns["v(src)"] = np.zeros_like(time)
    refused("tone", write_table(tmp_path / "tone.dat", time, columns), *args)


# ==============================================================================
# IIP3
# ==============================================================================

F1, F2 = 29.9e9, 30.1e9


def two_tone(time, amplitude, first=1.0, second=1.0):
    return amplitude * (first * np.cos(2 * np.pi * F1 * time) +
                        second * np.cos(2 * np.pi * F2 * time + 0.4))


def iip3_args(pin_dbm, start=1e-9, stop=11e-9):
    return ["--source", "v(src)", "--output", "v(out)", "--f1", F1, "--f2", F2,
            "--pin-dbm", pin_dbm, "--from", start, "--to", stop]


@pytest.mark.parametrize("gain, intercept", [(4, 0.2), (10, 0.05)])
def test_iip3_of_cubic(tmp_path, gain, intercept):
    # y = a x - b x^3 has its input intercept at amplitude sqrt(4a / 3b),
    # where x is the voltage into the matched input, so half the EMF.
    cubic = 4 * gain / (3 * intercept ** 2)
    drive = intercept / 30
    time = grid(12e-9, 1 / F2 / 80)
    x = two_tone(time, drive)
    columns = {"v(src)": 2 * x, "v(out)": 0.8 + gain * x - cubic * x ** 3}
    path = write_table(tmp_path / "cubic.dat", time, columns)

    result = figures("iip3", path, *iip3_args(dbm(drive)))
    assert result["iip3_dbm"] == pytest.approx(dbm(intercept), abs=0.2)
    assert result["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)


@pytest.mark.parametrize("swap", [False, True])
def test_iip3_of_known_tones(tmp_path, swap):
    time = grid(12e-9, 1 / F2 / 80)
    lower, upper = 2 * F1 - F2, 2 * F2 - F1
    output = (two_tone(time, 0.1)
              + 1e-3 * np.cos(2 * np.pi * lower * time)
              + 4e-3 * np.cos(2 * np.pi * upper * time + 1))
    columns = {"v(src)": two_tone(time, 0.02), "v(out)": output}
    path = write_table(tmp_path / "tones.dat", time, columns)
    args = iip3_args(dbm(0.01))
    if swap:
        args[5], args[7] = F2, F1

    expected = dbm(0.01) + (dbm(0.1) - (dbm(1e-3) + dbm(4e-3)) / 2) / 2
    result = figures("iip3", path, *args)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["gain_db"] == pytest.approx(20 * math.log10(10), abs=0.05)


def test_iip3_small_products_on_uneven_steps(tmp_path):
    # Products 53 dB under the tones, on 1 ps steps against a 33 ps period.
    # As in a transient, a step is cut short where the waveform bends most,
    # so the sampling follows the signal. Linear resampling of such a record
    # made false products and read it 0.3 dB low.
    time = [0.0]
    while time[-1] < 12e-9:
        bend = abs(two_tone(np.array([time[-1]]), 1.0)[0]) / 2
        time.append(time[-1] + 1e-12 * (1 - 0.45 * bend))
    time = np.array(time)
    lower, upper = 2 * F1 - F2, 2 * F2 - F1
    product = 0.1 * 10 ** (-53 / 20)
    output = (two_tone(time, 0.1)
              + product * np.cos(2 * np.pi * lower * time + 0.3)
              + product * np.cos(2 * np.pi * upper * time + 2))
    columns = {"v(src)": two_tone(time, 0.02), "v(out)": output}
    path = write_table(tmp_path / "small.dat", time, columns)

    expected = dbm(0.01) + 53 / 2
    result = figures("iip3", path, *iip3_args(dbm(0.01)))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def iip3_case():
    time = grid(12e-9, 1 / F2 / 80)
    x = two_tone(time, 0.01)
    columns = {"v(src)": 2 * x, "v(out)": 4 * x - 100 * x ** 3}
    return time, columns, iip3_args(dbm(0.01))


@pytest.mark.parametrize("change", [{"pin_dbm": dbm(0.01) + 6},
                                    {"stop": 6e-9}, {"stop": 13e-9}])
def test_iip3_refused(tmp_path, change):
    time, columns, _ = iip3_case()
    path = write_table(tmp_path / "iip3.dat", time, columns)
    args = iip3_args(change.get("pin_dbm", dbm(0.01)), stop=change.get("stop", 11e-9))
    refused("iip3", path, *args)


def test_iip3_unequal_tones(tmp_path):
    time, columns, args = iip3_case()
    columns["v(src)"] = 2 * two_tone(time, 0.01, second=0.5)
    refused("iip3", write_table(tmp_path / "iip3.dat", time, columns), *args)


# ==============================================================================
# Unreadable tables
# ==============================================================================

CASES = {"wake": wake_case, "switch": switch_case, "ring": ring_case, "tone": tone_case,
         "iip3": iip3_case}


def corrupt(text, fault):
    lines = text.splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if fault == "missing_column":
        lines[0] = lines[0].replace(lines[0].split()[2], "v(none)")
    elif fault == "time_back":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    else:
        if fault == "garbled":
            fields[1] = fields[1].replace("e", "x")
        elif fault == "short_row":
            fields.pop()
        elif fault == "nan":
            fields[2] = "nan"
        lines[middle] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("module", CASES)
@pytest.mark.parametrize("fault", ["garbled", "short_row", "nan", "time_back", "missing_column"])
def test_unreadable_table(tmp_path, module, fault):
    time, columns, args = CASES[module]()
    path = write_table(tmp_path / "good.dat", time, columns)
    figures(module, path, *args)

    bad = tmp_path / "bad.dat"
    bad.write_text(corrupt(path.read_text(), fault))
    refused(module, bad, *args)


@pytest.mark.parametrize("module", CASES)
def test_missing_and_empty_file(tmp_path, module):
    _, _, args = CASES[module]()
    refused(module, tmp_path / "none.dat", *args)
    (tmp_path / "empty.dat").write_text("")
    refused(module, tmp_path / "empty.dat", *args)
    (tmp_path / "header.dat").write_text(" time            v(en)           i(vdd)\n")
    refused(module, tmp_path / "header.dat", *args)
