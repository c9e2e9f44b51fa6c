# ----------------------------------------------------------------------------
# network.py  small-signal nodal analysis over frequency
# ----------------------------------------------------------------------------
import numpy as np


class Network:
    """Modified nodal analysis of a linear network, ground named "0".

    Voltage sources add one branch current each, taken as flowing from the
    + node through the source to the - node, as ngspice's i(V) is.
    """

    def __init__(self, nodes, sources, grounded=()):
        self.grounded = set(grounded) | {"0"}
        nodes = [name for name in nodes if name not in self.grounded]
        self.nodes = {name: index for index, name in enumerate(nodes)}
        self.sources = {name: len(nodes) + index for index, (name, _, _) in enumerate(sources)}
        size = len(nodes) + len(sources)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        for name, plus, minus in sources:
            row = self.sources[name]
            for node, sign in ((plus, 1.0), (minus, -1.0)):
                if node not in self.grounded:
                    self.conductance[self.nodes[node], row] += sign
                    self.conductance[row, self.nodes[node]] += sign

    def index(self, node):
        return None if node in self.grounded else self.nodes[node]

    def _pair(self, matrix, plus, minus, value):
        a, b = self.index(plus), self.index(minus)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    def resistor(self, plus, minus, resistance):
        self._pair(self.conductance, plus, minus, 1.0 / resistance)

    def capacitor(self, plus, minus, capacitance):
        self._pair(self.capacitance, plus, minus, capacitance)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, gm):
        """Current gm (v(in_plus) - v(in_minus)) from out_plus through the element to out_minus."""
        for out_node, out_sign in ((out_plus, 1.0), (out_minus, -1.0)):
            row = self.index(out_node)
            if row is None:
                continue
            for in_node, in_sign in ((in_plus, 1.0), (in_minus, -1.0)):
                column = self.index(in_node)
                if column is not None:
                    self.conductance[row, column] += out_sign * in_sign * gm

    def _entry(self, matrix, row, column, value):
        row, column = self.index(row), self.index(column)
        if row is not None and column is not None:
            matrix[row, column] += value

    def mos(self, drain, gate, source, bulk, point, width):
        """Small-signal MOS from a table point with per-um values and its width.

        With the bulk on the source the charge model is kept whole, so the
        drain sees cdg, which in saturation is far above cgd and gives the
        right-half-plane zero at about gm/cdg. Otherwise the capacitances are
        taken as two-terminal ones.
        """
        self.transconductance(drain, source, gate, source, point["gm_w"] * width)
        self.transconductance(drain, source, bulk, source, point["gmb_w"] * width)
        self.resistor(drain, source, 1.0 / (point["gds_w"] * width))
        cgg, cgs, cgd = point["cgg_w"] * width, point["cgs_w"] * width, point["cgd_w"] * width
        cdd, cdg, css = point["cdd_w"] * width, point["cdg_w"] * width, point["css_w"] * width

        if bulk == source:
            matrix = self.capacitance
            for row, column, value in (
                    (gate, gate, cgg), (gate, drain, -cgd), (gate, source, -(cgg - cgd)),
                    (drain, drain, cdd), (drain, gate, -cdg), (drain, source, -(cdd - cdg)),
                    (source, gate, -(cgg - cdg)), (source, drain, -(cdd - cgd)),
                    (source, source, cgg - cgd + cdd - cdg)):
                self._entry(matrix, row, column, value)
            return

        self.capacitor(gate, source, cgs)
        self.capacitor(gate, drain, cgd)
        self.capacitor(gate, bulk, max(cgg - cgs - cgd, 0.0))
        self.capacitor(drain, bulk, max(cdd - cgd, 0.0))
        self.capacitor(source, bulk, max(css - cgs, 0.0))

    def solve(self, frequencies, excitation):
        """Node voltages and branch currents for each frequency.

        excitation maps a node to an injected current (into the node) or a
        source name to its voltage. The result is indexed by the same names.
        """
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        size = self.conductance.shape[0]
        right = np.zeros(size, dtype=complex)
        for name, value in excitation.items():
            if name in self.sources:
                right[self.sources[name]] += value
            else:
                right[self.nodes[name]] += value
        omega = 2j * np.pi * frequencies
        matrices = self.conductance[None, :, :] + omega[:, None, None] * self.capacitance[None, :, :]
        solution = np.linalg.solve(matrices, np.broadcast_to(right, (len(frequencies), size))[..., None])[..., 0]
        return Solution(self, solution)


class Solution:
    def __init__(self, network, values):
        self.network, self.values = network, values

    def __getitem__(self, name):
        if name in self.network.grounded:
            return np.zeros(self.values.shape[0], dtype=complex)
        if name in self.network.sources:
            return self.values[:, self.network.sources[name]]
        return self.values[:, self.network.nodes[name]]
