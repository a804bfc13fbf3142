"""Controller weight estimator"""

import re
from pathlib import Path

EVENTS = 4096
DECISIONS = 11
ESTIMATED = 5
WALK = 7
STALL_LIMIT = 65535
DROP_LIMIT = 4
WEIGHT_MAX = 65535
TABLE = Path(__file__).resolve().parents[1] / "rtl" / "tamis_weights.svh"


def read_weights(path=TABLE):
    """Nominal W0 to W10 in output LSB with six fractional bits, from the generated table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no weight table")
    found = dict(re.findall(r"(?m)^\s*localparam\s+int\s+(W\d+)\s*=\s*(\d+)\s*;", path.read_text()))
    missing = [f"W{index}" for index in range(DECISIONS) if f"W{index}" not in found]
    if missing:
        raise ValueError(f"{path} does not define {', '.join(missing)}")
    return [int(found[f"W{index}"]) for index in range(DECISIONS)]


def check_decisions(decisions):
    decisions = [int(bit) for bit in decisions]
    if len(decisions) != DECISIONS or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"decisions must be {DECISIONS} bits, d0 first: {decisions}")
    return decisions


def code(decisions, weights):
    """Weighted sum rounded off six fractional bits and saturated to 0 to 1023."""
    total = sum(weight for bit, weight in zip(decisions, weights, strict=True) if bit)
    return min(max((total + 32) >> 6, 0), 1023)


def later_sum(decisions, j, weights):
    """L: the weighted sum of the decisions after d(j)."""
    return sum(weights[index] for index in range(j + 1, DECISIONS) if decisions[index])


def estimate(s0, s1):
    """Ej from the sums of 4096 events of each forced value, rounded and saturated to 16 bits."""
    return min(max((s0 - s1 + 2048) >> 12, 0), WEIGHT_MAX)


def redundancy(weights):
    """How far, in internal LSB, each of d0 to d4 may be decided wrong and still be taken back.

    The decisions after d(j) move the residue by half their weights, so a wrong d(j) is
    absorbed while its residue lies within half of their sum less its own weight.
    """
    if len(weights) != DECISIONS:
        raise ValueError(f"{len(weights)} weights, expected d0 to d{DECISIONS - 1}")
    return [(sum(weights[index + 1:]) - weights[index]) / 2 for index in range(ESTIMATED)]


def past_redundancy(decisions, j):
    """A forced d(j) went past the redundancy when every later decision is equal."""
    return len(set(decisions[j + 1:])) == 1


class Estimator:
    """Bit-exact twin of the estimator in rtl/tamis_ctrl.sv, one call a conversion.

    Set cal_en and target as the host drives them, call arm() at the frame boundary to learn the
    armed decision (conversion() arms by itself if it was not called), then pass the conversion's
    decisions with the forced decision and its value, or None when nothing was forced. The result
    is what the controller shows in cycle 15, after it has taken the conversion's record.
    """

    def __init__(self, weights=None, cal_en=False, target=WALK):
        self.nominal = read_weights() if weights is None else [int(weight) for weight in weights]
        if len(self.nominal) != DECISIONS:
            raise ValueError(f"{len(self.nominal)} nominal weights, not {DECISIONS}")
        self.cal_en = cal_en
        self.target = target
        self.reset()

    def reset(self):
        """rst_n: nominal weights in both sets, sums and flags cleared."""
        self.estimates = self.nominal[:ESTIMATED]
        self.weights = self.nominal[:ESTIMATED]
        self.active = False
        self.mode = 0
        self.position = 0
        self.finished = False
        self.retrim = False
        self.cal_done = False
        self._clear()

    def _clear(self):
        self.s0 = self.s1 = self.count0 = self.count1 = 0
        self.events = self.stall = self.drops = 0

    @property
    def cal_busy(self):
        return self.active and (self.mode == WALK or self.mode < ESTIMATED) and not self.finished and not self.retrim

    @property
    def armed(self):
        return self.position if self.cal_busy else None

    def arm(self):
        """Frame boundary: latch cal_en and target, start afresh on a rise or a new target."""
        cal_en, target = bool(self.cal_en), int(self.target)
        if not 0 <= target <= 7:
            raise ValueError(f"target {target} is not 0 to 7")
        if cal_en and (not self.active or target != self.mode):
            self._clear()
            self.position = 4 if target == WALK else target if target < ESTIMATED else 0
            self.finished = False
            self.retrim = False
            self.cal_done = False
        elif not cal_en:
            self.retrim = False
        self.active, self.mode = cal_en, target
        return self.armed

    def conversion(self, decisions, forced_position=None, forced_value=None):
        decisions = check_decisions(decisions)
        armed = self.arm()
        if forced_position is not None:
            if forced_position != armed:
                raise ValueError(f"d{forced_position} was forced, but the armed decision is {armed}")
            if forced_value not in (0, 1) or decisions[forced_position] != forced_value:
                raise ValueError(f"forced value {forced_value!r} is not d{forced_position} = {decisions[forced_position]}")

        result = code(decisions, self.weights + self.nominal[ESTIMATED:])
        valid = forced_position is None or not past_redundancy(decisions, forced_position)
        if forced_position is not None:
            self._event(decisions, forced_position, forced_value, valid)
        elif armed is not None:
            if self.stall == STALL_LIMIT:
                self.retrim = True
            else:
                self.stall += 1
        return self.registers() | {"code": result, "valid": valid}

    def _event(self, decisions, j, value, valid):
        self.stall = 0

        # drop a forced decision past the redundancy, and give up on the fourth
        if not valid:
            self.drops += 1
            if self.drops == DROP_LIMIT:
                self.s0 = self.s1 = self.count0 = self.count1 = 0
                self.retrim = True
            return

        # drop an event of a value that is already full
        if (self.count1 if value else self.count0) == EVENTS:
            return

        later = later_sum(decisions, j, self.estimates + self.nominal[ESTIMATED:])
        if value:
            self.s1 += later
            self.count1 += 1
        else:
            self.s0 += later
            self.count0 += 1
        self.events += 1
        if self.count0 < EVENTS or self.count1 < EVENTS:
            return

        # both values full: store Ej and move on
        self.estimates[j] = estimate(self.s0, self.s1)
        self._clear()
        if j == 0:
            self.weights = list(self.estimates)
            self.cal_done = True
            self.finished = True
        elif self.mode == WALK:
            self.position = j - 1
        else:
            self.finished = True

    def registers(self):
        return {
            "cal_busy": self.cal_busy,
            "cal_done": self.cal_done,
            "retrim": self.retrim,
            "events": self.events,
            "armed": self.armed,
            "position": self.position,
            "estimates": list(self.estimates),
            "weights": list(self.weights),
            "s0": self.s0,
            "s1": self.s1,
            "count0": self.count0,
            "count1": self.count1,
            "drops": self.drops,
            "stall": self.stall,
        }
