"""Measurements of the jiaport benches, from ngspice `wrdata` files.

Every function raises MeasureError when its input is missing, garbled or does not show the event
it measures: a measurement that cannot be made is never a pass or a zero.

Conventions (the architecture's bench table):
- split: signed, (BL - BLN) at SAE's 50% rising crossing, times +1 for a stored 1 and -1 for a
  stored 0 (a stored 1 discharges BLN). A swapped polarity reads negative (R10).
- access: CLK's 50% rising crossing to the last DOUT bit's 50% crossing in the expected
  direction, the bit then settling within 10% of the expected rail by the end of the window.
- write: the wordline's 50% rising crossing to the time after which both storage nodes stay
  within 10% of their rails; a reader's wordline that rises after the write has completed ends
  the window, since its bump on the low node is a read disturb.
- average: the time average over a window, for a standby current.
- worst: the least split, the longest access or write, over ports and cases.
- equalization: |BL - BLN| when the access starts (the wordline's rise through 10% of VDD; PRE's
  fall through 90% for a write, whose driver acts with PRE's fall), the mismatch left by the
  precharge and equalizer.
- sense output: SAE's 50% rise to the output's 50% rise where the bit is 1, which must reach 90%
  of VDD within the read (SAE may end first, x then floats until LE's fall); an output reading 0
  must stay under 10% of VDD until LE opens. It has settled at its 90% (1) or at SAE (0).
- read at the floor: a sense output reads right if it stands at or above 90% of VDD (1) or at or
  below 10% (0) when SAE falls, and it settles where it last enters that band.
- LE margin: LE's 50% rise (the latch opens, DOUT follows) and LE's 50% fall (the latch captures)
  less the last sense output's settling.
- sensing floor: the least level of the higher input while SAE is high.
- sense window: that least level less the steered floor, the input level at which a tail's VDS
  reaches its Vdsat with the other input 0.3 V lower. Two floor probes (sense amplifiers on the
  port's SAE and VBN, inputs held at two levels) give their tails' drains; extrapolated linearly
  to Vdsat they give the floor, whose median while SAE is above 90% of VDD is used (the probes
  settle within about 0.2 ns of SAE's rise).
- output hold: CLK's 50% rise to LE's next 50% rise, since DOUT cannot move before its latch opens.
- settling: from the supply's 90% rising crossing to the time after which a node stays within a
  band around its value at the end of the run, which must by then be still and above a floor.
- phase margin: of a loop's return ratio T(f), the least 180 degrees + phase wherever |T| >= 1.
"""
import math
import re

import numpy as np


class MeasureError(Exception):
    """A waveform is missing or garbled, or the event a measure needs never happened."""


def load_wrdata(path):
    """Read a file written by ngspice `wrdata` with `wr_singlescale` and `wr_vecnames` set.

    Returns {name: numpy array}, with the scale (time) under 'time'. Names are lower-cased.
    """
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not header or not rows:
        raise MeasureError(f"{path} holds no waveform")
    width = len(header)
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise MeasureError(f"{path}: unparsed number: {e}") from e
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows do not have {width} columns")
    names = [h.lower() for h in header]
    names[0] = "time"
    out = {n: data[:, i] for i, n in enumerate(names)}
    t = out["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return out


def wave(waves, name):
    """The waveform `name`, or MeasureError if the bench did not save it."""
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"waveform {name} is missing")
    w = waves[key]
    if not np.all(np.isfinite(w)):
        raise MeasureError(f"waveform {name} holds a non-finite value")
    return w


def crossing(t, v, level, direction, t_from=0.0, t_to=math.inf):
    """First time in [t_from, t_to] at which v crosses level going 'rise' or 'fall'.

    Linear interpolation between samples. Raises MeasureError when there is none.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    t = np.asarray(t)
    v = np.asarray(v)
    s = v - level
    if direction == "rise":
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])
        if t_from <= tc <= t_to:
            return float(tc)
    raise MeasureError(f"no {direction} through {level:.3g} between {t_from:.4g} and {t_to:.4g} s")


def value_at(t, v, when):
    """v at time `when`, interpolated; MeasureError outside the waveform."""
    t = np.asarray(t)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, t, v))


def average(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], trapezoidal, interpolated at both ends."""
    t = np.asarray(t)
    v = np.asarray(v)
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from:.4g} to {t_to:.4g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the waveform")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate(([t_from], t[inside], [t_to]))
    vw = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (t_to - t_from))


def stored_bits(path):
    """{cell: bit} from the .ic or .nodeset lines that set v(CELL.q)."""
    bits = {}
    try:
        with open(path) as f:
            for line in f:
                for cell, value in re.findall(r"v\((\S+)\.q\)=(\S+)", line):
                    bits[cell] = 0 if value == "0" else 1
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not bits:
        raise MeasureError(f"{path} sets no cell")
    return bits


def check_cells(waves, bits, vdd, when, source):
    """Number of saved cells of `bits` that hold their bit within 10% of the rails at `when`;
    MeasureError if none was saved or one has lost its bit."""
    t = wave(waves, "time")
    sampled = [c for c in bits if f"v({c}.q)" in waves]
    if not sampled:
        raise MeasureError(f"no cell of the {source} was saved")
    for cell in sampled:
        q = value_at(t, wave(waves, f"v({cell}.q)"), when)
        qb = value_at(t, wave(waves, f"v({cell}.qb)"), when)
        hi, lo = (q, qb) if bits[cell] else (qb, q)
        if hi < 0.9 * vdd or lo > 0.1 * vdd:
            raise MeasureError(f"{cell} lost its {bits[cell]} (q {q:.3f} V, qb {qb:.3f} V)")
    return len(sampled)


def line_drift_v(waves, names, t_from, t_to):
    """Largest move of the named lines over [t_from, t_to], with each line's level at t_to."""
    t = wave(waves, "time")
    ends = {n: value_at(t, wave(waves, n), t_to) for n in names}
    moved = max(abs(ends[n] - value_at(t, wave(waves, n), t_from)) for n in names)
    return moved, ends


def split_mv(waves, bl, bln, sae, bit, vdd, t_from=0.0, t_to=math.inf):
    """Signed bitline split in mV at SAE's first 50% rise in [t_from, t_to]."""
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1")
    t = wave(waves, "time")
    t_sae = crossing(t, wave(waves, sae), vdd / 2, "rise", t_from, t_to)
    d = value_at(t, wave(waves, bl), t_sae) - value_at(t, wave(waves, bln), t_sae)
    sign = 1.0 if bit == 1 else -1.0
    return 1e3 * sign * d


def access_ns(waves, clk, douts, bits, vdd, t_from, t_to):
    """Clock to the last DOUT bit valid, in ns.

    clk: name of the clock; douts: DOUT bit names; bits: their expected values after the read.
    The window [t_from, t_to] holds the read's rising clock edge. A bit that must change is timed
    at its 50% crossing in the expected direction and must then settle within 10% of the rail by
    t_to; a bit that already holds its value must never cross mid-rail in the window. At least
    one bit must change, or there is nothing to time.
    """
    if len(douts) != len(bits) or not douts:
        raise MeasureError("one expected bit per DOUT waveform is needed")
    t = wave(waves, "time")
    t_clk = crossing(t, wave(waves, clk), vdd / 2, "rise", t_from, t_to)
    last = None
    win = (t >= t_clk) & (t <= t_to)
    for name, bit in zip(douts, bits):
        v = wave(waves, name)
        want_high = bit == 1
        end = value_at(t, v, t_to)
        settled = end >= 0.9 * vdd if want_high else end <= 0.1 * vdd
        if not settled:
            raise MeasureError(f"{name} does not settle at {bit} by {t_to:.4g} s (ends at {end:.3f} V)")
        before = value_at(t, v, t_clk)
        if (before > vdd / 2) == want_high:
            wrong = v[win] < vdd / 2 if want_high else v[win] > vdd / 2
            if np.any(wrong):
                raise MeasureError(f"{name} glitches through mid-rail while holding {bit}")
            continue
        tc = crossing(t, v, vdd / 2, "rise" if want_high else "fall", t_clk, t_to)
        last = tc if last is None else max(last, tc)
    if last is None:
        raise MeasureError("no DOUT bit changes at this read: nothing to time")
    return 1e9 * (last - t_clk)


def output_hold_ns(waves, clk, le, vdd, t_from, t_to):
    """CLK's first 50% rise in [t_from, t_to] to LE's next 50% rise, in ns."""
    t = wave(waves, "time")
    t_clk = crossing(t, wave(waves, clk), vdd / 2, "rise", t_from, t_to)
    return 1e9 * (crossing(t, wave(waves, le), vdd / 2, "rise", t_clk, t_to) - t_clk)


def write_ns(waves, wl, q, qb, bit, vdd, t_from, t_to, t_read=None):
    """Wordline 50% rise to the time after which q and qb stay within 10% of their rails, in ns.

    t_read: when the other port's wordline starts to rise (10% of VDD), if it does so after the
    writer's. If the cell already stands in the band then, the write has completed, and the
    read's bump on the low node that follows is a read disturb: the figure is taken up to t_read,
    and the cell must still hold its bit at t_to.
    """
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1")
    t = wave(waves, "time")
    t_wl = crossing(t, wave(waves, wl), vdd / 2, "rise", t_from, t_to)
    vq, vqb = wave(waves, q), wave(waves, qb)
    hi, lo = (vq, vqb) if bit == 1 else (vqb, vq)
    ok = (hi >= 0.9 * vdd) & (lo <= 0.1 * vdd)
    win = (t >= t_wl) & (t <= t_to)
    if not np.any(win) or not ok[win][-1]:
        raise MeasureError(f"the cell does not hold {bit} by {t_to:.4g} s")
    if t_read is not None and t_wl < t_read < t_to:
        before = win & (t <= t_read)
        if np.any(before) and ok[before][-1]:
            win = before
    idx = np.nonzero(win)[0]
    bad = idx[~ok[idx]]
    if len(bad) == 0:
        return 0.0
    # the first sample after the last one outside the band: late by at most one time step
    t_end = t[bad[-1] + 1]
    return 1e9 * (t_end - t_wl)


def wordline_rise(waves, wl, vdd, t_from, t_to):
    """A wordline's first 50% rise in [t_from, t_to], and the 10% crossing that starts it:
    (t_10, t_50) in s."""
    t = wave(waves, "time")
    v = wave(waves, wl)
    t_50 = crossing(t, v, vdd / 2, "rise", t_from, t_to)
    s = v - 0.1 * vdd
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] <= t_50))[0]
    if len(idx) == 0:
        raise MeasureError(f"{wl} does not start from below 10% of VDD before {t_50:.4g} s")
    i = idx[-1]
    return float(t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])), t_50


def equalization_mv(waves, bl, bln, wl, vdd, t_from, t_to, direction="rise"):
    """|BL - BLN| in mV when `wl` first crosses 10% of VDD (the wordline rising, before the cell
    conducts; for a write, whose driver acts before the wordline, PRE falling) in [t_from, t_to]."""
    t = wave(waves, "time")
    level = 0.1 * vdd if direction == "rise" else 0.9 * vdd
    t_wl = crossing(t, wave(waves, wl), level, direction, t_from, t_to)
    return 1e3 * abs(value_at(t, wave(waves, bl), t_wl) - value_at(t, wave(waves, bln), t_wl))


def sae_window(waves, sae, vdd, t_from, t_to):
    """SAE's first 50% rise in [t_from, t_to] and its next 50% fall: (t_rise, t_fall)."""
    t = wave(waves, "time")
    v = wave(waves, sae)
    t_on = crossing(t, v, vdd / 2, "rise", t_from, t_to)
    t_off = crossing(t, v, vdd / 2, "fall", t_on, t_to)
    return t_on, t_off


def sense_settle(waves, out, bit, vdd, t_on, t_off):
    """Settling time (s) of a sense output in [t_on, t_off], and its 50% rise.

    bit 1: the output must rise through 90% of VDD before t_off; it settles there, and its 50%
    crossing is returned too. bit 0: it must stay under 10% of VDD until t_off; it settles at t_on
    and has no rise (None). Any other behaviour is a wrong or late decision and raises
    MeasureError.
    """
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1")
    t = wave(waves, "time")
    v = wave(waves, out)
    if bit == 1:
        t_half = crossing(t, v, vdd / 2, "rise", t_on, t_off)
        return crossing(t, v, 0.9 * vdd, "rise", t_on, t_off), t_half
    win = (t >= t_on) & (t <= t_off)
    if np.any(v[win] > 0.1 * vdd):
        raise MeasureError(f"{out} reading 0 rises above 10% of VDD while SAE is high")
    return t_on, None


def sense_read(waves, out, bit, vdd, t_on, t_off):
    """Whether a sense output reads `bit` within SAE's window [t_on, t_off], and when it settles.

    It reads right if it stands in the expected band at t_off: at or above 90% of VDD for a 1, at
    or below 10% for a 0. It settles where it last enters that band (t_on if it never leaves it).
    Returns (True, settling time in s) or (False, None). A missing waveform or a window outside it
    raises MeasureError, since then nothing was read.
    """
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1")
    t = wave(waves, "time")
    v = wave(waves, out)
    if not t_on < t_off:
        raise MeasureError(f"empty SAE window {t_on:.4g} to {t_off:.4g} s")
    level = 0.9 * vdd if bit == 1 else 0.1 * vdd
    inner = (lambda x: x >= level) if bit == 1 else (lambda x: x <= level)
    idx = np.nonzero((t > t_on) & (t < t_off))[0]
    tw = np.concatenate(([t_on], t[idx], [t_off]))
    vw = np.concatenate(([value_at(t, v, t_on)], v[idx], [value_at(t, v, t_off)]))
    if not inner(vw[-1]):
        return False, None
    outside = np.nonzero(~inner(vw))[0]
    if len(outside) == 0:
        return True, t_on
    k = outside[-1]
    return True, float(tw[k] + (tw[k + 1] - tw[k]) * (level - vw[k]) / (vw[k + 1] - vw[k]))


def sense_timing(waves, sae, le, outs, bits, vdd, t_from, t_to):
    """One read's sense figures: (SAE to the slowest rising output ns or None, LE-rise margin ns,
    capture margin ns). The margins are LE's 50% rise and 50% fall less the last settling, so a
    1 settling after the capture gives a negative margin; a 0 must stay low until LE's rise (SAE
    may fall before either, x then floats)."""
    if len(outs) != len(bits) or not outs:
        raise MeasureError("one expected bit per sense output is needed")
    t = wave(waves, "time")
    t_on, _ = sae_window(waves, sae, vdd, t_from, t_to)
    v = wave(waves, le)
    t_le = crossing(t, v, vdd / 2, "rise", t_on, t_to)
    t_cap = crossing(t, v, vdd / 2, "fall", t_le, t_to)
    settle, rises = [], []
    for out, bit in zip(outs, bits):
        ts, th = sense_settle(waves, out, bit, vdd, t_on, t_to if bit else t_le)
        settle.append(ts)
        if th is not None:
            rises.append(th - t_on)
    t_set = max(settle)
    sae_out = 1e9 * max(rises) if rises else None
    return sae_out, 1e9 * (t_le - t_set), 1e9 * (t_cap - t_set)


def high_input_min_v(waves, bl, bln, bit, sae, vdd, t_from, t_to):
    """Least level (V) of the higher input (BL for a stored 1, BLN for a 0) while SAE is high."""
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1")
    t = wave(waves, "time")
    t_on, t_off = sae_window(waves, sae, vdd, t_from, t_to)
    v = wave(waves, bl if bit == 1 else bln)
    win = (t >= t_on) & (t <= t_off)
    if not np.any(win):
        raise MeasureError("no sample while SAE is high")
    return float(min(np.min(v[win]), value_at(t, v, t_on), value_at(t, v, t_off)))


# floor probes of benches/read.sp and benches/sa_icmr.sp: their higher inputs (V), and the tail's
# Vdsat from scripts/gmid.py, the largest over the five corners (V)
FLOOR_PROBE_LEVELS = (0.95, 1.15)
VDSAT_TAIL = 0.094


def window_margin_mv(waves, bl, bln, bit, sae, probes, levels, vdsat, vdd, t_from, t_to):
    """The higher input's least level while SAE is high less the steered floor, mV.

    probes: the tails' drain voltages of two floor probes whose higher inputs sit at levels (V).
    While SAE is above 90% of VDD, floor(t) = v1 - (d1 - vdsat) (v2 - v1) / (d2 - d1), and its
    median is taken, since the probes settle within about 0.2 ns of SAE's rise. Probes that do
    not follow their inputs over most of that time (d2 - d1 under a tenth of v2 - v1 in more than
    a quarter of it) raise MeasureError, since their tails are then not in saturation.
    """
    t = wave(waves, "time")
    t_on, t_off = sae_window(waves, sae, vdd, t_from, t_to)
    high = high_input_min_v(waves, bl, bln, bit, sae, vdd, t_from, t_to)
    on = (t >= t_on) & (t <= t_off) & (wave(waves, sae) >= 0.9 * vdd)
    if not np.any(on):
        raise MeasureError("SAE never reaches 90% of VDD")
    (v1, v2), d1, d2 = levels, wave(waves, probes[0])[on], wave(waves, probes[1])[on]
    slope = d2 - d1
    good = slope >= 0.1 * (v2 - v1)
    if np.count_nonzero(good) < 0.75 * len(slope):
        raise MeasureError("floor probes do not follow their inputs")
    floor = v1 - (d1[good] - vdsat) * (v2 - v1) / slope[good]
    return 1e3 * (high - float(np.median(floor)))


def worst(cases, kind):
    """The worst of {case: value}: 'min' for a floor (split), 'max' for a ceiling (time).

    Returns (value, case). Raises MeasureError on no cases or a non-finite value.
    """
    if not cases:
        raise MeasureError("no case was measured")
    for k, v in cases.items():
        if v is None or not math.isfinite(v):
            raise MeasureError(f"case {k} has no finite value")
    if kind == "min":
        key = min(cases, key=lambda k: cases[k])
    elif kind == "max":
        key = max(cases, key=lambda k: cases[k])
    else:
        raise ValueError(kind)
    return cases[key], key


def settle_ns(t, v, t_from, tol, still, floor):
    """Time in ns from t_from until v stays within tol (a share) of its final value.

    The final value is v at the end of the waveform. It must be at least `floor` (a node still at
    zero has not started) and v must vary by less than `still` (a share of it) over the last
    fifth of the run, or the run ended before it settled.
    """
    t = np.asarray(t)
    v = np.asarray(v)
    final = float(v[-1])
    if final < floor:
        raise MeasureError(f"final value {final:.4g} lies below the floor {floor:.4g}: never started")
    tail = v[t >= t[0] + 0.8 * (t[-1] - t[0])]
    if np.ptp(tail) > still * abs(final):
        raise MeasureError(f"still moving at the end of the run ({np.ptp(tail):.3g} over its last fifth)")
    out = np.nonzero(np.abs(v - final) > tol * abs(final))[0]
    if len(out) == 0 or t[out[-1]] < t_from:
        return 0.0
    i = out[-1]
    # the crossing into the band between the last sample outside it and the next one
    edge = final + np.sign(v[i] - final) * tol * abs(final)
    tc = t[i] + (t[i + 1] - t[i]) * (edge - v[i]) / (v[i + 1] - v[i])
    return 1e9 * (tc - t_from)


def phase_margin(f, t_ratio):
    """Phase margin (degrees) of a negative-feedback loop from its return ratio T(f).

    T is measured so that a stable loop reads near 0 degrees at low frequency. Returns
    (margin, dc_gain_db, unity_hz): the least 180 + phase over every frequency where |T| >= 1,
    the gain at the lowest frequency, and the highest frequency where |T| >= 1. Fails when the
    loop has no gain, feeds back positively at low frequency, or still has gain at the top of the
    sweep.
    """
    f = np.asarray(f)
    t_ratio = np.asarray(t_ratio)
    if len(f) < 2 or len(f) != len(t_ratio) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies missing or not increasing")
    if not np.all(np.isfinite(t_ratio)):
        raise MeasureError("return ratio holds a non-finite value")
    mag = np.abs(t_ratio)
    if t_ratio[0].real <= 0:
        raise MeasureError(f"positive feedback at {f[0]:.3g} Hz (T = {t_ratio[0]:.3g})")
    if mag[0] < 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} at {f[0]:.3g} Hz: the loop does not regulate")
    if mag[-1] >= 1:
        raise MeasureError(f"loop gain {mag[-1]:.3g} at the top of the sweep, {f[-1]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(t_ratio)))
    on = mag >= 1
    return float(180 + phase[on].min()), float(20 * np.log10(mag[0])), float(f[np.nonzero(on)[0][-1]])
