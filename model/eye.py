# ----------------------------------------------------------------------------
# eye.py  PRBS7 eye through the channel and the model
# ----------------------------------------------------------------------------

import numpy as np
from scipy import signal

BIT_RATE         = 1.25e9   # b/s
CHANNEL_POLE_HZ  = 425e6    # two equal real poles, 10.0 dB down at 625 MHz
SAMPLES_PER_BIT  = 64
PERIOD           = 127      # PRBS7
SETTLE_PERIODS   = 2
MEASURE_PERIODS  = 4
MAX_DELAY_BITS   = 8        # latency searched for the sampling instant


class EyeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stimulus and channel
# ----------------------------------------------------------------------------
def prbs7(length, seed=0x7F):
    """x^7 + x^6 + 1 from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise EyeError("the PRBS7 seed must be a nonzero 7-bit value")
    state, bits = seed, []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def channel(pole_hz=CHANNEL_POLE_HZ):
    """State space of two equal real poles with unit DC gain."""
    w = 2 * np.pi * pole_hz
    a = np.array([[-w, 0.0], [w, -w]])
    b = np.array([[w], [0.0]])
    c = np.array([[0.0, 1.0]])
    return a, b, c, np.zeros((1, 1))


def channel_loss_db(frequency, pole_hz=CHANNEL_POLE_HZ):
    return 20 * np.log10(1 + (frequency / pole_hz) ** 2)


def series(first, second):
    """State space of first, then second."""
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    n1, n2 = a1.shape[0], a2.shape[0]
    a = np.block([[a1, np.zeros((n1, n2))], [b2 @ c1, a2]])
    b = np.vstack([b1, b2 @ d1])
    c = np.hstack([d2 @ c1, c2])
    return a, b, c, d2 @ d1


# ----------------------------------------------------------------------------
# Waveform and opening
# ----------------------------------------------------------------------------
def waveform(system, bits, bit_rate=BIT_RATE, samples=SAMPLES_PER_BIT):
    """Response to NRZ +-1 bits, starting from rest, sampled exactly under a zero-order hold."""
    step = 1 / (bit_rate * samples)
    level = np.repeat(2.0 * np.asarray(bits) - 1, samples)
    a, b, c, d = system
    if a.shape[0] == 0:
        return level * float(d[0, 0])
    discrete = signal.cont2discrete((a, b, c, d), step, method="zoh")
    _, output, _ = signal.dlsim(discrete, level)
    return output[:, 0]


def opening(wave, bits, samples=SAMPLES_PER_BIT, first_bit=SETTLE_PERIODS * PERIOD,
            max_delay=MAX_DELAY_BITS):
    """Best vertical opening, (lowest one - highest zero) / (mean one - mean zero),
    over every sampling instant, with that instant in samples after each bit's start."""
    bits = np.asarray(bits)
    wave = np.asarray(wave, dtype=float)
    count = bits.size - first_bit - max_delay
    if count < PERIOD or wave.size != bits.size * samples:
        raise EyeError("too few bits after settling, or a waveform of the wrong length")
    if not np.all(np.isfinite(wave)):
        raise EyeError("the waveform is not finite")
    chosen = bits[first_bit:first_bit + count]
    if chosen.min() == chosen.max():
        raise EyeError("the measured bits are all alike")
    ones, zeros = chosen == 1, chosen == 0

    best, best_delay = -np.inf, None
    for delay in range(max_delay * samples):
        start = first_bit * samples + delay
        sampled = wave[start:start + count * samples:samples]
        swing = sampled[ones].mean() - sampled[zeros].mean()
        if swing <= 0:
            continue
        value = (sampled[ones].min() - sampled[zeros].max()) / swing
        if value > best:
            best, best_delay = value, delay
    if best_delay is None:
        raise EyeError("no sampling instant separates the ones from the zeros on average")
    return 100 * best, best_delay


def eye(system, periods=SETTLE_PERIODS + MEASURE_PERIODS):
    """Opening in percent and its delay in samples, for a system after the channel."""
    bits = prbs7(periods * PERIOD + MAX_DELAY_BITS)
    wave = waveform(series(channel(), system), bits)
    return opening(wave, bits)


def best_code(openings):
    """The code of the widest opening; the lower code on a tie."""
    if not openings:
        raise EyeError("no code was simulated")
    return max(sorted(openings), key=lambda code: openings[code])
