from dataclasses import dataclass

import numpy as np

from budget import BudgetError

GROUND = ("0", "vss", "gnd")


@dataclass
class NoiseSource:
    name: str
    term: str
    injections: dict
    density: float


class Network:
    """Small-signal equivalent circuit at one frequency, solved by nodal analysis.

    Noise sources are currents of unit-variance white noise injected into nodes with complex
    weights, so that one source can stand for a correlated pair; its density scales it."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.omega = 2 * np.pi * frequency
        self.names = []
        self.index = {}
        self.entries = {}
        self.noise = []

    def node(self, name):
        if name.lower() in GROUND:
            return None
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
        return self.index[name]

    def _add(self, row, column, value):
        if row is None or column is None:
            return
        self.entries[row, column] = self.entries.get((row, column), 0) + value

    def admittance(self, a, b, y):
        i, j = self.node(a), self.node(b)
        self._add(i, i, y)
        self._add(j, j, y)
        self._add(i, j, -y)
        self._add(j, i, -y)

    def resistor(self, a, b, ohm, kt4=None, term=None, name=None):
        if ohm <= 0:
            raise BudgetError(f"resistor {name or a + '-' + b} of {ohm} ohm")
        self.admittance(a, b, 1 / ohm)
        if kt4 is not None:
            self.noise_current(name, term, {a: 1, b: -1}, kt4 / ohm)

    def capacitor(self, a, b, farad):
        self.admittance(a, b, 1j * self.omega * farad)

    def inductor(self, a, b, henry):
        if henry <= 0:
            raise BudgetError(f"inductor {a}-{b} of {henry} H")
        self.admittance(a, b, 1 / (1j * self.omega * henry))

    def transconductance(self, out_p, out_n, in_p, in_n, g):
        """Current g (v(in_p) - v(in_n)) through the element from out_p to out_n."""
        rows = (self.node(out_p), self.node(out_n))
        columns = (self.node(in_p), self.node(in_n))
        for row, row_sign in zip(rows, (1, -1)):
            for column, column_sign in zip(columns, (1, -1)):
                self._add(row, column, row_sign * column_sign * g)

    def block(self, nodes, matrix):
        """Terminal currents into a multi-terminal element: i = matrix @ v over nodes."""
        indices = [self.node(name) for name in nodes]
        for row, i in enumerate(indices):
            for column, j in enumerate(indices):
                self._add(i, j, matrix[row][column])

    def noise_current(self, name, term, injections, density):
        """Injections map a node to the weight of the noise current that flows into it."""
        for node in injections:
            self.node(node)
        self.noise.append(NoiseSource(name, term, dict(injections), density))

    def matrix(self):
        size = len(self.names)
        y = np.zeros((size, size), complex)
        for (i, j), value in self.entries.items():
            y[i, j] += value
        return y

    def _vector(self, injections):
        vector = np.zeros(len(self.names), complex)
        for name, weight in injections.items():
            index = self.node(name)
            if index is not None:
                vector[index] += weight
        return vector

    def voltages(self, injections):
        return self._solve(self.matrix(), self._vector(injections))

    def voltage(self, node, injections):
        index = self.node(node)
        return 0j if index is None else self.voltages(injections)[index]

    def transfer_to(self, node):
        """Voltage at node per unit current into every node, from one adjoint solve."""
        index = self.node(node)
        unit = np.zeros(len(self.names), complex)
        unit[index] = 1
        return self._solve(self.matrix().T, unit)

    def impedance(self, node):
        return self.voltage(node, {node: 1})

    def output_noise(self, node):
        """Each noise source's density at the output node, in V^2/Hz, in the order added."""
        transfer = self.transfer_to(node)
        return [abs(transfer @ self._vector(source.injections)) ** 2 * source.density
                for source in self.noise]

    def reduced_admittance(self, ports):
        """Admittance matrix seen at the ports with every other node left floating."""
        y = self.matrix()
        keep = [self.index[name] for name in ports]
        drop = [i for i in range(len(self.names)) if i not in keep]
        if not drop:
            return y[np.ix_(keep, keep)]
        inner = self._solve(y[np.ix_(drop, drop)], y[np.ix_(drop, keep)])
        return y[np.ix_(keep, keep)] - y[np.ix_(keep, drop)] @ inner

    @staticmethod
    def _solve(matrix, vector):
        try:
            result = np.linalg.solve(matrix, vector)
        except np.linalg.LinAlgError:
            raise BudgetError("the small-signal network is singular (a floating node?)") from None
        if not np.all(np.isfinite(result)):
            raise BudgetError("the small-signal network has no finite solution")
        return result


def noise_factor(network, output, source_name):
    """Noise factor at output and each source's share of F, relative to the named source."""
    densities = network.output_noise(output)
    shares = {}
    reference = None
    for source, density in zip(network.noise, densities):
        if source.name == source_name:
            reference = density
    if not reference:
        raise BudgetError(f"the network has no noise source named {source_name}, or it does not reach {output}")
    for source, density in zip(network.noise, densities):
        shares[source.name] = density / reference
    return sum(shares.values()), shares
