import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

STEP = 50e-12
LIMIT_TABLE_STEP = 1e-3
BOOST_TABLE_STEP = 20e-6
LANTENNA = 20e-9
# the NMOS pair's part of the core's loop gain
NMOS_HALF = 0.5


@dataclass
class Tank:
    capacitance: float
    resistance: float
    negative_conductance: float
    frequency: float
    gain_tail: np.ndarray
    gain_boost: np.ndarray
    gain: np.ndarray
    pair_amplitude: np.ndarray
    pair_boost: np.ndarray
    pair_current: np.ndarray
    pair_tail: float

    def pair_limit(self, amplitude, boost):
        """In-phase fundamental current of the running pair at a differential amplitude and a boost current."""
        boost = float(np.clip(boost, self.pair_boost[0], self.pair_boost[-1]))
        row = int(np.clip(np.searchsorted(self.pair_boost, boost) - 1, 0, len(self.pair_boost) - 2))
        share = (boost - self.pair_boost[row]) / (self.pair_boost[row + 1] - self.pair_boost[row])
        current = (1 - share) * self.pair_current[row] + share * self.pair_current[row + 1]
        return np.interp(amplitude, np.concatenate([[0.0], self.pair_amplitude]), np.concatenate([[0.0], current]))

    def pair_gain(self, tail, boost):
        """G_neg of the pair at a tail current and a boost current, bilinear in the small-signal table."""
        tail = np.clip(tail, self.gain_tail[0], self.gain_tail[-1])
        boost = np.clip(boost, self.gain_boost[0], self.gain_boost[-1])
        row = np.clip(np.searchsorted(self.gain_tail, tail) - 1, 0, len(self.gain_tail) - 2)
        column = np.clip(np.searchsorted(self.gain_boost, boost) - 1, 0, len(self.gain_boost) - 2)
        across = (tail - self.gain_tail[row]) / (self.gain_tail[row + 1] - self.gain_tail[row])
        down = (boost - self.gain_boost[column]) / (self.gain_boost[column + 1] - self.gain_boost[column])
        return ((1 - across) * (1 - down) * self.gain[row, column]
                + across * (1 - down) * self.gain[row + 1, column]
                + (1 - across) * down * self.gain[row, column + 1]
                + across * down * self.gain[row + 1, column + 1])


@dataclass
class Response:
    """A block waveform against the time since its data edge, held at its last value afterwards."""

    delay: np.ndarray
    values: np.ndarray

    def at(self, delay):
        return np.interp(delay, self.delay, self.values)


@dataclass
class Start:
    """The NMOS pair's share of the tail and boost current after a rising edge that follows a zero of ZERO seconds."""

    zero: float
    share: Response


@dataclass
class Drive:
    tail_on: Response
    tail_off: Response
    boost_on: Response
    boost_off: Response
    gate_on: Response
    gate_off: Response
    switch_gate: np.ndarray
    switch_conductance: np.ndarray
    starts: tuple = ()

    def switch(self, gate):
        return np.interp(gate, self.switch_gate, self.switch_conductance)

    def start_share(self, zero, delay):
        """Share after a zero of any length, linear in the zero's length between the simulated ones."""
        if not self.starts:
            return np.ones(len(delay))
        starts = sorted(self.starts, key=lambda start: start.zero)
        if zero <= starts[0].zero:
            return starts[0].share.at(delay)
        for shorter, longer in zip(starts, starts[1:]):
            if zero <= longer.zero:
                weight = (zero - shorter.zero) / (longer.zero - shorter.zero)
                return (1 - weight) * shorter.share.at(delay) + weight * longer.share.at(delay)
        return starts[-1].share.at(delay)


@dataclass
class Envelope:
    time: np.ndarray
    amplitude: np.ndarray
    tail: np.ndarray
    boost: np.ndarray
    switch: np.ndarray


def edge_delays(time, rises, falls):
    """Time since the last rising and the last falling data edge, and whether data is high."""
    last_rise = np.full(len(time), -np.inf)
    last_fall = np.full(len(time), -np.inf)
    if len(rises):
        index = np.searchsorted(rises, time, side="right") - 1
        last_rise = np.where(index >= 0, np.asarray(rises)[np.maximum(index, 0)], -np.inf)
    if len(falls):
        index = np.searchsorted(falls, time, side="right") - 1
        last_fall = np.where(index >= 0, np.asarray(falls)[np.maximum(index, 0)], -np.inf)
    high = last_rise > last_fall
    return time - last_rise, time - last_fall, high


def edge_responses(time, rises, falls, pairs):
    """Each (after the rise, after the fall) pair of responses, followed from the data edge that came last."""
    since_rise, since_fall, high = edge_delays(time, np.sort(rises), np.sort(falls))

    # before the first edge the blocks sit where a long zero leaves them
    since_fall = np.where(np.isfinite(since_fall), since_fall, pairs[0][1].delay[-1])
    since_rise = np.where(np.isfinite(since_rise), since_rise, 0.0)
    return [np.where(high, on.at(since_rise), off.at(since_fall)) for on, off in pairs]


def drive_waveforms(drive, time, rises, falls):
    tail, boost, gate = edge_responses(time, rises, falls, [(drive.tail_on, drive.tail_off),
                                                            (drive.boost_on, drive.boost_off),
                                                            (drive.gate_on, drive.gate_off)])
    return tail, boost, drive.switch(gate)


def pair_share(drive, time, rises, falls):
    """Share of the delivered current that the NMOS pair carries, after each rising edge by the zero before it.

    Until the tank's common mode has charged to the pair's gate-source voltage, the tail and boost
    currents charge the capacitance from the tank nodes to ground and the pair carries little, so the
    loop gain is low. A first edge after no recorded fall counts as one after the longest zero simulated.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    share = np.ones(len(time))
    if not drive.starts:
        return share
    for rise in rises:
        before = falls[falls < rise]
        zero = rise - before[-1] if len(before) else math.inf
        after = falls[falls > rise]
        end = after[0] if len(after) else math.inf
        window = (time >= rise) & (time < end)
        share[window] = drive.start_share(zero, time[window] - rise)
    return share


def decay_conductance(conductance, capacitance):
    """Conductance that gives the envelope the decay rate of the slower natural mode.

    A tank shorted harder than critical damping rings down at the slower real root of
    s^2 + s G / C + 1 / (L C), which is slower than G / 2C.
    """
    alpha = conductance / (2 * capacitance)
    omega = 1 / math.sqrt(LANTENNA * capacitance)
    if alpha <= omega:
        return conductance
    return 2 * capacitance * (alpha - math.sqrt(alpha * alpha - omega * omega))


def integrate(tank, tail, boost, switch, step=STEP, floor=0.0, start=None, nmos_share=None):
    """Complex envelope a of v(antp) - v(antn) = Re(a exp(j w t)), with A = |a|.

    2 C da/dt = (I1 / A - 1/R_tank - G_switch) a + (dI_b/dt) exp(-j w t) / (j w)
    I1 = min(G_neg(I_tail, I_b) A, I_pair(A, 0) I_tail / I_tail,pair + I_pair(A, I_b) - I_pair(A, 0))

    G_neg follows the tail current and the boost current, because the boost current also flows through
    the NMOS pair while the pulse lasts. I_pair(A, I_b) is the pair's limited drive, the fundamental
    that a sine of amplitude A draws from the running core while a boost current I_b flows into antp.
    With ideal square currents it would be 4/pi I_tail + 2/pi I_b; the measured curve also holds the
    tail node's charge, the loss of headroom at large swings and the NMOS pair's extra gain while it
    carries the boost current. The boost reaches the tank two ways. The edge of its current rings the
    tank as a kick, the last term of the first line, since half of a current into one node is
    differential. While the pair is limited, it also steers the boost current from side to side, the
    share I_pair(A, I_b) - I_pair(A, 0).

    The tank's own noise keeps A at the noise floor or above, which is where an oscillator without a
    kick starts from. While the common mode charges after a rising edge, the NMOS pair carries only
    nmos_share of the delivered current, and its half of G_neg and I_pair follows that share. Both
    pairs carry the same current in weak inversion, so each gives about half of the loop gain.
    """
    if not tank.capacitance > 0 or not tank.resistance > 0:
        raise MeasurementError(f"tank of {tank.capacitance:.3g} F and {tank.resistance:.3g} Ohm cannot ring")
    two_c = 2 * tank.capacitance
    loss = 1 / tank.resistance
    omega = 2 * math.pi * tank.frequency
    tail = np.asarray(tail, dtype=float)
    boost = np.asarray(boost, dtype=float)

    # drive tables, looked up by index inside the loop
    shares = (tail / tank.pair_tail).tolist()
    amplitudes = np.arange(0.0, tank.pair_amplitude[-1] + LIMIT_TABLE_STEP, LIMIT_TABLE_STEP)
    boost_levels = np.arange(0.0, tank.pair_boost[-1] + BOOST_TABLE_STEP, BOOST_TABLE_STEP)
    base = tank.pair_limit(amplitudes, 0.0)
    base_table = base.tolist()
    boost_table = [(tank.pair_limit(amplitudes, level) - base).tolist() for level in boost_levels]
    boost_rows = np.clip(np.rint(boost / BOOST_TABLE_STEP), 0, len(boost_levels) - 1).astype(int).tolist()
    limit_last = len(base_table) - 1
    # the PMOS pair on the tail gives its half of the loop gain from the start; the NMOS pair's
    # half follows its share of the current
    nmos_share = np.ones(len(tail)) if nmos_share is None else np.clip(np.asarray(nmos_share, float), 0.0, 1.0)
    conducting = (1 - NMOS_HALF) + NMOS_HALF * nmos_share
    gains = (tank.pair_gain(tail, boost) * conducting).tolist()
    conducting = conducting.tolist()
    phase = np.exp(-1j * omega * step * np.arange(len(tail)))
    kicks = (np.gradient(boost, step) * phase / (1j * omega * two_c)).tolist()
    switches = np.asarray(switch, dtype=float).tolist()

    amplitude = np.empty(len(tail))
    value = complex(floor if start is None else start)
    cached_switch = None
    for index, share in enumerate(shares):
        if switches[index] != cached_switch:
            cached_switch = switches[index]
            load = decay_conductance(loss + cached_switch, tank.capacitance)
        size = abs(value)
        amplitude[index] = size
        position = size / LIMIT_TABLE_STEP
        column = min(int(position), limit_last - 1)
        fraction = min(position - column, 1.0)
        boosted = boost_table[boost_rows[index]]
        limit = max(share * (base_table[column] + fraction * (base_table[column + 1] - base_table[column]))
                    + boosted[column] + fraction * (boosted[column + 1] - boosted[column]), 0.0)
        limit *= conducting[index]

        # exact over one step with the drive and the pair's operating point frozen
        if gains[index] * size <= limit or size == 0:
            rate = (load - gains[index]) / two_c
        else:
            rate = (load - limit / size) / two_c
        source = kicks[index]
        if abs(rate * step) < 1e-9:
            value = value + source * step
        else:
            target = source / rate
            value = target + (value - target) * math.exp(-rate * step)
        if abs(value) < floor:
            value = complex(floor if start is None else start)
    return amplitude


def simulate(tank, drive, rises, falls, stop, floor=0.0, step=STEP):
    time = np.arange(0.0, stop, step)
    tail, boost, switch = drive_waveforms(drive, time, np.asarray(rises, float), np.asarray(falls, float))
    nmos_share = pair_share(drive, time, rises, falls)
    amplitude = integrate(tank, tail, boost, switch, step, floor, nmos_share=nmos_share)
    return Envelope(time, amplitude, tail, boost, switch)


def bit_edges(bits, start, bit_period):
    bits = np.asarray(bits, dtype=int)
    previous = np.concatenate([[0], bits[:-1]])
    following = np.concatenate([bits[1:], [0]])
    rises = start + bit_period * np.flatnonzero((bits == 1) & (previous == 0))
    falls = start + bit_period * (np.flatnonzero((bits == 1) & (following == 0)) + 1)
    return rises, falls


def with_noise(amplitude, floor, seed):
    """Adds a seeded narrowband noise of the given RMS to the envelope, as a phasor of random phase."""
    generator = np.random.default_rng(seed)
    in_phase = generator.normal(0.0, floor, len(amplitude))
    quadrature = generator.normal(0.0, floor, len(amplitude))
    return np.hypot(amplitude + in_phase, quadrature)


@dataclass
class Tones:
    """The running tank's frequency against the fsk_unit's gate, and that gate after each data edge in FSK mode."""

    gate: np.ndarray
    frequency: np.ndarray
    after_rise: Response
    after_fall: Response

    def frequency_at(self, gate):
        return np.interp(gate, self.gate, self.frequency)

    @property
    def deviation(self):
        """Half the spacing of the tones, with the gate settled at each data level."""
        high = self.frequency_at(self.after_rise.values[-1])
        low = self.frequency_at(self.after_fall.values[-1])
        return (high - low) / 2


def fsk_frequency(tones, bits, start, bit_period, step=STEP):
    """Instantaneous tank frequency over BITS sent from START; the unit's gate is high while data is low."""
    time = np.arange(0.0, start + (len(bits) + 1) * bit_period, step)
    rises, falls = bit_edges(bits, start, bit_period)
    gate, = edge_responses(time, rises, falls, [(tones.after_rise, tones.after_fall)])
    return time, tones.frequency_at(gate)


def fsk_baseband(frequency, step=STEP):
    """Unit phasor of the antenna signal about the middle of the tones, phase integrated from the frequency."""
    middle = (frequency.max() + frequency.min()) / 2
    phase = 2 * np.pi * np.cumsum(frequency - middle) * step
    return np.exp(1j * phase)
