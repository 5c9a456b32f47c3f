"""Eye figures of an NRZ waveform against the bits that were sent: crossing, width, swing, opening and bit errors."""

from dataclasses import dataclass

import numpy as np

from medring.waveform import MeasurementError

POINTS_PER_UI = 400
BAND = 0.2  # half-width of the eye-width band, as a share of the swing
LEVEL_SHARE = 0.2  # central share of the UI over which the one and zero levels are taken
RAIL_SHARE = 0.1  # a crossing nearer a level than this share of the swing is refused
MAX_LAG = 8


@dataclass
class Eye:
    crossing_level: float
    crossing_phase: float  # s after t_start, modulo one UI
    centre_phase: float
    width_ui: float
    one_level: float
    zero_level: float
    height: float  # inner opening at the centre: lowest one less highest zero
    errors: int
    lag: int  # UIs from the sent bit to the received one
    rising: int
    falling: int
    decisions: np.ndarray
    sent: np.ndarray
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


def longest_run(clean):
    """Longest run of True, as (first index, length)."""
    best_start, best_length, run_start = 0, 0, None
    for index, ok in enumerate(np.append(clean, False)):
        if ok and run_start is None:
            run_start = index
        elif not ok and run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return best_start, best_length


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


def lock(decisions, decision_times, time, source, ui, max_lag=MAX_LAG):
    """Sent bits at the lag of fewest errors against the decisions (a pattern checker's lock)."""
    best = None
    for lag in range(max_lag + 1):
        try:
            sent = sent_bits(time, source, ui, decision_times, lag)
        except MeasurementError:
            continue
        errors = int(np.count_nonzero(sent != decisions))
        if best is None or errors < best[0]:
            best = (errors, lag, sent)
    if best is None:
        raise MeasurementError("no lag of the source covers the decisions")
    return best


def bit_traces(time, value, centres, ui):
    """One trace per bit from half a UI before its centre to half a UI after, POINTS_PER_UI + 1 samples."""
    offsets = (np.arange(POINTS_PER_UI + 1) / POINTS_PER_UI - 0.5) * ui
    return np.interp(centres[:, None] + offsets[None, :], time, value)


def mean_crossing(traces, sent):
    """Where the mean rising and mean falling traces meet, between two bit centres.

    traces[k] runs from bit k's centre to half a UI past it, joined to the
    first half of bit k + 1, so transition k -> k + 1 lies inside. Returns the
    level, the position as a share of the UI after bit k's centre, and the
    counts of rising and falling transitions.
    """
    half = POINTS_PER_UI // 2
    spans = np.hstack([traces[:-1, half:], traces[1:, 1:half + 1]])
    before, after = sent[:-1], sent[1:]
    rising, falling = (before == 0) & (after == 1), (before == 1) & (after == 0)
    if not rising.any() or not falling.any():
        raise MeasurementError(f"the record holds {rising.sum()} rising and {falling.sum()} falling transitions")
    gap = spans[rising].mean(axis=0) - spans[falling].mean(axis=0)
    change = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if change.size != 1:
        raise MeasurementError(f"the mean rising and falling traces meet {change.size} times in a UI")
    index = int(change[0])
    fraction = gap[index] / (gap[index] - gap[index + 1])
    level = (spans[rising].mean(axis=0)[index] * (1 - fraction)
             + spans[rising].mean(axis=0)[index + 1] * fraction)
    return level, (index + fraction) / POINTS_PER_UI, int(rising.sum()), int(falling.sum())


@dataclass
class Located:
    """Bits of a record aligned with the bits sent, about the mean-trace crossing."""
    centre: float  # phase of the bit centres after t_start
    centres: np.ndarray
    sent: np.ndarray
    lag: int
    traces: np.ndarray
    crossing: float
    rising: int
    falling: int


def locate(time, value, source, t_start, n_ui, ui):
    """Bit centres half a UI from where the mean rising and falling traces meet, and the bits sent there.

    Each bit is judged by the bit that was sent, found at the lag of fewest
    errors against the source. The first centre, only to find that lag, is the
    phase farthest from mid-level on average.
    """
    t_end = t_start + n_ui * ui
    if t_start < time[0] or t_end > time[-1]:
        raise MeasurementError(
            f"window {t_start:.4g}..{t_end:.4g} s is not inside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    traces = fold(time, value, t_start, n_ui, ui)
    low, high = np.percentile(traces, [2, 98])
    if high - low <= 0:
        raise MeasurementError("the waveform does not move")
    threshold = 0.5 * (low + high)
    phase = float(np.argmax(np.abs(traces - threshold).mean(axis=0))) * ui / POINTS_PER_UI
    step = ui / POINTS_PER_UI

    previous = None
    for _ in range(6):
        centre = np.mod(phase, ui)
        centres = t_start + centre + np.arange(n_ui) * ui
        centres = centres[(centres - ui / 2 >= t_start) & (centres + ui / 2 <= t_end)]
        decisions = (np.interp(centres, time, value) > threshold).astype(int)
        _, lag, sent = lock(decisions, centres, time, source, ui)
        traces = bit_traces(time, value, centres, ui)
        level, position, rising, falling = mean_crossing(traces, sent)
        shift = position * ui - ui / 2
        if abs(shift) < step and previous is not None and abs(level - previous) < 1e-4 * (high - low):
            return Located(float(centre), centres, sent, lag, traces, float(level), rising, falling)
        previous = threshold = level
        phase = centre + shift
    raise MeasurementError("the eye centre does not settle")


def levels(located):
    """Mean one and zero levels over the central LEVEL_SHARE of the UI, by the bits sent."""
    offsets = np.arange(POINTS_PER_UI + 1) - POINTS_PER_UI // 2
    central = np.abs(offsets) <= LEVEL_SHARE * POINTS_PER_UI / 2
    ones, zeros = located.traces[located.sent == 1], located.traces[located.sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("no ones or no zeros were sent")
    one_level, zero_level = float(ones[:, central].mean()), float(zeros[:, central].mean())
    if one_level <= zero_level:
        raise MeasurementError("the sent ones do not lie above the sent zeros")
    return one_level, zero_level


def decide(located, one_level, zero_level):
    """Decisions at the bit centres, sliced midway between the levels as an AC-coupled receiver slices at
    the signal's mean, and the count of those that differ from the bits sent."""
    middle = POINTS_PER_UI // 2
    decisions = (located.traces[:, middle] > 0.5 * (one_level + zero_level)).astype(int)
    return decisions, int(np.count_nonzero(decisions != located.sent))


def count_bit_errors(time, value, source, t_start, n_ui, ui):
    """Bit errors and lag of a record, for records whose eye is not judged (its crossing may lie near a level)."""
    located = locate(time, value, source, t_start, n_ui, ui)
    one_level, zero_level = levels(located)
    _, errors = decide(located, one_level, zero_level)
    return errors, located.lag, one_level - zero_level


def measure_eye(time, value, source, t_start, n_ui, ui):
    """Eye of the bits whose whole UI lies between t_start and t_start + n_ui UIs.

    The crossing is where the mean rising and mean falling traces meet, and
    the eye centre lies half a UI from it (locate). The width is the longest
    run of phase in which every sent one lies above the crossing plus BAND x
    swing and every sent zero below the crossing less it, so a wrong bit closes
    the eye. A crossing within RAIL_SHARE of the swing of a level is refused.
    """
    located = locate(time, value, source, t_start, n_ui, ui)
    one_level, zero_level = levels(located)
    level, swing = located.crossing, one_level - zero_level
    if min(level - zero_level, one_level - level) < RAIL_SHARE * swing:
        raise MeasurementError(
            f"the crossing at {100 * (level - zero_level) / swing:.3g}% of the swing is within "
            f"{100 * RAIL_SHARE:.3g}% of a level")
    ones, zeros = located.traces[located.sent == 1], located.traces[located.sent == 0]
    clean = (ones > level + BAND * swing).all(axis=0) & (zeros < level - BAND * swing).all(axis=0)
    _, length = longest_run(clean)
    decisions, errors = decide(located, one_level, zero_level)

    middle = POINTS_PER_UI // 2
    return Eye(
        crossing_level=level,
        crossing_phase=float(np.mod(located.centre - ui / 2, ui)),
        centre_phase=located.centre,
        width_ui=length / POINTS_PER_UI,
        one_level=one_level,
        zero_level=zero_level,
        height=float(ones[:, middle].min() - zeros[:, middle].max()),
        errors=errors,
        lag=located.lag,
        rising=located.rising,
        falling=located.falling,
        decisions=decisions,
        sent=located.sent,
        decision_times=located.centres,
    )
