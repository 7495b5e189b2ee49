import numpy as np

PRBS5_PERIOD = 31
PRBS5_SEED = 0b11111
PRBS7_PERIOD = 127
PRBS7_SEED = 0b1111111
PRBS15_PERIOD = 32767
PRBS15_SEED = 0x7FFF


def fibonacci(length, seed, stages, taps):
    state = seed
    mask = (1 << stages) - 1
    bits = np.empty(length, dtype=np.uint8)
    for index in range(length):
        feedback = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[index] = feedback
    return bits


def prbs5(length=PRBS5_PERIOD, seed=PRBS5_SEED):
    """PRBS5, x^5 + x^3 + 1, built the same way as prbs7 with stages 5 and 3 fed back."""
    return fibonacci(length, seed, 5, (5, 3))


def prbs7(length=PRBS7_PERIOD, seed=PRBS7_SEED):
    """PRBS7, x^7 + x^6 + 1, as a Fibonacci register of stages 1 to 7.

    Every clock the bit stage 7 XOR stage 6 is shifted into stage 1 and is
    also the output bit. From the all-ones seed the sequence starts with the
    run of six zeros (0000001...) and the period ends with the run of seven ones.
    """
    return fibonacci(length, seed, 7, (7, 6))


def prbs15(length=PRBS15_PERIOD, seed=PRBS15_SEED):
    """PRBS15, x^15 + x^14 + 1, built the same way as prbs7."""
    return fibonacci(length, seed, 15, (15, 14))
