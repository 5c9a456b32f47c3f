"""Eye figures of an NRZ waveform: crossing, width, swing, opening and bit decisions."""

from dataclasses import dataclass

import numpy as np

from medring.waveform import MeasurementError

POINTS_PER_UI = 400
BAND = 0.2  # half-width of the eye-width band, as a share of the swing


@dataclass
class Eye:
    crossing_level: float
    crossing_phase: float  # s after t_start, modulo one UI
    centre_phase: float
    width_ui: float
    one_level: float
    zero_level: float
    height: float  # vertical opening at the centre
    decisions: np.ndarray
    decision_times: np.ndarray

    @property
    def swing(self):
        return self.one_level - self.zero_level


def crossings(time, value, level, t_start, t_end):
    """Times at which value crosses level inside the window, and their sense (+1 rising)."""
    inside = (time >= t_start) & (time <= t_end)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        return np.array([]), np.array([])
    t = time[index[0]:index[-1] + 1]
    s = value[index[0]:index[-1] + 1] - level
    change = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    fraction = s[change] / (s[change] - s[change + 1])
    when = t[change] + fraction * (t[change + 1] - t[change])
    sense = np.where(s[change + 1] >= 0, 1, -1)
    return when, sense


def circular_arc(phases, ui):
    """Centre and length of the shortest arc of the UI circle holding every phase."""
    ordered = np.sort(np.mod(phases, ui))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + ui]]))
    widest = int(np.argmax(gaps))
    start = ordered[(widest + 1) % ordered.size]
    length = ui - gaps[widest]
    return np.mod(start + length / 2, ui), length


def fold(time, value, t_start, n_ui, ui):
    """The waveform cut into n_ui traces of one UI, POINTS_PER_UI samples each."""
    t_end = t_start + n_ui * ui
    if t_start < time[0] or t_end > time[-1]:
        raise MeasurementError(
            f"window {t_start:.4g}..{t_end:.4g} s is not inside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    grid = t_start + np.arange(n_ui * POINTS_PER_UI) * (ui / POINTS_PER_UI)
    return np.interp(grid, time, value).reshape(n_ui, POINTS_PER_UI)


def longest_clean_run(clean):
    """Longest circular run of True, as (first index, length)."""
    size = clean.size
    if clean.all():
        return 0, size
    if not clean.any():
        return 0, 0
    first_dirty = int(np.argmin(clean))
    rolled = np.roll(clean, -first_dirty)
    best_start, best_length, run_start = 0, 0, None
    for index, ok in enumerate(np.append(rolled, False)):
        if ok and run_start is None:
            run_start = index
        elif not ok and run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return (best_start + first_dirty) % size, best_length


def measure_eye(time, value, t_start, n_ui, ui):
    """Eye of n_ui unit intervals from t_start.

    The crossing level is the level at which rising and falling crossings
    gather most tightly in phase, so unequal rise and fall times do not bias
    it. The width is the share of the UI in which no trace lies within
    BAND x swing of the crossing level.
    """
    t_end = t_start + n_ui * ui
    traces = fold(time, value, t_start, n_ui, ui)
    low, high = np.percentile(traces, [2, 98])
    if high - low <= 0:
        raise MeasurementError("the waveform does not move")

    best = None
    for level in low + (high - low) * np.linspace(0.2, 0.8, 61):
        when, _ = crossings(time, value, level, t_start, t_end)
        if when.size < 2:
            continue
        centre, spread = circular_arc(when - t_start, ui)
        if best is None or spread < best[2]:
            best = (level, centre, spread)
    if best is None:
        raise MeasurementError("fewer than two crossings in the window")
    level, crossing_phase, _ = best

    phase_step = ui / POINTS_PER_UI
    centre_phase = np.mod(crossing_phase + ui / 2, ui)
    for _ in range(4):
        column = int(round(centre_phase / phase_step)) % POINTS_PER_UI
        samples = traces[:, column]
        ones, zeros = samples[samples > level], samples[samples <= level]
        if ones.size == 0 or zeros.size == 0:
            raise MeasurementError("no ones or no zeros at the eye centre")
        swing = ones.mean() - zeros.mean()
        if swing <= 0:
            raise MeasurementError("the eye is closed")
        clean = ~np.any(np.abs(traces - level) < BAND * swing, axis=0)
        first, length = longest_clean_run(clean)
        if length == 0:
            break
        new_centre = np.mod((first + (length - 1) / 2) * phase_step, ui)
        if abs(new_centre - centre_phase) < phase_step:
            centre_phase = new_centre
            break
        centre_phase = new_centre

    column = int(round(centre_phase / phase_step)) % POINTS_PER_UI
    samples = traces[:, column]
    ones, zeros = samples[samples > level], samples[samples <= level]
    decision_times = t_start + column * phase_step + np.arange(n_ui) * ui
    return Eye(
        crossing_level=level,
        crossing_phase=crossing_phase,
        centre_phase=centre_phase,
        width_ui=length / POINTS_PER_UI,
        one_level=ones.mean(),
        zero_level=zeros.mean(),
        height=ones.min() - zeros.max(),
        decisions=(samples > level).astype(int),
        decision_times=decision_times,
    )


def sent_bits(time, source, ui, at_times, lag):
    """Bits of a source waveform at the middle of the bit lag UIs before each time."""
    middle = 0.5 * (source.min() + source.max())
    when, _ = crossings(time, source, middle, time[0], time[-1])
    if when.size < 2:
        raise MeasurementError("the data source does not toggle")
    edge_phase, _ = circular_arc(when, ui)
    centre = edge_phase + ui / 2
    latest = at_times - np.mod(at_times - centre, ui)
    sample_times = latest - lag * ui
    if sample_times[0] < time[0]:
        raise MeasurementError("the source starts after the bits it must give")
    return (np.interp(sample_times, time, source) > middle).astype(int)


def bit_errors(eye, time, source, ui, max_lag=8):
    """Decisions against the source, at the lag of fewest errors (a pattern checker's lock)."""
    best = None
    for lag in range(max_lag + 1):
        try:
            sent = sent_bits(time, source, ui, eye.decision_times, lag)
        except MeasurementError:
            continue
        errors = int(np.count_nonzero(sent != eye.decisions))
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise MeasurementError("no lag of the source covers the decisions")
    return best
