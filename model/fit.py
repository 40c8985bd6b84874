import math
from typing import NamedTuple

import numpy as np

from model import ModelError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_KELVIN = 290.0
REFERENCE_HZ = 2.44e9
NOISE_BAND_HZ = (2.24e9, 2.64e9)
SEARCH_POINTS = 400
SEARCH_ROUNDS = 40


class Application(NamedTuple):
    """The application circuit: a 50 ohm source through Lg off chip into RFIN, and a 50 ohm load on RFOUT."""

    l_g: float
    q_g: float = 40.0
    source_ohm: float = 50.0
    load_ohm: float = 50.0
    temperature_c: float = 27.0

    @property
    def r_g(self):
        # the series loss that gives Lg its quality factor at 2.44 GHz, as the inductor subcircuit draws it
        return 2 * math.pi * REFERENCE_HZ * self.l_g / self.q_g


class Parameters(NamedTuple):
    r_in: float
    l_in: float
    c_in: float
    gm: float
    k3: float
    f1: float
    q1: float
    g_tank: float
    c_tank: float
    l_tank: float
    c_a: float
    c_b: float
    e_n: float
    i_n: float

    def model_card(self, name="lna_model"):
        values = " ".join(f"{field}={value:.8g}" for field, value in zip(self._fields, self))
        return f".model {name} lna {values}"

    @classmethod
    def from_card(cls, text):
        """The parameters of a .model line that model_card wrote."""
        words = text.split()
        if words[:1] != [".model"] or len(words) < 3 or words[2] != "lna":
            raise ModelError("not a .model line of the lna model")
        values = {}
        for word in words[3:]:
            name, _, value = word.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"cannot read '{word}' in the model card") from None
        missing = [field for field in cls._fields if field not in values]
        unknown = [name for name in values if name not in cls._fields]
        if missing or unknown:
            raise ModelError(f"the model card lacks {', '.join(missing) or 'nothing'} and has unknown "
                             f"{', '.join(unknown) or 'nothing'}")
        if not all(math.isfinite(value) for value in values.values()):
            raise ModelError("the model card holds a value that is not finite")
        return cls(**values)


class Response(NamedTuple):
    """The model's small-signal answers in the application circuit, one value a frequency."""

    control: np.ndarray
    interstage: np.ndarray
    transimpedance: np.ndarray
    output_impedance: np.ndarray
    gain: np.ndarray
    s11: np.ndarray
    s21: np.ndarray


class Transistors(NamedTuple):
    """What the transistor runs give: the input impedance at RFIN, the admittance into RFOUT with the input
    terminated, the forward voltage gain from the source EMF, and the output noise of the LNA alone."""

    freq: np.ndarray
    z_in: np.ndarray
    y_out: np.ndarray
    gain: np.ndarray
    lna_noise: np.ndarray


def response(parameters, application, freq):
    p, a = parameters, application
    freq = np.asarray(freq, float)
    w = 2 * np.pi * freq

    # input loop
    z_in = p.r_in + 1j * w * p.l_in + 1 / (1j * w * p.c_in)
    z_loop = a.source_ohm + a.r_g + 1j * w * a.l_g + z_in
    control = 1 / (z_loop * 1j * w * p.c_in)

    # interstage resonator
    interstage = 1 / (1 + 1j * p.q1 * (freq / p.f1 - p.f1 / freq))

    # tank node and output pin with the load
    y_tank = p.g_tank + 1j * w * p.c_tank + 1 / (1j * w * p.l_tank)
    y_a = 1j * w * p.c_a
    y_pin = 1j * w * p.c_b + 1 / a.load_ohm
    determinant = (y_tank + y_a) * (y_a + y_pin) - y_a * y_a
    transimpedance = y_a / determinant
    output_impedance = (y_tank + y_a) / determinant

    gain = control * interstage * p.gm * transimpedance
    z_port = a.r_g + 1j * w * a.l_g + z_in
    s11 = (z_port - a.source_ohm) / (z_port + a.source_ohm)
    s21 = 2 * gain * math.sqrt(a.source_ohm / a.load_ohm)
    return Response(control, interstage, transimpedance, output_impedance, gain, s11, s21)


def output_admittance(parameters, freq):
    p = parameters
    w = 2 * np.pi * np.asarray(freq, float)
    y_tank = p.g_tank + 1j * w * p.c_tank + 1 / (1j * w * p.l_tank)
    return 1j * w * p.c_b + 1 / (1 / (1j * w * p.c_a) + 1 / y_tank)


def noise_figure_db(parameters, application, freq):
    """NF with the source at 290 K, Lg's loss at the circuit's temperature and a noiseless load."""
    p, a = parameters, application
    answer = response(p, a, freq)
    kelvin = a.temperature_c + KELVIN
    source = 4 * BOLTZMANN * SOURCE_KELVIN * a.source_ohm
    inductor = 4 * BOLTZMANN * kelvin * a.r_g
    gain = np.abs(answer.gain) ** 2
    added = gain * (inductor + p.e_n ** 2) + np.abs(answer.output_impedance) ** 2 * p.i_n ** 2
    return 10 * np.log10(1 + added / (gain * source))


def fit_input(freq, z_in):
    """r_in, l_in and c_in of r_in + j (w l_in - 1 / (w c_in)), the reactance fitted in w / w0 and w0 / w."""
    freq, z_in = _checked(freq, z_in, "input impedance")
    u = freq / REFERENCE_HZ
    w0 = 2 * math.pi * REFERENCE_HZ
    (inductive, capacitive), *_ = np.linalg.lstsq(np.column_stack([u, -1 / u]), z_in.imag, rcond=None)
    if inductive < 0:
        # Hold l_in at 0 rather than refuse the input, since at the fast corners RFIN's reactance rises a little more
        # slowly than a series C's.
        (capacitive,), *_ = np.linalg.lstsq(np.column_stack([-1 / u]), z_in.imag, rcond=None)
        inductive = 0.0
    r_in = float(np.mean(z_in.real))
    if not (r_in > 0 and inductive >= 0 and capacitive > 0):
        raise ModelError(f"the input impedance is not a series R, L and C (r {r_in:.4g} ohm, "
                         f"reactance terms {inductive:.4g} and {capacitive:.4g} ohm)")
    return r_in, float(inductive / w0), float(1 / (capacitive * w0))


def fit_tank(freq, y_tank):
    """g, c and l of the parallel tank g + j (w c - 1 / (w l))."""
    u = freq / REFERENCE_HZ
    w0 = 2 * math.pi * REFERENCE_HZ
    (capacitive, inductive), *_ = np.linalg.lstsq(np.column_stack([u, -1 / u]), y_tank.imag, rcond=None)
    return float(np.mean(y_tank.real)), float(capacitive / w0), float(1 / (inductive * w0)) if inductive else math.inf


def fit_output(freq, y_out, c_a):
    """c_b and the tank behind the tap, with c_a held, since the admittance at one pin fixes only four of the five."""
    freq, y_out = _checked(freq, y_out, "output admittance")
    if not c_a > 0:
        raise ModelError(f"the tap's series capacitor must be positive, not {c_a}")
    w = 2 * np.pi * freq

    def tank_behind(c_b):
        return 1 / (1 / (y_out - 1j * w * c_b) - 1 / (1j * w * c_a))

    def misfit(c_b):
        g, c, l = fit_tank(freq, tank_behind(c_b))
        if not (math.isfinite(l) and l != 0):
            return math.inf
        fitted = output_admittance(Parameters(*([0.0] * 7), g, c, l, c_a, c_b, 0.0, 0.0), freq)
        return float(np.sum(np.abs(fitted - y_out) ** 2))

    # coarse search over c_b up to the largest capacitance that the pin shows, then golden sections
    top = float(np.max(y_out.imag / w))
    if not top > 0:
        raise ModelError("the output admittance is nowhere capacitive, so no tap fits it")
    grid = np.linspace(0, top, SEARCH_POINTS)
    costs = [misfit(c_b) for c_b in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(SEARCH_ROUNDS):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    c_b = (low + high) / 2
    g_tank, c_tank, l_tank = fit_tank(freq, tank_behind(c_b))
    if not (g_tank > 0 and c_tank >= 0 and 0 < l_tank < math.inf):
        raise ModelError(f"the output is not a tapped parallel tank (g {g_tank:.4g} S, c {c_tank:.4g} F, "
                         f"l {l_tank:.4g} H behind c_b {c_b:.4g} F)")
    return c_b, g_tank, c_tank, l_tank


def fit_forward(freq, transconductance):
    """gm, f1 and q1 of gm / |1 + j q1 (f / f1 - f1 / f)|.

    1 / |g|^2 = 1 / gm^2 + (q1 / gm)^2 (u^2 / u1^2 - 2 + u1^2 / u^2) is linear in 1, u^2 and 1 / u^2, with u = f / 2.44 GHz.
    Each row is weighted by |g|^2 so that the misfit is relative.
    """
    freq, transconductance = _checked(freq, transconductance, "forward transconductance")
    magnitude = np.abs(transconductance)
    if not np.all(magnitude > 0):
        raise ModelError("the forward transconductance is zero somewhere in the fit band")
    u = freq / REFERENCE_HZ
    weight = magnitude ** 2
    rows = np.column_stack([np.ones_like(u), u ** 2, 1 / u ** 2]) * weight[:, None]
    (constant, rising, falling), *_ = np.linalg.lstsq(rows, np.ones_like(u), rcond=None)
    if not (rising > 0 and falling > 0):
        raise ModelError("the forward gain has no band-pass shape over the fit band "
                         f"(terms {rising:.4g} in u^2 and {falling:.4g} in 1/u^2)")
    spread = math.sqrt(rising * falling)
    inverse_square = constant + 2 * spread
    if not inverse_square > 0:
        raise ModelError("the forward gain fit has no positive peak")
    gm = 1 / math.sqrt(inverse_square)
    return gm, REFERENCE_HZ * (falling / rising) ** 0.25, math.sqrt(spread) * gm


def fit_noise(output_noise, gain, output_impedance):
    """e_n and i_n from the LNA's own output noise density: |gain|^2 e_n^2 + |z_out|^2 i_n^2, least squares in
    relative terms, neither negative."""
    output_noise = np.asarray(output_noise, float)
    if output_noise.size < 2 or not np.all(np.isfinite(output_noise)) or not np.all(output_noise > 0):
        raise ModelError("the LNA's own output noise must be positive and finite at two frequencies or more")
    columns = np.column_stack([np.abs(gain) ** 2, np.abs(output_impedance) ** 2]) / output_noise[:, None] ** 2
    target = np.ones_like(output_noise)
    solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
    if np.any(solution < 0):
        # the better of the two single sources
        trials = []
        for index in range(2):
            column = columns[:, index]
            value = max(float(column @ target / (column @ column)), 0.0)
            trial = np.zeros(2)
            trial[index] = value
            trials.append((float(np.sum((columns @ trial - target) ** 2)), trial))
        solution = min(trials, key=lambda item: item[0])[1]
    if not np.any(solution > 0):
        raise ModelError("neither noise source fits the LNA's output noise")
    return float(math.sqrt(solution[0])), float(math.sqrt(solution[1]))


def fit_cubic(emf, gain, control):
    """k3 from a stepped tone: each step's voltage gain over the first (smallest) step's.

    A cubic i = gm (v - k3 v^3) gives each step the gain ratio (1 - 0.75 k3 a^2) / (1 - 0.75 k3 a0^2), with a the
    control amplitude |control| times the EMF, so r - 1 = 0.75 k3 (r a0^2 - a^2) holds exactly and is solved for k3.
    """
    emf = np.asarray(emf, float)
    gain = np.asarray(gain, float)
    if emf.size < 2 or emf.size != gain.size:
        raise ModelError("a cubic term needs two tone steps or more, each with its gain")
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(gain)) and np.all(emf > 0) and np.all(gain > 0)):
        raise ModelError("every tone step needs a positive amplitude and gain")
    if np.argmin(emf) != 0:
        raise ModelError("the first tone step must be the smallest, the reference of the gain ratios")
    amplitude = emf * abs(control)
    ratio = gain[1:] / gain[0]
    spread = ratio * amplitude[0] ** 2 - amplitude[1:] ** 2
    if not np.any(spread != 0):
        raise ModelError("the tone steps are all of one amplitude")
    return float(np.sum((ratio - 1) * spread) / (0.75 * np.sum(spread ** 2)))


def fit(transistors, application, c_a):
    """Every parameter but k3 from the transistor runs; the cubic term comes from fit_cubic."""
    t = transistors
    freq = np.asarray(t.freq, float)
    w = 2 * np.pi * freq
    r_in, l_in, c_in = fit_input(freq, t.z_in)
    c_b, g_tank, c_tank, l_tank = fit_output(freq, t.y_out, c_a)

    # transconductance behind the fitted input and tap
    shell = Parameters(r_in, l_in, c_in, 1.0, 0.0, REFERENCE_HZ, 1.0, g_tank, c_tank, l_tank, c_a, c_b, 0.0, 0.0)
    linear = response(shell, application, freq)
    control = _loop_current(t, application, w) / (1j * w * c_in)
    gm, f1, q1 = fit_forward(freq, np.asarray(t.gain) / (control * linear.transimpedance))

    fitted = shell._replace(gm=gm, f1=f1, q1=q1)
    # Two white sources follow the transistors' NF only near the band, so the noise is fitted there alone.
    answer = response(fitted, application, freq)
    near = (freq >= NOISE_BAND_HZ[0] - 1) & (freq <= NOISE_BAND_HZ[1] + 1)
    e_n, i_n = fit_noise(np.asarray(t.lna_noise)[near], answer.gain[near], answer.output_impedance[near])
    return fitted._replace(e_n=e_n, i_n=i_n)


def _loop_current(transistors, application, w):
    # current into RFIN per volt of EMF, from the measured input impedance
    a = application
    return 1 / (a.source_ohm + a.r_g + 1j * w * a.l_g + np.asarray(transistors.z_in))


def _checked(freq, values, what):
    freq = np.asarray(freq, float)
    values = np.asarray(values, complex)
    if freq.ndim != 1 or freq.size < 4 or freq.shape != values.shape:
        raise ModelError(f"the {what} needs four frequencies or more, each with one value")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0) and np.all(np.isfinite(values))):
        raise ModelError(f"the {what} holds a value that is not finite, or a frequency that is not positive")
    return freq, values


class LowParameters(NamedTuple):
    """The low-gain card: the input branch at RFIN, the bypass from RFIN into the tank, and the tank and tap."""

    r_in: float
    l_in: float
    c_in: float
    r_bypass: float
    c_bypass: float
    g_tank: float
    c_tank: float
    l_tank: float
    c_a: float
    c_b: float

    def model_card(self, name="lna_model_low"):
        values = " ".join(f"{field}={value:.8g}" for field, value in zip(self._fields, self))
        return f".model {name} lna gain=0 {values}"


class TwoPort(NamedTuple):
    """Admittance parameters at RFIN and RFOUT, one value a frequency, Y21 taken equal to Y12."""

    freq: np.ndarray
    y11: np.ndarray
    y12: np.ndarray
    y22: np.ndarray


class LowResponse(NamedTuple):
    z_in: np.ndarray
    gain: np.ndarray
    s11: np.ndarray
    s21: np.ndarray


def low_admittance(parameters, freq):
    """Y11, Y12 and Y22 of the low-gain network: the bypass, the tank and c_a form a T, with the input branch at
    RFIN and c_b at RFOUT."""
    p = parameters
    w = 2 * np.pi * np.asarray(freq, float)
    y_input = 1 / (p.r_in + 1j * w * p.l_in + 1 / (1j * w * p.c_in))
    z_bypass = p.r_bypass + 1 / (1j * w * p.c_bypass)
    z_tank = 1 / (p.g_tank + 1j * w * p.c_tank + 1 / (1j * w * p.l_tank))
    z_tap = 1 / (1j * w * p.c_a)
    determinant = z_bypass * z_tap + z_tank * (z_bypass + z_tap)
    return ((z_tap + z_tank) / determinant + y_input, -z_tank / determinant,
            (z_bypass + z_tank) / determinant + 1j * w * p.c_b)


def low_response(parameters, application, freq):
    """The low-gain model's input impedance, voltage gain from the EMF, S11 and S21 in the application circuit."""
    a = application
    freq = np.asarray(freq, float)
    w = 2 * np.pi * freq
    y11, y12, y22 = low_admittance(parameters, freq)
    z_in = 1 / (y11 - y12 ** 2 / (y22 + 1 / a.load_ohm))
    z_port = a.r_g + 1j * w * a.l_g + z_in
    y_source = 1 / (a.source_ohm + z_port - z_in)
    gain = -y12 * y_source / ((y11 + y_source) * (y22 + 1 / a.load_ohm) - y12 ** 2)
    s11 = (z_port - a.source_ohm) / (z_port + a.source_ohm)
    s21 = 2 * gain * math.sqrt(a.source_ohm / a.load_ohm)
    return LowResponse(z_in, gain, s11, s21)


LOW_FREE = ("r_in", "c_in", "r_bypass", "c_bypass", "g_tank", "c_tank", "l_tank", "c_b")
LOW_FLOORS = {"r_in": 0.1}
LOW_MISFIT_LIMIT = 0.05
LOW_ROUNDS = 300


def fit_low(two_port, start):
    """The low-gain card that fits the two-port best, l_in and c_a held at start's values.

    Every other element is free, in logarithms so that none turns negative, and the misfit of Y11, Y12 and Y22
    is taken relative to |Y12|, the weakest of the three.
    """
    freq, y11 = _checked(two_port.freq, two_port.y11, "low-gain Y11")
    _, y12 = _checked(freq, two_port.y12, "low-gain Y12")
    _, y22 = _checked(freq, two_port.y22, "low-gain Y22")
    if not all(getattr(start, name) > LOW_FLOORS.get(name, 0) for name in LOW_FREE + ("c_a",)) or start.l_in < 0:
        raise ModelError("the starting low-gain card needs every element positive")
    scale = np.abs(y12)
    if not np.all(scale > 0):
        raise ModelError("the low-gain two-port passes nothing from RFIN to RFOUT at some frequency")

    # The fit drives r_in to 0 at the fast corners, where the off stack leaves RFIN nearly a pure capacitance, and the
    # model divides by r_in, so r_in stays 0.1 ohm above 0.
    floors = np.array([LOW_FLOORS.get(name, 0.0) for name in LOW_FREE])

    def card(x):
        return start._replace(**{name: float(value) for name, value in zip(LOW_FREE, floors + np.exp(x))})

    def residual(x):
        parts = [(model - measured) / scale for model, measured in zip(low_admittance(card(x), freq), (y11, y12, y22))]
        return np.concatenate([part.real for part in parts] + [part.imag for part in parts])

    # A trial step far from the network overflows, and its residual then counts as no better.
    with np.errstate(all="ignore"):
        x = _least_squares(residual, np.log([getattr(start, name) for name in LOW_FREE] - floors))
        misfit = float(np.sqrt(np.mean(residual(x) ** 2)))
    if not misfit <= LOW_MISFIT_LIMIT:
        raise ModelError(f"the low-gain two-port does not fit the bypass and tank (misfit {misfit:.3g} of |Y12|)")
    return card(x)


def _least_squares(residual, x):
    # Levenberg-Marquardt with a forward-difference Jacobian
    damping = 1e-2
    r = residual(x)
    cost = float(r @ r)
    for _ in range(LOW_ROUNDS):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            step = np.zeros_like(x)
            step[index] = 1e-6
            jacobian[:, index] = (residual(x + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        diagonal = np.diag(normal) + 1e-9 * np.max(np.diag(normal))
        while True:
            trial = x + np.linalg.lstsq(normal + damping * np.diag(diagonal), -gradient, rcond=None)[0]
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e9:
                return x
        x, r, damping = trial, trial_r, max(damping / 3, 1e-9)
        settled = cost - trial_cost < 1e-12 * cost
        cost = trial_cost
        if settled:
            break
    return x
