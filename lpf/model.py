"""Model of the filter and its tuning loop, built from block figures taken at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from lpf import ladder, measure

# TUNING LOOP
CLOCK_HZ = 16e6
WINDOW_S = 8 / CLOCK_HZ                   # hold low from edge 4 to edge 12
VREF = 0.35
BITS = 5
CODES = range(2 ** BITS)
REPLICA_FIXED_UNITS = 16
FILTER_FIXED_UNITS = 16.5
NOMINAL_UNITS = 32                        # C_nom in units of C_nom / 32

# LADDER
TARGET_HZ = ladder.CUTOFF_HZ
Q_AT_HZ = 1.0e6
DRIVE = (-1, 0, 1, 2)                     # state that drives each integrator through its reference resistor
RESPONSE_HZ = np.logspace(4, np.log10(2.5e6), 401)


class ModelError(ValueError):
    pass


def _figure(value, name, low=None, high=None):
    """A block figure as a float, checked for a number within its physical range."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if low is not None and number <= low or high is not None and number >= high:
        raise ModelError(f"{name} = {number:g} lies outside ({low}, {high})")
    return number


# BLOCK FIGURES

@dataclass(frozen=True)
class Integrator:
    """One integrator in its ladder slot at one code.

    unity_hz is the frequency where the gain from the slot's reference resistor
    is one, q is Im(1/H) / Re(1/H) at 1 MHz (positive for loss, negative for
    excess phase), and ota_gain is the OTA's DC gain.
    """
    unity_hz: float
    q: float
    ota_gain: float

    def __post_init__(self):
        _figure(self.unity_hz, "unity_hz", 1e5, 1e8)
        _figure(self.q, "q")
        if abs(self.q) < 1:
            raise ModelError(f"an integrator Q of {self.q:g} is no integrator")
        _figure(self.ota_gain, "ota_gain", 1, None)


@dataclass(frozen=True)
class Replica:
    """Equivalent ramp time of each code: the window scaled by the reference over the held ramp.

    It is the time a straight ramp through the held voltage would take to reach
    the comparator's reference, so the window over it is the held ramp in units
    of the reference.
    """
    ramp_s: tuple

    def __post_init__(self):
        if len(self.ramp_s) != len(CODES):
            raise ModelError(f"{len(self.ramp_s)} ramp times for {len(CODES)} codes")
        for code, time in enumerate(self.ramp_s):
            _figure(time, f"ramp time of code {code}", 1e-8, 1e-5)


@dataclass(frozen=True)
class Blocks:
    """Every figure of one corner: integrators[slot][code], the replica and the comparator offset."""
    integrators: tuple
    replica: Replica
    offset_v: float

    def __post_init__(self):
        if len(self.integrators) != 4 or any(len(slot) != len(CODES) for slot in self.integrators):
            raise ModelError("integrator figures must cover four slots and every code")
        _figure(self.offset_v, "comparator offset", -0.05, 0.05)


# CALIBRATION

def ramp_above(code, replica, offset_v=0.0):
    """Comparator decision on the held ramp, which stands at VREF * WINDOW_S / t_code, against vref plus the offset."""
    return VREF * WINDOW_S / replica.ramp_s[code] > VREF + offset_v


def search(decide):
    """Successive approximation from the MSB: a trial bit stays set while decide(code) is true."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if decide(trial):
            code = trial
    return code


def calibrated_code(replica, offset_v=0.0):
    return search(lambda code: ramp_above(code, replica, offset_v))


def ideal_replica(rc_ratio):
    """Replica of a process whose RC is rc_ratio times nominal: t_code = rc_ratio T (16 + code) / 32."""
    rc_ratio = _figure(rc_ratio, "rc_ratio", 0, None)
    return Replica(tuple(rc_ratio * WINDOW_S * (REPLICA_FIXED_UNITS + code) / NOMINAL_UNITS for code in CODES))


def ideal_cutoffs(rc_ratio):
    """Filter cutoff per code for the same process: f = 1 MHz * 32 / (rc_ratio (16.5 + code))."""
    rc_ratio = _figure(rc_ratio, "rc_ratio", 0, None)
    return {code: TARGET_HZ * NOMINAL_UNITS / (rc_ratio * (FILTER_FIXED_UNITS + code)) for code in CODES}


def threshold_ratios():
    """The RC ratio at which the trial of each code from 1 to 31 meets the window exactly."""
    return {code: NOMINAL_UNITS / (REPLICA_FIXED_UNITS + code) for code in CODES if code}


# LADDER

def scaled_matrices():
    """Prototype state matrices with the swing scaling that sets the ladder's resistors."""
    a, b = ladder.state_matrices()
    scale = ladder.swing_scale()
    return a * scale[:, None] / scale[None, :], b * scale


def coupling_ratios():
    """Each resistor's conductance against its integrator's reference resistor, signed.

    Row k holds the states' ratios and the last column the input's; every
    integrator of one slot is predistorted alike, so the ratios are the
    prototype's.
    """
    a, b = scaled_matrices()
    ratios = np.zeros((4, 5))
    for k, drive in enumerate(DRIVE):
        reference = b[k] if drive < 0 else a[k, drive]
        ratios[k, :4] = a[k] / reference
        ratios[k, 4] = b[k] / reference
    return ratios


def total_over_reference():
    """Conductance at each virtual ground against the reference resistor's, G_total / G_d."""
    return np.abs(coupling_ratios()).sum(axis=1)


def integrator_admittance(s, integrator, total_ratio):
    """1 / T(s) = s / w_u + s^2 k2 + G_total / (G_d A0).

    The s^2 term is the OTA's finite bandwidth; k2 is set so that the Q at
    1 MHz is the measured one: Q = (w / w_u) / (G_total / (G_d A0) - w^2 k2).
    """
    omega_u = 2 * np.pi * integrator.unity_hz
    omega_q = 2 * np.pi * Q_AT_HZ
    loss = total_ratio / integrator.ota_gain
    k2 = (loss - omega_q / (omega_u * integrator.q)) / omega_q ** 2
    return s / omega_u + s ** 2 * k2 + loss


def response_db(integrators, freq_hz=RESPONSE_HZ):
    """Magnitude of the leapfrog ladder: x_k = T_k(s) (sum_j r_kj x_j + r_k,in u), output x_4."""
    ratios = coupling_ratios()
    totals = total_over_reference()
    gain = []
    for f in np.asarray(freq_hz, dtype=float):
        s = 2j * np.pi * f
        admittance = np.diag([integrator_admittance(s, integrator, total)
                              for integrator, total in zip(integrators, totals)])
        states = np.linalg.solve(admittance - ratios[:, :4], ratios[:, 4])
        gain.append(20 * np.log10(abs(states[3])))
    return np.array(gain)


def ideal_integrators(rc_ratio=1.0):
    """Lossless integrators of the ideal ladder, w_u = w_p a_k,drive / rc_ratio."""
    a, b = scaled_matrices()
    unity = [(b[k] if drive < 0 else a[k, drive]) / (2 * np.pi * rc_ratio) for k, drive in enumerate(DRIVE)]
    return tuple(Integrator(unity_hz=u, q=1e15, ota_gain=1e15) for u in unity)


def cutoff_hz(integrators, freq_hz=RESPONSE_HZ):
    return measure.cutoff_below_peak(freq_hz, response_db(integrators, freq_hz))


def code_cutoffs(blocks):
    """Cutoff of the modelled ladder at every code."""
    return {code: cutoff_hz([slot[code] for slot in blocks.integrators]) for code in CODES}


# WHOLE FILTER

@dataclass(frozen=True)
class Prediction:
    code: int
    nearest_code: int
    cutoff_hz: float
    cutoffs: dict


def predict(blocks):
    """Calibrated code, the code nearest 1.00 MHz and the cutoff the loop leaves."""
    cutoffs = code_cutoffs(blocks)
    code = calibrated_code(blocks.replica, blocks.offset_v)
    return Prediction(code=code, nearest_code=measure.nearest_code(cutoffs, TARGET_HZ),
                      cutoff_hz=cutoffs[code], cutoffs=cutoffs)


# RECORDS

def to_record(blocks):
    return {
        "integrators": [[vars(integrator) for integrator in slot] for slot in blocks.integrators],
        "ramp_s": list(blocks.replica.ramp_s),
        "offset_v": blocks.offset_v,
    }


def from_record(record):
    """Blocks from a record of block figures; a missing or garbled figure raises ModelError."""
    try:
        integrators = tuple(tuple(Integrator(**figures) for figures in slot) for slot in record["integrators"])
        return Blocks(integrators=integrators, replica=Replica(tuple(record["ramp_s"])),
                      offset_v=record["offset_v"])
    except (KeyError, TypeError) as failure:
        raise ModelError(f"block record is incomplete: {failure}") from None
