"""Leapfrog synthesis of the 0.5 dB, fourth-order Chebyshev ladder with equal integrating capacitors."""

import sys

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
# Every ladder resistor and Rref is a series chain of one unit segment, the rest
# taken by one shorter segment of the same width, so every resistor carries
# nearly the same share of contact heads. The kit passes w + 6 nm to its r3_cmc
# model, which adds its own 6 nm (xw), and the model's nominal temperature is
# 27 C.
SHEET_OHM = 260.0
HEAD_OHM_M = 35e-6                        # one contact head's resistance times width
WIDTH_M = 1e-6
WIDTH_OFFSET_M = 12e-9
BODY_TC = (170e-6, 0.4e-6)                # per K and per K2
HEAD_TC = -950e-6                         # per K
MODEL_TNOM_C = 27.0
SEGMENT_UM = 12.0
SHORTEST_UM = 0.5                         # the kit's shortest rppd
GRID_UM = 0.005

# RREF
# Rref sets the ramp current vref / Rref, so that the 500 ns window spans C_nom
# at the ladder's common predistortion.
WINDOW_S = 500e-9
RREF_OHM = WINDOW_S / C_NOM * PREDISTORTION[0]

# ARRAY PORTS
# The input, each integrator's virtual ground and output (its state), and Rref.
STATE_NETS = ("v1", "i2", "v3", "out")
PORTS = ("inp", "inn", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n", "g4p", "g4n",
         "v1p", "v1n", "i2p", "i2n", "v3p", "v3n", "outp", "outn", "rref", "vss")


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


def segment_ohms(length_um, width=WIDTH_M, temp_c=25.0, sheet=SHEET_OHM):
    """One rppd segment with its two contact heads, as the kit's model gives it."""
    dt = temp_c - MODEL_TNOM_C
    body = sheet * length_um * 1e-6 / (width + WIDTH_OFFSET_M) * (1 + BODY_TC[0] * dt + BODY_TC[1] * dt ** 2)
    return body + 2 * HEAD_OHM_M / width * (1 + HEAD_TC * dt)


def rppd_ohms(length_um, width=WIDTH_M, temp_c=25.0, sheet=SHEET_OHM):
    """A resistor of one segment, or a series chain given by its segments' lengths."""
    return sum(segment_ohms(length, width, temp_c, sheet) for length in np.atleast_1d(length_um))


def chain_um(ohms):
    """Segment lengths of the chain that is ohms at typical, 25 C: unit segments, then the remainder."""
    unit = segment_ohms(SEGMENT_UM)
    count = int(ohms // unit)
    per_um = segment_ohms(1.0) - segment_ohms(0.0)
    length = round((ohms - count * unit - segment_ohms(0.0)) / per_um / GRID_UM) * GRID_UM
    if not SHORTEST_UM <= length < SEGMENT_UM:
        raise ValueError(f"{ohms:.0f} ohm leaves a remainder of {length:.3f} um")
    return (SEGMENT_UM,) * count + (round(length, 3),)


def ladder_resistors():
    """Each resistor pair as (name, (k, j), p ends, n ends); a crossed pair is the ladder's negative sign."""
    a, _ = state_matrices()
    pairs = []
    for k, j in sorted(coupling_ohms()):
        source = "in" if j < 0 else STATE_NETS[j]
        name = f"rin{k + 1}" if j < 0 else f"r{k + 1}{j + 1}"
        crossed = j >= 0 and a[k, j] < 0
        target = ("n", "p") if crossed else ("p", "n")
        pairs.append((name, (k, j), (f"{source}p", f"g{k + 1}{target[0]}"), (f"{source}n", f"g{k + 1}{target[1]}")))
    return pairs


def chain_lines(name, first, last, lengths):
    nodes = [first] + [f"{name}_{i}" for i in range(1, len(lengths))] + [last]
    return [f"x{name}_{i} {nodes[i]} {nodes[i + 1]} vss rppd w=1u l={length:g}u b=0 m=1"
            for i, length in enumerate(lengths)]


def netlist():
    ohms = coupling_ohms()
    lines = ["* Written by python3 -m lpf.ladder spice/ladder.spice from lpf/ladder.py; do not edit.",
             f".subckt ladder {' '.join(PORTS)}", "", "* LADDER RESISTORS"]
    for name, key, p_ends, n_ends in ladder_resistors():
        lengths = chain_um(ohms[key])
        lines += chain_lines(f"{name}p", *p_ends, lengths) + chain_lines(f"{name}n", *n_ends, lengths) + [""]
    lines += ["* RREF"] + chain_lines("rref", "rref", "vss", chain_um(RREF_OHM))
    return "\n".join(lines + [".ends ladder", ""])


if __name__ == "__main__":
    if len(sys.argv) > 1:
        with open(sys.argv[1], "w") as handle:
            handle.write(netlist())
    else:
        ohms = coupling_ohms()
        rows = [(name, ohms[key]) for name, key, _, _ in ladder_resistors()] + [("rref", RREF_OHM)]
        for name, target in rows:
            lengths = chain_um(target)
            print(f"{name:5s} {target / 1e3:7.3f} kOhm  {len(lengths) - 1:2d} x {SEGMENT_UM:g} um + {lengths[-1]:6.3f} um")
