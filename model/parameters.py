"""Block-simulation figures that the model runs on"""

import dataclasses
import json
import math

ARMED_CM = [0.5, 0.28, 0.17, 0.12, 0.092]
OVERDRIVES_MV = [10.0, 1.0, 0.1]
CODES = 64
VREF = 1.0
VCM = 0.5
SOURCE_OHM = 1e3


class ParameterError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    generated: str
    corner: str
    process: str
    vdd: float
    temp: float
    overrides: dict

    # arrays: each side's steps of b0 to b9 and of its dither unit, on its own top and on
    # the other, each top's capacitance, the levels held after sampling, and the units
    steps_p_mv: list
    cross_p_mv: list
    steps_n_mv: list
    cross_n_mv: list
    dither_step_p_mv: float
    dither_cross_p_mv: float
    dither_step_n_mv: float
    dither_cross_n_mv: float
    ctop_p_ff: float
    ctop_n_ff: float
    held_v: list
    held_p_mv: list
    held_n_mv: list
    groups: dict
    bridge_count: int
    bridge_cu: float
    bridge_sigma: float
    unit_sigma: float
    unit_source: str

    # comparator: threshold against common mode, decision time at the armed ones, noise
    threshold_cm_v: list
    threshold_mv: list
    decision_ns: list
    noise_mv: float
    noise_by_cm_mv: dict
    timing_vdd: float
    timing_temp: float

    # delay and switch
    td_ns: list
    ron_v: list
    ron_kohm: list
    leak_source_v: list
    leak_plate_v: list
    leak_top_a: list
    leak_x_v: list
    leak_x_a: list

    def check(self):
        """Refuse a set that a garbled or short simulation could have left."""
        if not isinstance(self.generated, str) or not self.generated:
            raise ParameterError("parameters must say where they came from")
        numbers = [self.vdd, self.temp, self.dither_step_p_mv, self.dither_cross_p_mv, self.dither_step_n_mv,
                   self.dither_cross_n_mv, self.ctop_p_ff, self.ctop_n_ff, self.bridge_cu, self.bridge_sigma,
                   self.unit_sigma, self.noise_mv, self.timing_vdd, self.timing_temp]
        numbers += self.steps_p_mv + self.cross_p_mv + self.steps_n_mv + self.cross_n_mv
        numbers += self.held_v + self.held_p_mv + self.held_n_mv
        numbers += self.threshold_cm_v + self.threshold_mv + self.td_ns
        numbers += [value for row in self.decision_ns for value in row]
        numbers += self.ron_v + self.ron_kohm + self.leak_x_v + self.leak_x_a
        numbers += [value for row in self.leak_top_a for value in row]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ParameterError("a parameter is missing or not a finite number")
        for steps in (self.steps_p_mv, self.steps_n_mv, self.cross_p_mv, self.cross_n_mv):
            if len(steps) != 10:
                raise ParameterError("each side needs ten steps on each top plate")
        if min(self.steps_p_mv + self.steps_n_mv + [self.dither_step_p_mv, self.dither_step_n_mv]) <= 0:
            raise ParameterError("every step must lower its own top plate")
        if not isinstance(self.bridge_count, int) or self.bridge_count < 1 or self.bridge_cu <= 0:
            raise ParameterError("the bridge needs one or more capacitors and a positive value in units")
        if not 0 < self.bridge_sigma < 0.1:
            raise ParameterError("the bridge capacitors' sigma must be positive")
        if len(self.held_v) != len(self.held_p_mv) or len(self.held_v) != len(self.held_n_mv):
            raise ParameterError("the held levels do not match their inputs")
        if len(self.td_ns) != CODES or min(self.td_ns) <= 0:
            raise ParameterError(f"the delay needs a positive Td for each of {CODES} codes")
        if len(self.decision_ns) != len(ARMED_CM):
            raise ParameterError("decision times are needed at the five armed common modes")
        for row in self.decision_ns:
            if len(row) != len(OVERDRIVES_MV) or any(later <= earlier for earlier, later in zip(row, row[1:])):
                raise ParameterError("decision time must grow as the input falls")
        if len(self.threshold_cm_v) != len(self.threshold_mv) or len(self.threshold_cm_v) < 2:
            raise ParameterError("thresholds need two or more common modes")
        if self.noise_mv <= 0 or min(self.ctop_p_ff, self.ctop_n_ff) <= 0 or not 0 < self.unit_sigma < 0.1:
            raise ParameterError("noise, top-plate capacitance and unit sigma must be positive")
        if min(self.ron_kohm) <= 0:
            raise ParameterError("Ron must be positive")
        shape = (len(self.leak_plate_v), len(self.leak_source_v))
        if len(self.leak_top_a) != shape[0] or any(len(row) != shape[1] for row in self.leak_top_a):
            raise ParameterError("the leakage grid does not match its axes")
        return self

    def lsb_v(self):
        """Internal LSB: the mean over both sides of d9's differential step."""
        fall = self.steps_p_mv[9] - self.cross_p_mv[9]
        rise = self.steps_n_mv[9] - self.cross_n_mv[9]
        return (fall + rise) / 2 * 1e-3

    def dither_lsb(self):
        """Each side's dither step on P less N in internal LSB, P's first: P's lowers it, N's raises it."""
        return ((self.dither_step_p_mv - self.dither_cross_p_mv) * 1e-3 / self.lsb_v(),
                (self.dither_step_n_mv - self.dither_cross_n_mv) * 1e-3 / self.lsb_v())

    def save(self, path):
        """JSON with the note of its origin on the first line."""
        data = dataclasses.asdict(self)
        first = json.dumps({"generated": data.pop("generated")})[:-1]
        rest = json.dumps(data, indent=1)[1:]
        with open(path, "w") as handle:
            handle.write(first + ",\n" + rest.lstrip("\n") + "\n")


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    names = {field.name for field in dataclasses.fields(Parameters)}
    if set(data) != names:
        missing = sorted(names - set(data)) or sorted(set(data) - names)
        raise ParameterError(f"{path}: fields differ from Parameters ({missing[0]})")
    return Parameters(**data).check()
