"""Comparator threshold and noise"""

import numpy as np


class Comparator:
    def __init__(self, params):
        order = np.argsort(params.threshold_cm_v)
        self.cm_v = np.array(params.threshold_cm_v)[order]
        self.threshold_table_v = np.array(params.threshold_mv)[order] * 1e-3
        self.noise_v = params.noise_mv * 1e-3

    def threshold(self, cm_v):
        """Input, P less N, at which the decision flips, at the decision's common mode."""
        return np.interp(cm_v, self.cm_v, self.threshold_table_v)
