"""Short tests of the benches' measurement code (scripts/measure.py), on waveforms with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure as m  # noqa: E402

VDD = 1.8


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def read_waves(bit, split_at_sae=0.180, t_sae=2e-9, swap=False):
    """A read: BLN (bit 1) or BL (bit 0) falls linearly from 1.1 V from 1 ns; SAE rises at t_sae."""
    t = np.linspace(0, 4e-9, 4001)
    slope = split_at_sae / (t_sae - 1e-9)
    fall = np.where(t > 1e-9, 1.1 - slope * (t - 1e-9), 1.1)
    stay = np.full_like(t, 1.1)
    bl, bln = (stay, fall) if bit == 1 else (fall, stay)
    if swap:
        bl, bln = bln, bl
    sae = ramp(t, t_sae - 50e-12, t_sae + 50e-12, 0, VDD)
    return {"time": t, "bl": bl, "bln": bln, "sae": sae}


@pytest.mark.parametrize("bit", [0, 1])
def test_known_split(bit):
    w = read_waves(bit, split_at_sae=0.180)
    assert m.split_mv(w, "bl", "bln", "sae", bit, VDD) == pytest.approx(180.0, abs=1.0)


def test_split_tracks_sae_time():
    # SAE at 2.0 ns gives 180 mV; a later SAE (2.5 ns) gives 270 mV on the same slope.
    w = read_waves(1, split_at_sae=0.180, t_sae=2e-9)
    t = w["time"]
    w["sae"] = ramp(t, 2.45e-9, 2.55e-9, 0, VDD)
    assert m.split_mv(w, "bl", "bln", "sae", 1, VDD) == pytest.approx(270.0, abs=1.5)


@pytest.mark.parametrize("bit", [0, 1])
def test_sign_swapped_waveform_fails(bit):
    # R10: BL and BLN swapped reads as a negative split, which fails any floor.
    w = read_waves(bit, swap=True)
    s = m.split_mv(w, "bl", "bln", "sae", bit, VDD)
    assert s == pytest.approx(-180.0, abs=1.0)
    assert s < 120


def test_missing_waveform_fails():
    w = read_waves(1)
    del w["bln"]
    with pytest.raises(m.MeasureError):
        m.split_mv(w, "bl", "bln", "sae", 1, VDD)


def test_missing_sae_edge_fails():
    w = read_waves(1)
    w["sae"] = np.zeros_like(w["time"])
    with pytest.raises(m.MeasureError):
        m.split_mv(w, "bl", "bln", "sae", 1, VDD)


def dout_waves(t_clk=1e-9, delays=(1.5e-9, 2.0e-9), bits=(1, 0)):
    t = np.linspace(0, 6e-9, 6001)
    w = {"time": t, "clk": ramp(t, t_clk - 50e-12, t_clk + 50e-12, 0, VDD)}
    for i, (d, b) in enumerate(zip(delays, bits)):
        tc = t_clk + d
        up = ramp(t, tc - 50e-12, tc + 50e-12, 0, VDD)
        w[f"d{i}"] = up if b == 1 else VDD - up
    return w


def test_known_access():
    w = dout_waves()
    a = m.access_ns(w, "clk", ["d0", "d1"], [1, 0], VDD, 0.0, 6e-9)
    assert a == pytest.approx(2.0, abs=0.01)


def test_access_in_wrong_direction_fails():
    # The bit that should rise falls: a swapped edge must not count as valid data.
    w = dout_waves(bits=(0, 0))
    with pytest.raises(m.MeasureError):
        m.access_ns(w, "clk", ["d0", "d1"], [1, 0], VDD, 0.0, 6e-9)


def test_access_times_only_changing_bits():
    # d1 holds 1 throughout (expected 1): only d0's 1.5 ns edge is timed.
    w = dout_waves()
    w["d1"] = np.full_like(w["time"], VDD)
    assert m.access_ns(w, "clk", ["d0", "d1"], [1, 1], VDD, 0.0, 6e-9) == pytest.approx(1.5, abs=0.01)
    # a glitch through mid-rail on the holding bit fails
    t = w["time"]
    w["d1"] = np.where((t > 2e-9) & (t < 2.2e-9), 0.5, VDD)
    with pytest.raises(m.MeasureError):
        m.access_ns(w, "clk", ["d0", "d1"], [1, 1], VDD, 0.0, 6e-9)


def test_access_with_nothing_to_time_fails():
    w = dout_waves()
    w["d0"] = np.full_like(w["time"], VDD)
    w["d1"] = np.zeros_like(w["time"])
    with pytest.raises(m.MeasureError):
        m.access_ns(w, "clk", ["d0", "d1"], [1, 0], VDD, 0.0, 6e-9)


def test_access_not_settled_fails():
    w = dout_waves()
    t = w["time"]
    w["d0"] = np.where(t > 4e-9, 0.8, w["d0"])  # crosses, then sags to mid-rail
    with pytest.raises(m.MeasureError):
        m.access_ns(w, "clk", ["d0", "d1"], [1, 0], VDD, 0.0, 6e-9)


def test_access_missing_dout_fails():
    w = dout_waves()
    with pytest.raises(m.MeasureError):
        m.access_ns(w, "clk", ["d0", "d9"], [1, 0], VDD, 0.0, 6e-9)


def test_known_write():
    t = np.linspace(0, 5e-9, 5001)
    wl = ramp(t, 0.95e-9, 1.05e-9, 0, VDD)
    q = ramp(t, 1.2e-9, 2.2e-9, 0, VDD)  # reaches 90% at 2.1 ns
    qb = VDD - ramp(t, 1.2e-9, 2.0e-9, 0, VDD)  # reaches 10% at 1.92 ns
    w = {"time": t, "wl": wl, "q": q, "qb": qb}
    assert m.write_ns(w, "wl", "q", "qb", 1, VDD, 0, 5e-9) == pytest.approx(1.1, abs=0.01)
    # the same waveform judged as a write of 0 never completes
    with pytest.raises(m.MeasureError):
        m.write_ns(w, "wl", "q", "qb", 0, VDD, 0, 5e-9)


def disturbed_write(t_read_at, bump_to=0.4):
    """A write of 1 (wordline 50% at 1 ns, q passes 90% at 2.1 ns), then the other port's
    wordline rising through 50% at t_read_at and lifting the low node qb to bump_to for 0.5 ns."""
    t = np.linspace(0, 8e-9, 8001)
    wl = ramp(t, 0.95e-9, 1.05e-9, 0, VDD)
    q = ramp(t, 1.2e-9, 2.2e-9, 0, VDD)
    qb = VDD - ramp(t, 1.2e-9, 2.0e-9, 0, VDD)
    rwl = ramp(t, t_read_at - 50e-12, t_read_at + 50e-12, 0, VDD)
    rwl -= ramp(t, t_read_at + 0.45e-9, t_read_at + 0.55e-9, 0, VDD)
    bump = ramp(t, t_read_at, t_read_at + 0.1e-9, 0, bump_to) - ramp(
        t, t_read_at + 0.5e-9, t_read_at + 0.6e-9, 0, bump_to)
    return {"time": t, "wl": wl, "q": q, "qb": qb + bump, "rwl": rwl}


def test_write_ends_before_a_later_read():
    # the reader's wordline rises at 3 ns, after the write completed at 2.1 ns: its bump on qb is
    # a read disturb, and the figure stays the write's
    w = disturbed_write(3e-9)
    t10, t50 = m.wordline_rise(w, "rwl", VDD, 2e-9, 8e-9)
    assert t50 == pytest.approx(3e-9, abs=2e-12)
    assert t10 == pytest.approx(2.96e-9, abs=2e-12)
    assert m.write_ns(w, "wl", "q", "qb", 1, VDD, 0, 8e-9, t10) == pytest.approx(1.1, abs=0.01)
    # without the reader's start the disturb's end (3.556 ns) would be taken
    assert m.write_ns(w, "wl", "q", "qb", 1, VDD, 0, 8e-9) == pytest.approx(2.556, abs=0.01)


def test_write_counts_a_read_that_overlaps_it():
    # the reader's wordline rises at 1.8 ns, before q reaches 90%: the write ends when the bump
    # lets qb back under 10% (2.356 ns)
    w = disturbed_write(1.8e-9)
    t10, _ = m.wordline_rise(w, "rwl", VDD, 1e-9, 8e-9)
    assert m.write_ns(w, "wl", "q", "qb", 1, VDD, 0, 8e-9, t10) == pytest.approx(1.356, abs=0.01)


def test_write_lost_to_the_later_read_fails():
    # the read flips the cell back: the cell does not hold its bit at the window's end
    w = disturbed_write(3e-9)
    t = w["time"]
    w["q"] = np.where(t > 3.2e-9, 0.0, w["q"])
    w["qb"] = np.where(t > 3.2e-9, VDD, w["qb"])
    with pytest.raises(m.MeasureError):
        m.write_ns(w, "wl", "q", "qb", 1, VDD, 0, 8e-9, 2.96e-9)


def test_wordline_rise_without_a_rise_fails():
    w = disturbed_write(3e-9)
    with pytest.raises(m.MeasureError):
        m.wordline_rise(w, "rwl", VDD, 4e-9, 8e-9)
    w["rwl"] = np.full_like(w["time"], 0.5 * VDD + 0.01)
    with pytest.raises(m.MeasureError):
        m.wordline_rise(w, "rwl", VDD, 0, 8e-9)


def test_known_average():
    # a ramp from 1 to 3 over 0 to 2 ns on an uneven grid: 2.0 over the whole, 1.5 over the first half
    t = np.array([0, 0.3e-9, 0.4e-9, 1.7e-9, 2e-9])
    v = 1 + t / 1e-9
    assert m.average(t, v, 0, 2e-9) == pytest.approx(2.0)
    assert m.average(t, v, 0, 1e-9) == pytest.approx(1.5)
    assert m.average(t, np.full_like(t, 4e-7), 0.5e-9, 1.5e-9) == pytest.approx(4e-7)


def test_average_outside_waveform_fails():
    t = np.linspace(0, 2e-9, 21)
    with pytest.raises(m.MeasureError):
        m.average(t, t, 1e-9, 3e-9)
    with pytest.raises(m.MeasureError):
        m.average(t, t, 1e-9, 1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_either_port_order(order):
    vals = {"a": 150.0, "b": 130.0}
    cases = {k: vals[k] for k in order}
    assert m.worst(cases, "min") == (130.0, "b")
    times = {"a": 2.1, "b": 2.9}
    cases = {k: times[k] for k in order}
    assert m.worst(cases, "max") == (2.9, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(m.MeasureError):
        m.worst({}, "min")
    with pytest.raises(m.MeasureError):
        m.worst({"a": float("nan")}, "max")


def test_wrdata_round_trip(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(bl) v(bln)\n 0 1.1 1.1\n 1e-9 1.0 1.1\n")
    w = m.load_wrdata(p)
    assert set(w) == {"time", "v(bl)", "v(bln)"}
    assert w["v(bl)"][1] == pytest.approx(1.0)


def test_wrdata_garbled_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(bl)\n 0 1.1\n 1e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(p)
    with pytest.raises(m.MeasureError):
        m.load_wrdata(tmp_path / "absent.txt")


def sense_waves(bits=(1, 0), t_rise=(0.5e-9,), le_at=(1.0e-9, 1.3e-9)):
    """SAE high 2 to 4 ns; a 1 output rising 0.5 ns after SAE (0.1 ns edge); LE pulse after SAE."""
    t = np.linspace(0, 6e-9, 6001)
    w = {"time": t, "sae": ramp(t, 1.95e-9, 2.05e-9, 0, VDD) - ramp(t, 3.95e-9, 4.05e-9, 0, VDD)}
    w["le"] = ramp(t, 2e-9 + le_at[0] - 25e-12, 2e-9 + le_at[0] + 25e-12, 0, VDD) - ramp(
        t, 2e-9 + le_at[1] - 25e-12, 2e-9 + le_at[1] + 25e-12, 0, VDD)
    rises = iter(t_rise)
    for i, b in enumerate(bits):
        if b:
            tr = 2e-9 + next(rises)
            w[f"o{i}"] = ramp(t, tr - 50e-12, tr + 50e-12, 0, VDD) - ramp(t, 4.0e-9, 4.1e-9, 0, VDD)
        else:
            w[f"o{i}"] = np.zeros_like(t)
    return w


def test_known_sense_timing():
    # output 50% at 0.5 ns after SAE, 90% at 0.54 ns; LE rises at 1.0 ns, falls at 1.3 ns
    w = sense_waves()
    so, m_le, m_cap = m.sense_timing(w, "sae", "le", ["o0", "o1"], [1, 0], VDD, 1e-9, 5e-9)
    assert so == pytest.approx(0.5, abs=0.005)
    assert m_le == pytest.approx(1.0 - 0.54, abs=0.005)
    assert m_cap == pytest.approx(1.3 - 0.54, abs=0.005)


@pytest.mark.parametrize("order", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_sense_timing_takes_the_slowest_output(order):
    w = sense_waves(bits=(1, 1), t_rise=order)
    so, m_le, _ = m.sense_timing(w, "sae", "le", ["o0", "o1"], [1, 1], VDD, 1e-9, 5e-9)
    assert so == pytest.approx(0.6, abs=0.005)
    assert m_le == pytest.approx(1.0 - 0.64, abs=0.005)


def test_sense_output_late_past_le_gives_negative_margin():
    w = sense_waves(t_rise=(1.5e-9,))
    _, m_le, m_cap = m.sense_timing(w, "sae", "le", ["o0", "o1"], [1, 0], VDD, 1e-9, 5e-9)
    assert m_le < 0 and m_cap < 0


def test_sense_output_wrong_polarity_fails():
    # the output expected 0 rises: a wrong decision
    w = sense_waves()
    with pytest.raises(m.MeasureError):
        m.sense_timing(w, "sae", "le", ["o0", "o1"], [0, 0], VDD, 1e-9, 5e-9)


def test_sense_timing_missing_le_fails():
    w = sense_waves()
    del w["le"]
    with pytest.raises(m.MeasureError):
        m.sense_timing(w, "sae", "le", ["o0", "o1"], [1, 0], VDD, 1e-9, 5e-9)


def test_known_read_at_the_floor():
    # SAE high 2 to 4 ns; the 1 output rises through 90% of VDD 0.54 ns after SAE
    w = sense_waves()
    right, settle = m.sense_read(w, "o0", 1, VDD, 2e-9, 4e-9)
    assert right and settle == pytest.approx(2.54e-9, abs=5e-12)
    right, settle = m.sense_read(w, "o1", 0, VDD, 2e-9, 4e-9)
    assert right and settle == 2e-9


def test_read_of_0_settles_after_its_glitch():
    # the 0 output bumps to 0.36 V (20% of VDD) and is back under 10% at 2.75 ns
    t = np.linspace(0, 6e-9, 6001)
    w = {"time": t, "o": ramp(t, 2.2e-9, 2.3e-9, 0, 0.36) - ramp(t, 2.7e-9, 2.8e-9, 0, 0.36)}
    right, settle = m.sense_read(w, "o", 0, VDD, 2e-9, 4e-9)
    assert right and settle == pytest.approx(2.75e-9, abs=5e-12)


@pytest.mark.parametrize("bit", [0, 1])
def test_wrong_or_late_read_counts_as_wrong(bit):
    w = sense_waves()
    # each output read as the other bit
    assert m.sense_read(w, "o1" if bit else "o0", bit, VDD, 2e-9, 4e-9) == (False, None)
    # a 1 that rises only after SAE has fallen
    w = sense_waves(t_rise=(2.5e-9,))
    assert m.sense_read(w, "o0", 1, VDD, 2e-9, 4e-9) == (False, None)


def test_read_at_the_floor_without_output_fails():
    w = sense_waves()
    with pytest.raises(m.MeasureError):
        m.sense_read(w, "absent", 1, VDD, 2e-9, 4e-9)
    with pytest.raises(m.MeasureError):
        m.sense_read(w, "o0", 1, VDD, 2e-9, 7e-9)
    with pytest.raises(m.MeasureError):
        m.sense_read(w, "o0", 1, VDD, 4e-9, 2e-9)


def test_known_equalization():
    t = np.linspace(0, 3e-9, 3001)
    # the wordline passes 10% of VDD at 1 ns (rising 0.9 to 1.9 ns): BLN is 1.1 V then, no
    # difference; passing it at 1.5 ns, BLN is 1.15 V: 50 mV
    w = {"time": t, "bl": np.full_like(t, 1.10), "bln": ramp(t, 0, 2e-9, 1.0, 1.2),
         "wl": ramp(t, 0.9e-9, 1.9e-9, 0, VDD)}
    assert m.equalization_mv(w, "bl", "bln", "wl", VDD, 0, 3e-9) == pytest.approx(0.0, abs=0.5)
    w["wl"] = ramp(t, 1.4e-9, 2.4e-9, 0, VDD)
    assert m.equalization_mv(w, "bl", "bln", "wl", VDD, 0, 3e-9) == pytest.approx(50.0, abs=0.5)
    # PRE falling through 90% of VDD at 1.5 ns gives the same 50 mV; it has no rise
    w["pre"] = ramp(t, 1.45e-9, 1.95e-9, VDD, 0)
    assert m.equalization_mv(w, "bl", "bln", "pre", VDD, 0, 3e-9, "fall") == pytest.approx(50.0, abs=0.5)
    with pytest.raises(m.MeasureError):
        m.equalization_mv(w, "bl", "bln", "pre", VDD, 0, 3e-9)


@pytest.mark.parametrize("bit", [0, 1])
def test_known_high_input_min(bit):
    # the higher input sags from 1.1 to 0.9 V while SAE is high (2 to 4 ns), then recovers
    t = np.linspace(0, 6e-9, 6001)
    high = np.where((t > 2e-9) & (t < 4e-9), 1.1 - 0.1e9 * (t - 2e-9), 1.1)
    low = np.full_like(t, 0.7)
    w = {"time": t, "bl": high if bit else low, "bln": low if bit else high,
         "sae": ramp(t, 1.95e-9, 2.05e-9, 0, VDD) - ramp(t, 3.95e-9, 4.05e-9, 0, VDD)}
    assert m.high_input_min_v(w, "bl", "bln", bit, "sae", VDD, 1e-9, 5e-9) == pytest.approx(0.9, abs=0.003)
def first_order(tau, final=0.7, start=0.0, t0=100e-9, t_end=3e-6):
    """A node that leaves `start` at t0 and settles exponentially on `final`."""
    t = np.linspace(0, t_end, 30001)
    v = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, v


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_known_settling(tau):
    t, v = first_order(tau)
    assert m.settle_ns(t, v, 100e-9, 0.01, 0.002, 0.3) == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)


def test_settling_from_above():
    t, v = first_order(80e-9, start=0.9)
    expect = 80e-9 * math.log(0.2 / 0.007) * 1e9
    assert m.settle_ns(t, v, 100e-9, 0.01, 0.002, 0.3) == pytest.approx(expect, rel=0.01)


def test_settling_counts_from_the_start_time():
    t, v = first_order(50e-9)
    assert m.settle_ns(t, v, 150e-9, 0.01, 0.002, 0.3) == pytest.approx(50e-9 * math.log(100) * 1e9 - 50,
                                                                      rel=0.01)


def test_node_that_never_starts_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(m.MeasureError):
        m.settle_ns(t, np.full_like(t, 0.006), 100e-9, 0.01, 0.002, 0.3)


def test_node_still_moving_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(m.MeasureError):
        m.settle_ns(t, 0.7 * t / 3e-6, 100e-9, 0.01, 0.002, 0.3)


def two_poles(gain, p1, p2, f=None):
    f = np.logspace(3, 10, 281) if f is None else f
    return f, gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_known_phase_margin():
    gain, p1, p2 = 100.0, 1e5, 2e7
    f, t_ratio = two_poles(gain, p1, p2)
    fu = np.logspace(3, 10, 200001)
    mag = np.abs(gain / ((1 + 1j * fu / p1) * (1 + 1j * fu / p2)))
    cross = fu[np.nonzero(mag >= 1)[0][-1]]
    expect = 180 - math.degrees(math.atan(cross / p1) + math.atan(cross / p2))
    pm, dc_db, unity = m.phase_margin(f, t_ratio)
    assert pm == pytest.approx(expect, abs=1.0)
    assert dc_db == pytest.approx(40, abs=0.01)
    assert unity == pytest.approx(cross, rel=0.07)


def test_phase_dip_inside_the_band_counts():
    # three poles and two zeros: the phase passes -180 where |T| is still far above 1
    f = np.logspace(3, 10, 281)
    t_ratio = 1e4 * (1 + 1j * f / 1e7) ** 2 / (1 + 1j * f / 1e4) ** 3
    pm, _, _ = m.phase_margin(f, t_ratio)
    assert pm < 0


def test_positive_feedback_fails():
    f, t_ratio = two_poles(100.0, 1e5, 2e7)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -t_ratio)


def test_loop_without_gain_fails():
    f, t_ratio = two_poles(0.5, 1e5, 2e7)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, t_ratio)


def test_sweep_ending_above_unity_fails():
    f, t_ratio = two_poles(100.0, 1e5, 2e7, f=np.logspace(3, 6, 61))
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, t_ratio)


def hold_waves(t_le):
    """CLK rises at 1 ns; LE pulses at 0.2 ns (the previous read) and again at t_le."""
    t = np.linspace(0, 6e-9, 6001)
    clk = ramp(t, 0.95e-9, 1.05e-9, 0, VDD)
    le = np.where(((t > 0.2e-9) & (t < 0.6e-9)) | ((t > t_le) & (t < t_le + 0.4e-9)), VDD, 0.0)
    return {"time": t, "clk": clk, "le": le}


def test_known_output_hold():
    # The previous read's LE pulse, before the edge, is not the one timed.
    assert m.output_hold_ns(hold_waves(3.2e-9), "clk", "le", VDD, 0, 6e-9) == pytest.approx(
        2.2, abs=0.01)


def test_output_hold_without_le_fails():
    w = hold_waves(3.2e-9)
    w["le"] = np.where(w["time"] < 0.6e-9, VDD, 0.0)
    with pytest.raises(m.MeasureError):
        m.output_hold_ns(w, "clk", "le", VDD, 0, 6e-9)


def test_output_hold_missing_waveform_fails():
    w = hold_waves(3.2e-9)
    del w["le"]
    with pytest.raises(m.MeasureError):
        m.output_hold_ns(w, "clk", "le", VDD, 0, 6e-9)


def test_sense_output_may_settle_after_sae_falls():
    # SAE falls at 2.3 ns (0.3 ns after its rise), the 1 output rises 0.5 ns after SAE's rise,
    # before LE's fall at 3.3 ns: x floats in between and the read still settles
    w = sense_waves()
    t = w["time"]
    w["sae"] = ramp(t, 1.95e-9, 2.05e-9, 0, VDD) - ramp(t, 2.25e-9, 2.35e-9, 0, VDD)
    so, _, m_cap = m.sense_timing(w, "sae", "le", ["o0", "o1"], [1, 0], VDD, 1e-9, 5e-9)
    assert so == pytest.approx(0.5, abs=0.005)
    assert m_cap == pytest.approx(1.3 - 0.54, abs=0.005)


def window_waves(bit, sag_to=0.80, probe_gain=0.8):
    """SAE high 2 to 4 ns; the higher input sags linearly from 1.0 V to sag_to; two floor probes
    at 0.95 and 1.15 V whose tails' drains follow their inputs with gain probe_gain above a
    0.75 V floor, where the drain is at 94 mV."""
    t = np.linspace(0, 6e-9, 6001)
    on = (t > 2e-9) & (t < 4e-9)
    high = np.where(on, 1.0 - (1.0 - sag_to) * (t - 2e-9) / 2e-9, 1.0)
    low = np.full_like(t, 0.75)
    sae = ramp(t, 1.95e-9, 2.05e-9, 0, VDD) - ramp(t, 3.95e-9, 4.05e-9, 0, VDD)
    gate = (sae > VDD / 2).astype(float)
    return {"time": t, "bl": high if bit else low, "bln": low if bit else high, "sae": sae,
            "p1": gate * (0.094 + probe_gain * (0.95 - 0.75)),
            "p2": gate * (0.094 + probe_gain * (1.15 - 0.75))}


@pytest.mark.parametrize("bit", [0, 1])
def test_known_window_margin(bit):
    w = window_waves(bit)
    got = m.window_margin_mv(w, "bl", "bln", bit, "sae", ("p1", "p2"), (0.95, 1.15), 0.094, VDD,
                             1e-9, 5e-9)
    assert got == pytest.approx(50.0, abs=2.0)
    w = window_waves(bit, sag_to=0.70)
    got = m.window_margin_mv(w, "bl", "bln", bit, "sae", ("p1", "p2"), (0.95, 1.15), 0.094, VDD,
                             1e-9, 5e-9)
    assert got == pytest.approx(-50.0, abs=2.0)


def test_window_margin_takes_the_settled_floor():
    # the probes lag SAE's rise by 0.2 ns of the 2 ns: the median floor is the settled one
    w = window_waves(1)
    t = w["time"]
    late = (t > 2e-9) & (t < 2.2e-9)
    w["p1"] = np.where(late, 0.0, w["p1"])
    w["p2"] = np.where(late, 0.0, w["p2"])
    got = m.window_margin_mv(w, "bl", "bln", 1, "sae", ("p1", "p2"), (0.95, 1.15), 0.094, VDD,
                             1e-9, 5e-9)
    assert got == pytest.approx(50.0, abs=2.0)


def test_window_margin_with_probes_swapped_or_missing_fails():
    w = window_waves(1)
    with pytest.raises(m.MeasureError):
        m.window_margin_mv(w, "bl", "bln", 1, "sae", ("p2", "p1"), (0.95, 1.15), 0.094, VDD,
                           1e-9, 5e-9)
    with pytest.raises(m.MeasureError):
        m.window_margin_mv(w, "bl", "bln", 1, "sae", ("p1", "absent"), (0.95, 1.15), 0.094, VDD,
                           1e-9, 5e-9)


# ---- stored cells and line drift

def test_stored_bits_reads_ic_and_nodeset(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".ic v(xa.x0.q)=0 v(xa.x0.qb)=1.8\n.nodeset v(xa.x1.q)=1.8\n")
    assert m.stored_bits(str(path)) == {"xa.x0": 0, "xa.x1": 1}


def test_stored_bits_empty_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n")
    with pytest.raises(m.MeasureError):
        m.stored_bits(str(path))


def test_check_cells_counts_and_catches_a_lost_bit():
    t = np.linspace(0, 1e-9, 11)
    waves = {"time": t, "v(c0.q)": np.zeros_like(t), "v(c0.qb)": np.full_like(t, 1.8),
             "v(c1.q)": np.full_like(t, 1.8), "v(c1.qb)": np.zeros_like(t)}
    assert m.check_cells(waves, {"c0": 0, "c1": 1, "c2": 1}, 1.8, 1e-9, "test") == 2
    with pytest.raises(m.MeasureError):
        m.check_cells(waves, {"c0": 1}, 1.8, 1e-9, "test")
    with pytest.raises(m.MeasureError):
        m.check_cells(waves, {"c9": 1}, 1.8, 1e-9, "test")


def test_line_drift_v():
    t = np.linspace(0, 1e-9, 11)
    waves = {"time": t, "v(a)": np.full_like(t, 1.2), "v(b)": 1.2 + 2e-3 * t / 1e-9}
    moved, ends = m.line_drift_v(waves, ("v(a)", "v(b)"), 0.0, 1e-9)
    assert moved == pytest.approx(2e-3)
    assert ends["v(b)"] == pytest.approx(1.202)
