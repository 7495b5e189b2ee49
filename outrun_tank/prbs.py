import numpy as np

PRBS7_PERIOD = 127
PRBS7_SEED = 0b1111111


def prbs7(length=PRBS7_PERIOD, seed=PRBS7_SEED):
    """PRBS7, x^7 + x^6 + 1, as a Fibonacci register of stages 1 to 7.

    Every clock the bit stage 7 XOR stage 6 is shifted into stage 1 and is
    also the output bit. From the all-ones seed the sequence starts with the
    run of six zeros (0000001...) and the period ends with the run of seven ones.
    """
    state = seed
    bits = np.empty(length, dtype=np.uint8)
    for index in range(length):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits
