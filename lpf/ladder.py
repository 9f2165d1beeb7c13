"""Leapfrog synthesis of the 0.5 dB, fourth-order Chebyshev ladder with equal integrating capacitors."""

import numpy as np

# PROTOTYPE
# Doubly terminated 0.5 dB Chebyshev, n = 4, normalised to the ripple edge.
C1, L2, C3, L4 = 1.6703, 1.1926, 2.3661, 0.8419
SOURCE_OHM = 1.0
LOAD_OHM = 1 / 1.9841

CUTOFF_HZ = 1.00e6
EDGE_OVER_CUTOFF = 1 / 1.093              # ripple edge against the -3 dB point below the peak
OMEGA_P = 2 * np.pi * CUTOFF_HZ * EDGE_OVER_CUTOFF
C_NOM = 8e-12
UNIT_CAP = C_NOM / 32

# Time constants against the ideal ladder, from the filter AC at typical. INT2
# and INT3 are 0.64 % short for the OTA's finite bandwidth, and every integrator
# a further 1.23 % short for what the extracted cell adds (wiring capacitance and
# the bandwidth it costs the OTA), which the replica bank cannot see.
PREDISTORTION = (0.9877, 0.9814, 0.9814, 0.9877)

# RPPD
SHEET_OHM = 260.0
CONTACT_OHM_M = 70e-6                     # head resistance times width
WIDTH_M = 1e-6


def state_matrices(omega=OMEGA_P):
    """State-space form of the prototype: x = [V1, I2, V3, I4], input at the source."""
    g = np.array([C1, L2, C3, L4])
    a = np.array([
        [-1 / SOURCE_OHM, -1, 0, 0],
        [1, 0, -1, 0],
        [0, 1, 0, -1],
        [0, 0, 1, -LOAD_OHM],
    ]) / g[:, None] * omega
    b = np.array([1 / SOURCE_OHM, 0, 0, 0]) / g * omega
    return a, b


def response(freq_hz, a, b):
    s = 2j * np.pi * np.asarray(freq_hz)
    eye = np.eye(len(b))
    return np.array([np.linalg.solve(sk * eye - a, b) for sk in s])


def swing_scale(freq_hz=np.logspace(4, 7, 3001)):
    """Per-state scale for 0 dB at the output and equal peak swing at every integrator."""
    a, b = state_matrices()
    states = np.abs(response(freq_hz, a, b))
    output_dc = states[0, 3]
    peaks = states.max(axis=0) / output_dc
    return peaks[3] / peaks / output_dc


def coupling_ohms(scale=None, c=C_NOM, omega=OMEGA_P, predistortion=PREDISTORTION):
    """Resistor from state j into integrator k, as a dict {(k, j): ohms}; j = -1 is the input.

    A scaled state x'_k = s_k x_k turns the conductance c * a_kj into c * a_kj * s_k / s_j.
    """
    a, b = state_matrices(omega)
    scale = swing_scale() if scale is None else scale
    ohms = {}
    for k in range(4):
        if b[k]:
            ohms[(k, -1)] = predistortion[k] / (c * b[k] * scale[k])
        for j in range(4):
            if a[k, j]:
                ohms[(k, j)] = predistortion[k] / (c * abs(a[k, j]) * scale[k] / scale[j])
    return ohms


def rppd_length_um(ohms, width=WIDTH_M):
    return (ohms - CONTACT_OHM_M / width) * (width + 6e-9) / SHEET_OHM * 1e6


def rppd_ohms(length_um, width=WIDTH_M):
    return CONTACT_OHM_M / width + SHEET_OHM * length_um * 1e-6 / (width + 6e-9)


if __name__ == "__main__":
    for (k, j), r in sorted(coupling_ohms().items()):
        source = "in" if j < 0 else f"INT{j + 1}"
        print(f"INT{k + 1} <- {source:5s} {r / 1e3:7.2f} kOhm  l = {rppd_length_um(r):7.2f} um")
