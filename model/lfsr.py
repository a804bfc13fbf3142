"""Controller LFSR"""

SEED = 0x1FF
MASK = 0x1FF
PERIOD = 511
CYCLES = 16
FIRST_DECISION = 3


class Prbs9:
    """x^9 + x^5 + 1 as the controller shifts it: s[8] xor s[4] enters at s[0].

    The controller steps it on every clock cycle of a conversion and holds it in power-down.
    Decision k is taken in cycle 3 + k, with s[8] as its forced value and s[0] as its dither bit.
    """

    def __init__(self, state=SEED):
        if not isinstance(state, int) or not 0 < state <= MASK:
            raise ValueError(f"LFSR state {state!r} must be 1 to {MASK}")
        self.state = state

    def forced_bit(self):
        return self.state >> 8 & 1

    def dither_bit(self):
        return self.state & 1

    def step(self, count=1):
        state = self.state
        for _ in range(count):
            state = (state << 1 | ((state >> 8) ^ (state >> 4)) & 1) & MASK
        self.state = state
        return state

    def decision_bits(self, position):
        """Forced value and dither bit of decision `position` in the conversion that starts now."""
        if not 0 <= position <= 10:
            raise ValueError(f"no decision d{position}")
        ahead = Prbs9(self.state)
        ahead.step(FIRST_DECISION + position)
        return ahead.forced_bit(), ahead.dither_bit()

    def conversion(self):
        """Step over one whole conversion."""
        return self.step(CYCLES)
