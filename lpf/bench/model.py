"""The model built from block runs at one corner, against the transistor filter's AC at the calibrated code."""

import json
import re

import numpy as np

from lpf import measure, model, spice
from lpf.bench import common

OUTPUTS = ("v1", "i2", "v3", "out")
DRIVE_RESISTORS = ("xrin1", "xr21", "xr32", "xr43")
RAMP_PERIOD_US = 1.5                      # one code a period, ramp released 250 ns in
RAMP_START_US = 1.0
COMPARE_HZ = (10e3, 2e6)
RESISTOR = re.compile(r"^(xr\w+?)([pn])\s+(\S+)\s+(\S+)\s+(.*)$")


# INTEGRATOR SLOTS

def ladder_resistors():
    """The filter's resistor lines as (name, side, from, to, rest)."""
    resistors = []
    for line in (spice.ROOT / "spice" / "filter.spice").read_text().splitlines():
        found = RESISTOR.match(line)
        if found:
            name, side, start, end, rest = found.groups()
            resistors.append((name, side, start, end, re.sub(r"^vss\b", "0", rest)))
    if len(resistors) != 18:
        raise spice.SimulationError(f"expected 18 ladder resistors in filter.spice, found {len(resistors)}")
    return resistors


def slot_fixture(slot):
    """Integrator of one slot with every ladder resistor at its nodes; far ends held at the common mode.

    A resistor from the slot's output back into its own input (the loss of INT1
    and INT4) appears twice, once at each end, and the model closes that loop.
    """
    k = slot + 1
    inputs = {f"g{k}p": f"s{k}_gp", f"g{k}n": f"s{k}_gn"}
    outputs = {f"{OUTPUTS[slot]}p": f"s{k}_op", f"{OUTPUTS[slot]}n": f"s{k}_on"}
    lines = [f"xint{k} s{k}_gp s{k}_gn s{k}_op s{k}_on s{k}_op s{k}_on s{k}_sense s{k}_sense vref ib{k} b0 b1 b2 b3 b4 vdd 0 integrator"]
    for name, side, start, end, rest in ladder_resistors():
        if end in inputs:
            far = f"s{k}_d{side}" if name == DRIVE_RESISTORS[slot] else "common"
            lines.append(f"{name}{side}_in{k} {far} {inputs[end]} {rest}")
        if start in outputs:
            lines.append(f"{name}{side}_out{k} {outputs[start]} common {rest}")
    for node in list(inputs.values()):
        lines.append(f"cw_{node} {node} 0 20f")
    for node in list(outputs.values()):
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

def code_sources(vdd, period_us, start_us):
    """Binary count of the code, one code a period, each bit through 100 ohm."""
    lines = []
    for bit in range(5):
        width = 2 ** bit * period_us
        lines += [f"vb{bit} b{bit}_src 0 pulse(0 {vdd} {start_us + width}u 1n 1n {width - 0.001}u {2 * width}u)",
                  f"rb{bit} b{bit}_src b{bit} 100"]
    return lines


def ramp_times(folder, vdd):
    """Time from the buffered ramp_rst falling to the ramp crossing vref, for every code in one transient."""
    period, start = RAMP_PERIOD_US, RAMP_START_US
    stop = start + len(model.CODES) * period
    lines = [
        common.deck_head("replica ramp time over codes"),
        *common.supply_and_reference(vdd),
        "xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias",
        f"ven en_src 0 dc {vdd}",
        f"vrst rst_src 0 pulse({vdd} 0 {start + 0.25}u 1n 1n {period - 0.25 - 0.002}u {period}u)",
        "vstrobe strobe_src 0 dc 0",
        "xbuf_en tune_en en_src vdd 0 sg13g2_buf_2",
        "xbuf_rst ramp_rst rst_src vdd 0 sg13g2_buf_2",
        "xbuf_strobe strobe strobe_src vdd 0 sg13g2_buf_2",
        "xramp vref ibramp tune_en ramp_rst ramp vdd 0 ramp",
        "xreplica ramp b0 b1 b2 b3 b4 0 replica_bank",
        "xcompare ramp vref strobe cmp vdd 0 comparator",
        "cw_ramp ramp 0 60f",
        "cw_rst ramp_rst 0 40f",
        "cw_cmp cmp 0 20f",
        "ccode_load0 b0 0 100f", "ccode_load1 b1 0 100f", "ccode_load2 b2 0 100f",
        "ccode_load3 b3 0 100f", "ccode_load4 b4 0 100f",
    ] + code_sources(vdd, period, start) + [
        ".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.6",
        ".control",
        "set num_threads=1",
        "save v(ramp) v(ramp_rst) v(vref)",
        f"tran 1n {stop}u",
    ]
    for code in model.CODES:
        opened = start + code * period
        lines += [f"meas tran release{code} when v(ramp_rst)={vdd / 2} fall=1 td={opened}u",
                  f"meas tran cross{code} when v(ramp)=v(vref) rise=1 td={opened + 0.25}u",
                  f"let ramp{code} = cross{code} - release{code}",
                  f"echo \"ramp{code} = $&ramp{code}\""]
    lines += [".endc", ".end", ""]
    text = spice.run("\n".join(lines), folder, "ramp")
    return model.Replica(tuple(spice.measured(text, f"ramp{code}") for code in model.CODES))


# COMPARATOR

def comparator_offset(folder, vdd):
    """Input offset from a slow ramp across vref, up then down, latched at 8 MHz."""
    span, sweep = 4e-3, 4.0
    deck = common.deck_head("comparator offset") + f"""
vdd vdd 0 {vdd}
vrefsrc vref_src 0 0.35
rref vref_src inn 1k
xdecap inn 0 cap_cmim w=73u l=73u m=1
vramp ramp_src 0 pwl(0 {0.35 - span} 0.5u {0.35 - span} {0.5 + sweep}u {0.35 + span} {0.5 + 2 * sweep}u {0.35 - span})
rramp ramp_src inp 1k
xload inp 0 cap_cmim w=73u l=73u m=1
cw_ramp inp 0 60f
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
    blocks = model.Blocks(
        integrators=integrator_figures(folder, vdd),
        replica=ramp_times(folder, vdd),
        offset_v=comparator_offset(folder, vdd),
    )
    prediction = model.predict(blocks)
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
        f3db_mhz=prediction.cutoff_hz / 1e6,
        transistor_f3db_mhz=measure.cutoff_below_peak(freq, transistor) / 1e6,
        ramp_code16_ns=blocks.replica.ramp_s[16] * 1e9,
        offset_mv=blocks.offset_v * 1e3,
        int2_unity_mhz=unity[1] / 1e6,
        int2_q=blocks.integrators[1][prediction.code].q,
        int2_ota_gain_db=20 * np.log10(blocks.integrators[1][prediction.code].ota_gain),
    )


if __name__ == "__main__":
    common.main(run)
