"""The model built from block runs at one corner, against the transistor filter's AC at the calibrated code."""

import json

import numpy as np

from lpf import measure, model, spice
from lpf.bench import common

OUTPUTS = ("v1", "i2", "v3", "out")
DRIVES = ("in", "v1", "i2", "v3")           # state that feeds each slot through its reference resistor
LADDER_PORTS = ("inp", "inn", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n", "g4p", "g4n",
                "v1p", "v1n", "i2p", "i2n", "v3p", "v3n", "outp", "outn", "rref")
STEP_US = 16 * common.CLOCK_NS * 1e-3       # one code a search step
FRONT_START_US = 2.0                        # bias and ramp amplifier settled
START_CODES = (1, 9, 16, 24)                # ramp start shown 20 ns after the ramp reset's release
COMPARE_HZ = (10e3, 2e6)


# INTEGRATOR SLOTS

def slot_fixture(slot):
    """Integrator of one slot between two copies of the ladder array, every other node of each held at the common mode.

    The input copy brings the resistors into the slot's virtual grounds, with
    the drive resistor fed from its own source, and the output copy the
    resistors that load its outputs. A resistor from the slot's output back
    into its own input (the loss of INT1 and INT4) thus appears once at each
    end, and the model closes that loop.
    """
    k = slot + 1
    sides = {
        "in": {f"g{k}p": f"s{k}_gp", f"g{k}n": f"s{k}_gn",
               f"{DRIVES[slot]}p": f"s{k}_dp", f"{DRIVES[slot]}n": f"s{k}_dn"},
        "out": {f"{OUTPUTS[slot]}p": f"s{k}_op", f"{OUTPUTS[slot]}n": f"s{k}_on"},
    }
    lines = [f"xint{k} s{k}_gp s{k}_gn s{k}_op s{k}_on s{k}_op s{k}_on s{k}_sense s{k}_sense vref ib{k} b0 b1 b2 b3 b4 vdd 0 integrator"]
    for side, nodes in sides.items():
        ports = [nodes.get(port, "common") for port in LADDER_PORTS[:-1]] + [f"s{k}_{side}_rref"]
        lines.append(f"xladder{k}_{side} " + " ".join(ports) + " 0 ladder")
    for node in (f"s{k}_gp", f"s{k}_gn"):
        lines.append(f"cw_{node} {node} 0 20f")
    for node in (f"s{k}_op", f"s{k}_on"):
        lines.append(f"cw_{node} {node} 0 40f")
    if slot == 3:
        lines += [f"cloadp s{k}_op 0 1p", f"cloadn s{k}_on 0 1p", f"rload s{k}_op s{k}_on 100k"]
    if slot == 0:
        lines += ["vd1p in_p 0 dc 0.35 ac 0.5", "vd1n in_n 0 dc 0.35 ac -0.5",
                  f"rd1p in_p s{k}_dp 100", f"rd1n in_n s{k}_dn 100"]
    else:
        lines += [f"vd{k}p s{k}_dp 0 dc 0.35 ac 0.5", f"vd{k}n s{k}_dn 0 dc 0.35 ac -0.5"]
    return lines


def integrator_figures(folder, vdd):
    """Unity-gain frequency, Q at 1 MHz and OTA gain of every slot at every code."""
    lines = [
        common.deck_head("integrators in their ladder slots over codes"),
        *common.supply_and_reference(vdd),
        "vcommon common 0 dc 0.35",
        "xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias",
        "vramp_load vdd ibramp dc 0",
    ]
    for bit in range(5):
        lines += [f"vb{bit} b{bit}_src 0 dc 0", f"rb{bit} b{bit}_src b{bit} 100"]
    for slot in range(4):
        lines += slot_fixture(slot)
    nodes = [f"s{k}_{node}{side}" for k in range(1, 5) for node in ("g", "o") for side in "pn"]
    lines.append(".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.6 " + " ".join(f"v({n})=0.35" for n in nodes))
    outputs = " ".join(f"v(s{k}_op)-v(s{k}_on)" for k in range(1, 5))
    lines += [".control", "set num_threads=1"]
    for code in model.CODES:
        lines += [common.code_alters(code, vdd), "ac dec 1 10 1meg",
                  f"wrdata slots_{code}.txt {outputs}", "destroy all"]
    lines += [".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "slots")

    totals = model.total_over_reference()
    figures = [[None] * len(model.CODES) for _ in range(4)]
    for code in model.CODES:
        freq, columns = read_complex(folder / f"slots_{code}.txt", 4)
        for slot, response in enumerate(columns):
            figures[slot][code] = slot_integrator(freq, response, totals[slot], f"slot {slot + 1} code {code}")
    return tuple(tuple(slot) for slot in figures)


def read_complex(path, columns):
    """A wrdata file of complex vectors: frequency, then real and imaginary parts of each."""
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, expected {3 * columns}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def slot_integrator(freq, response, total_ratio, where):
    """Block figures from H at the lowest frequency and at 1 MHz, with 1 / H = j w / w_u + ..."""
    at_q = int(np.argmin(np.abs(freq - model.Q_AT_HZ)))
    if abs(freq[at_q] / model.Q_AT_HZ - 1) > 1e-3 or freq[0] > 100:
        raise spice.SimulationError(f"{where}: the sweep misses 1 MHz or starts above 100 Hz")
    admittance = 1 / response[at_q]
    if admittance.imag <= 0:
        raise spice.SimulationError(f"{where}: the integrator's sign is inverted")
    return model.Integrator(
        unity_hz=freq[at_q] / admittance.imag,
        q=admittance.imag / admittance.real,
        ota_gain=abs(response[0]) * total_ratio,
    )


# REPLICA RAMP

def sequence_source(name, vdd, high, low_from, low_to):
    """A line of the search step through its kit buffer: high except from clock low_from to low_to, or the reverse."""
    clock = common.CLOCK_NS * 1e-3
    first, second = (vdd, 0) if high else (0, vdd)
    delay = FRONT_START_US + low_from * clock
    width = (low_to - low_from) * clock - 0.001
    return [f"v{name} {name}_src 0 pulse({first} {second} {delay:.4f}u 1n 1n {width:.4f}u {STEP_US:.4f}u)",
            f"xbuf_{name} {name} {name}_src vdd 0 sg13g2_buf_2",
            f"cw_{name} {name} 0 40f"]


def code_sources(vdd):
    """Binary count of the code, one code a search step, each bit through a kit buffer onto the banks' load."""
    lines = []
    for bit in range(5):
        width = 2 ** bit * STEP_US
        lines += [f"vb{bit} b{bit}_src 0 pulse(0 {vdd} {FRONT_START_US + width:.4f}u 1n 1n {width - 0.001:.4f}u {2 * width:.4f}u)",
                  f"xbuf_b{bit} b{bit} b{bit}_src vdd 0 sg13g2_buf_2",
                  f"cload{bit} b{bit} 0 {common.CODE_LOADS_F[bit]:g}"]
    return lines


def held_ramps(folder, vdd):
    """Held ramp against the comparator's reference at every code, the search step's sequence repeated.

    Each code gets one step: plate reset until clock 2, ramp reset until
    clock 3, integration from clock 4 to clock 12, strobe from clock 13. The
    equivalent ramp time is the window scaled by reference over held voltage,
    the time a straight ramp through the held voltage takes to the reference.
    """
    stop = FRONT_START_US + len(model.CODES) * STEP_US
    clock = common.CLOCK_NS * 1e-3
    lines = [
        common.deck_head("replica held ramp over codes"),
        *common.supply_and_reference(vdd),
        *common.loop_supports(),
        f"ven en_src 0 dc {vdd}",
        "xbuf_en tune_en en_src vdd 0 sg13g2_buf_2",
        *sequence_source("ramp_rst", vdd, True, 3, 16),
        *sequence_source("plate_rst", vdd, True, 2, 16),
        *sequence_source("hold", vdd, True, 4, 12),
        *sequence_source("strobe", vdd, False, 13, 16),
        "xramp vref ibramp tune_en ramp_rst hold ramp rref cref vdd 0 ramp",
        "xreplica ramp b0 b1 b2 b3 b4 plate_rst 0 replica_bank",
        "xtwin cref b0 b1 b2 b3 b4 plate_rst 0 replica_bank",
        "xcompare ramp cref strobe cmp vdd 0 comparator",
        "cw_ramp ramp 0 60f", "cw_cref cref 0 60f", "cw_cmp cmp 0 20f",
    ] + code_sources(vdd) + [
        ".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.6",
        ".control",
        "set num_threads=1",
        "save v(ramp) v(cref)",
        f"tran 2n {stop:.4f}u",
    ]
    for code in model.CODES:
        at = FRONT_START_US + code * STEP_US + 13 * clock - 0.002
        lines += [f"meas tran held{code} find v(ramp) at={at:.4f}u",
                  f"meas tran cref{code} find v(cref) at={at:.4f}u"]
    for code in START_CODES:
        at = FRONT_START_US + code * STEP_US + 3 * clock + 0.020
        lines.append(f"meas tran start{code} find v(ramp) at={at:.4f}u")
    lines += [".endc", ".end", ""]
    text = spice.run("\n".join(lines), folder, "held")
    held = [spice.measured(text, f"held{code}") for code in model.CODES]
    reference = [spice.measured(text, f"cref{code}") for code in model.CODES]
    if min(held) <= 0:
        raise spice.SimulationError("a held ramp sits at or below zero")
    starts = {code: spice.measured(text, f"start{code}") for code in START_CODES}
    return model.Replica(tuple(model.WINDOW_S * cref / ramp for ramp, cref in zip(held, reference))), starts


# COMPARATOR

def comparator_offset(folder, vdd):
    """Input offset from a slow ramp across vref, up then down, latched at 8 MHz.

    Both inputs sit on equal capacitance, as the held ramp and the reference on
    the replica's twin do in the loop, so the kick moves them alike.
    """
    span, sweep = 4e-3, 4.0
    deck = common.deck_head("comparator offset") + f"""
vdd vdd 0 {vdd}
vrefsrc vref_src 0 0.35
rvref vref_src inn 1k
xdecap inn 0 cap_cmim w=73u l=73u m=1
vramp ramp_src 0 pwl(0 {0.35 - span} 0.5u {0.35 - span} {0.5 + sweep}u {0.35 + span} {0.5 + 2 * sweep}u {0.35 - span})
rramp ramp_src inp 1k
xload inp 0 cap_cmim w=73u l=73u m=1
cw_ramp inp 0 60f
cw_cref inn 0 60f
vclock clock_src 0 pulse(0 {vdd} 0.5625u 1n 1n 61.5n 125n)
xbuf strobe clock_src vdd 0 sg13g2_buf_2
cw_strobe strobe 0 40f
xdut inp inn strobe cmp vdd 0 comparator
cw_cmp cmp 0 20f
.control
set num_threads=1
save v(cmp) v(ramp_src) v(vref_src)
tran 1n {0.5 + 2 * sweep}u
meas tran flip_up when v(cmp)={vdd / 2} rise=1 td=0.6u
meas tran flip_down when v(cmp)={vdd / 2} fall=1 td={0.5 + sweep}u
meas tran ramp_up find v(ramp_src) at=flip_up
meas tran ramp_down find v(ramp_src) at=flip_down
let offset = (ramp_up + ramp_down) / 2 - 0.35
echo "offset = $&offset"
.endc
.end
"""
    return spice.measured(spice.run(deck, folder, "comparator"), "offset")


# TRANSISTOR FILTER

def filter_response(folder, vdd, code):
    freq, gain = common.sweep_codes(folder, [code], vdd, name="filter")[code]
    keep = (freq >= COMPARE_HZ[0] * (1 - 1e-6)) & (freq <= COMPARE_HZ[1] * (1 + 1e-6))
    return freq[keep], gain[keep]


def max_error_db(freq, transistor_db, model_db):
    freq, transistor_db = measure._curve(freq, transistor_db)
    _, model_db = measure._curve(freq, model_db)
    return float(np.max(np.abs(model_db - transistor_db)))


def run():
    _, _, folder, vdd = spice.environment()
    replica, starts = held_ramps(folder, vdd)
    blocks = model.Blocks(
        integrators=integrator_figures(folder, vdd),
        replica=replica,
        offset_v=comparator_offset(folder, vdd),
    )
    prediction = model.predict(blocks)
    loop = common.calibrate(folder, vdd, name="loop", loop_only=True)
    if not loop.done:
        raise spice.SimulationError("done never rose in the transistor loop")
    (folder / "blocks.json").write_text(json.dumps(model.to_record(blocks), indent=1))

    freq, transistor = filter_response(folder, vdd, prediction.code)
    modelled = model.response_db([slot[prediction.code] for slot in blocks.integrators], freq)
    np.savetxt(folder / "comparison.txt", np.column_stack([freq, transistor, modelled]),
               header="frequency_hz transistor_db model_db")
    unity = [slot[prediction.code].unity_hz for slot in blocks.integrators]
    common.report(
        max_error_db=max_error_db(freq, transistor, modelled),
        code=prediction.code,
        nearest_code=prediction.nearest_code,
        code_error_lsb=abs(prediction.code - prediction.nearest_code),
        loop_code=loop.code,
        loop_code_error_lsb=abs(prediction.code - loop.code),
        f3db_mhz=prediction.cutoff_hz / 1e6,
        transistor_f3db_mhz=measure.cutoff_below_peak(freq, transistor) / 1e6,
        ramp_code16_ns=blocks.replica.ramp_s[16] * 1e9,
        held_code16_v=model.VREF * model.WINDOW_S / blocks.replica.ramp_s[16],
        offset_mv=blocks.offset_v * 1e3,
        int2_unity_mhz=unity[1] / 1e6,
        int2_q=blocks.integrators[1][prediction.code].q,
        int2_ota_gain_db=20 * np.log10(blocks.integrators[1][prediction.code].ota_gain),
        **{f"ramp_start_mv_{code}": volts * 1e3 for code, volts in starts.items()},
    )


if __name__ == "__main__":
    common.main(run)
