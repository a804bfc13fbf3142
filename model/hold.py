"""Hold leakage of the sampling switches, in the terms of bench sw_leak

Bench sw_leak converts a static differential input of each sign on transistors and gives the
change of the differential top plate over one hold that the open switches' leakage makes,
against copies that take the same decisions before leakage has acted. Here the model does the
same with its own leakage tables: the nominal die converts the input without leakage, then again
with it and the same decisions, and the two differential top plates are compared at the end of
the hold.

    residue = ((Vtp - Vtn) with leakage - (Vtp - Vtn) without) / LSB

The model's decisions leak until d10, 656.25 ns after the switches open; the bench holds to the
next sampling phase, so the plates leak on where they end for the rest of that time.
"""

import copy

import numpy as np

from . import converter

HOLD_S = 843.75e-9  # sw_leak: from the switches opening to the next sampling phase
LSB_V = 1.47e-3  # sw_leak's internal LSB, the nominal d9 step
INPUTS_V = (0.3, 0.6, 0.75, 0.88)  # sw_leak's differential inputs
DECIDED_S = converter.HALF_CYCLE_S + converter.CYCLE_S * (converter.DECISIONS - 1)


class HoldError(Exception):
    pass


class NoLeakage:
    """Open switches that leak nothing, for the reference conversion."""

    def into_top(self, source_v, plate_v):
        return np.zeros(np.broadcast(np.asarray(source_v), np.asarray(plate_v)).shape)

    def into_x(self, x_v):
        return np.zeros(np.shape(x_v))


def held(model, vdiff, leaking, replay=None):
    """Decisions and the differential top plate at the end of the hold, one conversion of vdiff."""
    if not leaking:
        model = copy.copy(model)
        model.leakage = NoLeakage()
    levels = np.array([float(vdiff)])
    top_p, top_n = converter.sample(model, levels)
    state = converter.State(top_p, top_n)
    source = converter.source_of(levels)
    made, _ = converter.run(model, model.nominal, state, source, replay=replay)
    converter.leak(model, model.nominal, state, source(HOLD_S), HOLD_S - DECIDED_S)
    return made, float((state.top_p - state.top_n)[0, 0])


def residue_lsb(model, vdiff):
    """Residue of one input in sw_leak's LSB, (positive input, negative input).

    The leaking conversion takes the decisions of the one without leakage, as sw_leak's copies
    do, so that a residue near a threshold is the hold's alone.
    """
    if not vdiff > 0:
        raise HoldError(f"a differential input of {vdiff} V; sw_leak's inputs are positive")
    residues = []
    for signed in (vdiff, -vdiff):
        made, clean = held(model, signed, False)
        _, leaky = held(model, signed, True, replay=made)
        residues.append((leaky - clean) / LSB_V)
    return tuple(residues)


def worst_lsb(model, inputs=INPUTS_V):
    """The larger residue of either sign at each input, and the largest of them."""
    each = {vdiff: max(abs(value) for value in residue_lsb(model, vdiff)) for vdiff in inputs}
    return each, max(each.values())
