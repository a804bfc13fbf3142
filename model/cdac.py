"""Split capacitor arrays with their bridges and parasitics"""

import numpy as np

from .parameters import VCM, VREF

PORTS = ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "bd"]
DITHER = 10
FIT_TOLERANCE = 0.02


class ArrayError(Exception):
    pass


def units(groups, bridge):
    """Capacitances of one side in Cu: each bottom group and the bridge, one row a die."""
    return {"groups": groups, "bridge": bridge}


def stacked(sides):
    return {key: np.concatenate([side[key] for side in sides]) for key in sides[0]}


class SplitArray:
    """Charge sharing between one side's top plate and its bridge node x.

    Capacitances are in units of Cu. With the bottom plates held, C_TT and C_XX are the
    total capacitances on top and on x and Cb the bridge. A bottom plate of group g that falls
    by V then lowers top by V Cg C_XX / D if the group sits on top, or by V Cg Cb / D if it sits
    on x, where D = C_TT C_XX - Cb^2. The parasitics on top and on x are whatever the bench's
    steps need beyond the units, and the steps that charge sharing misses (the parasitics
    depend on the plate voltages) are kept as one fixed factor each. The other side's top
    plate follows each step by the small share that the bench measured through the
    comparator. The dither unit, two units in series with a reset middle, takes no part in
    the sharing: its load on x is part of the parasitic there, and its step is the bench's.
    The bridge is in units too, and its capacitors may be of another size than the unit, each
    with its own sigma.
    """

    def __init__(self, params, side):
        self.plate = np.array([params.groups[port][0] for port in PORTS])
        self.counts = np.array([params.groups[port][1] for port in PORTS], dtype=float)
        if set(self.plate) - {"top", "x"} or min(self.counts) < 1:
            raise ArrayError("every group needs units on top or on x")
        self.counts[DITHER] = 0.0
        self.on_top = self.plate == "top"
        self.bridge = float(params.bridge_cu)
        self.bridge_count = int(params.bridge_count)
        self.drive = np.where([port in ("b9", "bd") for port in PORTS], VCM, VREF)
        self.sigma = params.unit_sigma
        self.bridge_sigma = params.bridge_sigma

        # the bench's steps of this side, its dither unit last
        if side == "p":
            steps = np.array(params.steps_p_mv + [params.dither_step_p_mv]) * 1e-3
            cross = np.array(params.cross_p_mv + [params.dither_cross_p_mv]) * 1e-3
            ctop_ff = params.ctop_p_ff
        elif side == "n":
            steps = np.array(params.steps_n_mv + [params.dither_step_n_mv]) * 1e-3
            cross = np.array(params.cross_n_mv + [params.dither_cross_n_mv]) * 1e-3
            ctop_ff = params.ctop_n_ff
        else:
            raise ValueError(f"no side {side}")
        measured = np.arange(len(PORTS)) != DITHER

        # parasitics from the measured steps
        top = self.on_top & measured
        bottom = ~self.on_top & measured
        top_charge = np.sum(self.counts[top] * self.drive[top])
        x_charge = np.sum(self.counts[bottom] * self.drive[bottom])
        ratio = steps[top].sum() / steps[bottom].sum()
        self.c_xx = self.bridge * ratio * x_charge / top_charge
        top_effective = top_charge / steps[top].sum()
        self.c_tt = top_effective + self.bridge**2 / self.c_xx
        self.parasitic_top = self.c_tt - self.counts[self.on_top].sum() - self.bridge
        self.parasitic_x = self.c_xx - self.counts[~self.on_top].sum() - self.bridge
        if self.parasitic_top < 0 or self.parasitic_x < 0:
            raise ArrayError(f"the steps need negative parasitics ({self.parasitic_top:.2f} Cu on top, "
                             f"{self.parasitic_x:.2f} Cu on x)")

        # unit in farads from the bench's top-plate capacitance
        self.unit_f = ctop_ff * 1e-15 / top_effective
        self.sample_f = self.c_tt * self.unit_f

        fitted = self._steps(units(self.counts, self.bridge))
        self.correction = np.where(measured, steps / np.where(measured, fitted, 1.0), 1.0)
        self.fit_error = float(np.max(np.abs(self.correction - 1)))
        if self.fit_error > FIT_TOLERANCE:
            raise ArrayError(f"charge sharing misses a bench step by {self.fit_error:.1%}")
        self.cross = np.where(measured, cross / np.where(measured, steps, 1.0), 0.0)

        # the dither unit's own step on top, its share on x and on the other top
        self.dither_top = steps[DITHER]
        self.dither_x = steps[DITHER] * self.c_tt / self.bridge
        self.dither_other = cross[DITHER]

    def _totals(self, sizes):
        groups, bridge = sizes["groups"], sizes["bridge"]
        c_tt = np.sum(np.where(self.on_top, groups, 0), axis=-1) + bridge + self.parasitic_top
        c_xx = np.sum(np.where(self.on_top, 0, groups), axis=-1) + bridge + self.parasitic_x
        return c_tt, c_xx, bridge, c_tt * c_xx - bridge**2

    def _steps(self, sizes):
        """Fall of top for each group's bottom plate falling by its drive."""
        c_tt, c_xx, bridge, det = self._totals(sizes)
        bridge = np.asarray(bridge)[..., None]
        coupling = np.where(self.on_top, np.asarray(c_xx)[..., None], bridge)
        return self.drive * sizes["groups"] * coupling / np.asarray(det)[..., None]

    def _x_steps(self, sizes):
        """Fall of x for each group's bottom plate falling by its drive."""
        c_tt, c_xx, bridge, det = self._totals(sizes)
        bridge = np.asarray(bridge)[..., None]
        coupling = np.where(self.on_top, bridge, np.asarray(c_tt)[..., None])
        return self.drive * sizes["groups"] * coupling / np.asarray(det)[..., None]

    def draw(self, rng, count):
        """This side's units for count dies: each group and the bridge are sums of independent capacitors."""
        spread = self.sigma * np.sqrt(self.counts)
        groups = self.counts + spread * rng.standard_normal((count, len(PORTS)))
        bridge_spread = self.bridge * self.bridge_sigma / np.sqrt(self.bridge_count)
        bridge = self.bridge + bridge_spread * rng.standard_normal(count)
        return units(groups, bridge)

    def nominal(self, count=1):
        return units(np.tile(self.counts, (count, 1)), np.full(count, self.bridge))

    def side(self, sizes):
        """Falls of this top, of x and of the other top in volts, and the charge-to-voltage terms."""
        c_tt, c_xx, bridge, det = self._totals(sizes)
        per_charge = 1 / (det * self.unit_f)
        top = self._steps(sizes) * self.correction
        x = self._x_steps(sizes) * self.correction
        other = top * self.cross
        top[..., DITHER] = self.dither_top
        x[..., DITHER] = self.dither_x
        other[..., DITHER] = self.dither_other
        return {"top": top, "x": x, "other": other,
                "top_from_top": c_xx * per_charge, "top_from_x": bridge * per_charge,
                "x_from_top": bridge * per_charge, "x_from_x": c_tt * per_charge}


class Die:
    """Both sides of one or more dies, with leading axis over dies."""

    def __init__(self, arrays, p_units, n_units):
        self.arrays = arrays
        self.p = arrays[0].side(p_units)
        self.n = arrays[1].side(n_units)
        self.count = len(self.p["top"])

    @classmethod
    def nominal(cls, arrays, count=1):
        return cls(arrays, arrays[0].nominal(count), arrays[1].nominal(count))

    @classmethod
    def drawn(cls, arrays, seeds):
        """One die for each seed, its P side then its N side drawn from that seed alone."""
        p_sides, n_sides = [], []
        for seed in seeds:
            rng = np.random.default_rng(seed)
            p_sides.append(arrays[0].draw(rng, 1))
            n_sides.append(arrays[1].draw(rng, 1))
        return cls(arrays, stacked(p_sides), stacked(n_sides))

    def differential(self):
        """Fall of P less N for each group on the P side, and its rise for each on the N side."""
        return self.p["top"] - self.p["other"], self.n["top"] - self.n["other"]

    def internal_weights(self, lsb_v):
        """d0 to d10 in internal LSB: the mean of both sides' differential steps over half an LSB."""
        fall, rise = self.differential()
        mean = (fall + rise) / 2
        return np.concatenate([2 * mean[:, :10] / lsb_v, np.ones((self.count, 1))], axis=1)
