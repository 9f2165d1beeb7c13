"""Deck pieces shared by the command benches."""

import sys
from dataclasses import dataclass

from lpf import measure, model, spice

CLOCK_NS = 62.5
RESET_RELEASE_US = 0.53                   # clear of a clock edge
CALIBRATION_CLOCKS = 64 + 5 * 16
CODES = range(32)
AC_POINTS = "dec 50 10k 10meg"
TONE_V = 0.05                             # each tone, each side
SETTLE_US = 2.5                           # tone error under 0.1 % of the cutoff
REFERENCE_OHMS = 1e3                      # vref source, 0 to 1 kOhm in the datasheet
STEPS = 5


@dataclass
class Calibration:
    code: int
    done: bool
    idd_off_ma: float
    first_strobe_s: float
    held_v: tuple = ()                    # ramp just before each strobe
    reference_v: tuple = ()               # comparator reference at the same instants
    output: tuple = None                  # time and differential output, with tones
    window_s: tuple = None


def deck_head(title, *levels, solver="klu"):
    """Title, models, cells and the project's levels of a deck.

    KLU solves the extracted filter about 60 times faster than the sparse
    solver, with the same waveforms, but gives wrong .noise results, so a
    noise deck asks for solver="sparse".
    """
    header, netlist, folder, _ = spice.environment()

    # d_cosim opens its sim_args lowercased and unexpanded, so $ROOT is reached
    # through a link of that name in the run folder.
    link = folder / "$root"
    if not link.is_symlink():
        link.symlink_to(spice.ROOT)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".options {solver}",
        spice.project_netlist(*levels),
        "",
    ])


def supply_and_reference(vdd, reference_ohms=REFERENCE_OHMS):
    """Supply through 50 mOhm and the 0.35 V reference through its source onto its decap, as a list of lines."""
    return [
        f"vdd_src vdd_src 0 dc {vdd} ac 0",
        "rsupply vdd_src vdd 0.05",
        "vrefsrc vref_src 0 dc 0.35",
        f"rvref vref_src vref {reference_ohms}",
        "xdecap vref 0 cap_cmim w=73u l=73u m=1",
    ]


def filter_bench(vdd):
    """The filter with its bias, driven differentially through 100 ohm a side and loaded as specified."""
    lines = supply_and_reference(vdd) + [
        "vinp in_p 0 dc 0.35 ac 0.5",
        "vinn in_n 0 dc 0.35 ac -0.5",
        "rinp in_p inp 100",
        "rinn in_n inn 100",
        "xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias",
        "vramp_load vdd ibramp dc 0",
        "xfilter inp inn outp outn vref ib1 ib2 ib3 ib4 b0 b1 b2 b3 b4 rref vdd 0 filter",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "rload outp outn 100k",
    ]
    for bit in range(5):
        lines += [f"vb{bit} b{bit}_src 0 dc 0", f"rb{bit} b{bit}_src b{bit} 100"]

    # Newton from zero needs gmin stepping, about 40 s for each operating point
    # of the extracted filter. The bias nodes are started on the side of the
    # running state and the ladder nodes at the common mode.
    ladder = [f"xfilter.{node}{side}" for node in ("g1", "g2", "g3", "g4", "v1", "i2", "v3") for side in "pn"]
    lines.append(".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.6 "
                 + " ".join(f"v({node})=0.35" for node in ladder + ["outp", "outn"]))
    return "\n".join(lines) + "\n"


def code_alters(code, vdd):
    return "\n".join(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5))


def sweep_codes(folder, codes, vdd, name="codes"):
    """AC of the filter at each code: {code: (freq, gain_db)}."""
    body = [deck_head("filter response over codes", "filter"), filter_bench(vdd), ".control",
            "set num_threads=1"]
    for code in codes:
        body += [code_alters(code, vdd), f"ac {AC_POINTS}",
                 f"wrdata {name}_{code}.txt db(v(outp)-v(outn))", "destroy all"]
    body += [".endc", ".end", ""]
    spice.run("\n".join(body), folder, name)
    responses = {}
    for code in codes:
        freq, (gain,) = spice.read_table(folder / f"{name}_{code}.txt", 1)
        responses[code] = (freq, gain)
    return responses


def search_nearest_code(folder, vdd, target_hz=1.0e6):
    """Code nearest the target cutoff, with the responses it swept: (code, {code: (freq, gain_db)}).

    The cutoff goes as 1 / (16.5 + code), so a sweep at mid-scale predicts the
    code, and a walk from there finds the pair of codes on either side of the
    target. That takes three or four sweeps, where bisection took six or seven.
    """
    responses = {}

    def cutoff(code):
        if code not in responses:
            responses.update(sweep_codes(folder, [code], vdd, name=f"search_{code}"))
        return measure.cutoff_below_peak(*responses[code])

    middle = 16
    units = model.FILTER_FIXED_UNITS
    guess = round((units + middle) * cutoff(middle) / target_hz - units)
    code = min(max(guess, min(CODES)), max(CODES))

    # WALK TO THE TARGET
    # low keeps a cutoff at or above the target, low + 1 falls below it.
    if cutoff(code) >= target_hz:
        while code < max(CODES) and cutoff(code + 1) >= target_hz:
            code += 1
        if code == max(CODES):
            return code, responses
        low = code
    else:
        while code > min(CODES) and cutoff(code - 1) < target_hz:
            code -= 1
        if code == min(CODES):
            return code, responses
        low = code - 1
    return measure.nearest_code({low: cutoff(low), low + 1: cutoff(low + 1)}, target_hz), responses


def cutoffs(responses):
    return {code: measure.cutoff_below_peak(freq, gain) for code, (freq, gain) in responses.items()}


def input_sources(tones_hz):
    """Differential tones in series on the 0.35 V common mode, through 100 ohm a side into inp and inn."""
    lines = ["vcm cm 0 dc 0.35"]
    for side, sign in (("p", 1), ("n", -1)):
        node = "cm"
        for index, freq in enumerate(tones_hz):
            lines.append(f"vtone{index}{side} tone{index}_{side} {node} sin(0 {sign * TONE_V:g} {freq:g})")
            node = f"tone{index}_{side}"
        lines.append(f"rin{side} {node} in{side} 100")
    return "\n".join(lines)


# Code lines into the eight banks' switch gates, for a bench of the loop without the filter
CODE_LOADS_F = (0.45e-12, 0.9e-12, 1.8e-12, 3.5e-12, 7e-12)


def loop_supports():
    """The bias with its OTA outputs loaded, and the ladder array for Rref with every filter node at 0.35 V."""
    return [
        "xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias",
        "vib_load vdd ib_load dc 0",
        *(f"rib{k} ib{k} ib_load 1k" for k in range(1, 5)),
        "xladder " + " ".join(["common"] * 18) + " rref 0 ladder",
        "vcommon common 0 dc 0.35",
        "cw_rref rref 0 100f",
    ]


def calibrate(folder, vdd, name="calibrate", supply_wave="", power_up_us=0.0, tones_hz=(), window_us=0.0,
              reference_ohms=REFERENCE_OHMS, loop_only=False):
    """Transient of the whole circuit from reset release to a held code.

    Every node starts at zero. With power_up_us the supply and the reference
    ramp up over that time and reset is released at its end, otherwise the
    supply is already up, a power-up that the bias start-up and the 64-clock
    wait must ride out. An operating point would leave the comparator latch
    undecided and, with a wave on the supply, did not always converge.

    With tones the differential output is recorded for a window of window_us
    that opens SETTLE_US after the search ends. With loop_only the filter is
    left out: the bias, the tuning loop and the ladder array that holds Rref
    run alone, with the banks' gate loads on the code lines.

    Steps are at most 2 ns. Clock and supply edges are breakpoints, and the
    truncation-error control shortens the steps at each strobe; against 0.5 ns
    the cutoff moved by 0.005 % and the code not at all, in half the time.
    """
    reset_us = round(max(RESET_RELEASE_US, power_up_us + 0.03), 4)
    done_us = round(reset_us + CALIBRATION_CLOCKS * CLOCK_NS * 1e-3, 4)
    if tones_hz:
        window = (round(done_us + SETTLE_US, 4), round(done_us + SETTLE_US + window_us, 4))
        stop_us = round(window[1] + 0.01, 4)
    else:
        window = None
        stop_us = round(done_us + 1.0, 4)
    done_check_us = window[0] if window else round(stop_us - 0.05, 4)
    read_us = round(stop_us - 0.005, 4)
    if power_up_us:
        supply = f"pwl(0 0 {power_up_us}u {vdd})"
        reference = f"pwl(0 0 {power_up_us}u 0.35)"
    else:
        supply = f"dc {vdd} {supply_wave}"
        reference = "dc 0.35"

    if loop_only:
        loop = "xtuning"
        circuit = deck_head("calibration of the tuning loop", "sar_logic", "tuning") + f"""
xtuning vref ibramp rref clk rst_n done code0 code1 code2 code3 code4 vdd 0 tuning
xdecap vref 0 cap_cmim w=73u l=73u m=1
""" + "\n".join(loop_supports() + [f"cload{bit} code{bit} 0 {load:g}" for bit, load in enumerate(CODE_LOADS_F)]) + "\n"
    else:
        loop = "xdut.xtuning"
        circuit = deck_head("calibration of the whole circuit", "filter", "sar_logic", "tuning", "lpf_top") + f"""
{input_sources(tones_hz)}
xdut inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd 0 lpf_top
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 100k
"""
    probes = f"v({loop}.ramp) v({loop}.cref) v({loop}.strobe) v({loop}.hold)"
    held = []
    for step in range(1, STEPS + 1):
        held += [f"meas tran strobe{step} when v({loop}.strobe)={vdd / 2} rise={step}",
                 f"let before{step} = strobe{step} - 2e-9",
                 f"meas tran held{step} find v({loop}.ramp) at=$&before{step}",
                 f"meas tran cref{step} find v({loop}.cref) at=$&before{step}"]
    deck = circuit + f"""
vsupply vdd_src 0 {supply}
rsupply vdd_src vdd 0.05
vrefsrc vref_src 0 {reference}
rvref vref_src vref {reference_ohms:g}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {CLOCK_NS / 2 - 1}n {CLOCK_NS}n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {reset_us}u 0 {reset_us + 0.001}u {vdd})
rrst rst_src rst_n 50
.control
set num_threads=1
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) vsupply#branch v(vref) v(rst_n) {probes}
tran 2n {stop_us}u uic
meas tran idd_off avg i(vsupply) from={done_us + 0.3}u to={stop_us}u
meas tran done_v find v(done) at={done_check_us}u
""" + "\n".join(held) + f"""
wrdata {name}_sequence.txt v(rst_n) v({loop}.ramp) v(vref) v({loop}.strobe) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v({loop}.hold) v({loop}.cref)
""" + "\n".join(f"meas tran code{bit}_v find v(code{bit}) at={read_us}u" for bit in range(5)) + (
        f"\nwrdata {name}_output.txt v(outp)-v(outn)" if tones_hz else "") + """
.endc
.end
"""
    text = spice.run(deck, folder, name)
    levels = [spice.measured(text, f"code{bit}_v") for bit in range(5)]
    output = spice.read_table(folder / f"{name}_output.txt", 1) if tones_hz else None
    return Calibration(
        code=measure.code_from_levels(levels, vdd / 2),
        done=spice.measured(text, "done_v") > vdd / 2,
        idd_off_ma=-spice.measured(text, "idd_off") * 1e3,
        first_strobe_s=spice.measured(text, "strobe1"),
        held_v=tuple(spice.measured(text, f"held{step}") for step in range(1, STEPS + 1)),
        reference_v=tuple(spice.measured(text, f"cref{step}") for step in range(1, STEPS + 1)),
        output=(output[0], output[1][0]) if output else None,
        window_s=(window[0] * 1e-6, window[1] * 1e-6) if window else None,
    )


def tone_bracket(ratio_db, tone_ratio, start):
    """Pair of neighbouring codes whose AC tone ratios bracket ratio_db, walked from start.

    tone_ratio(code) gives a code's AC ratio; it falls as the code rises while
    the cutoff lies below about 1.2 MHz. A walk that runs off the codes or into
    the passband ripple, where the ratio stops rising, finds no pair.
    """
    low = min(start, max(CODES) - 1)
    while tone_ratio(low) < ratio_db:
        if low == min(CODES) or tone_ratio(low - 1) <= tone_ratio(low):
            raise measure.MeasureError(f"tone ratio {ratio_db:.3f} dB lies above every code's on the rising branch")
        low -= 1
    while tone_ratio(low + 1) > ratio_db:
        low += 1
        if low == max(CODES):
            raise measure.MeasureError(f"tone ratio {ratio_db:.3f} dB lies below code {max(CODES)}'s")
    return low, low + 1


def tuned_figures(folder, vdd, calibration, tone_hz, reference_hz):
    """Code, its error against the nearest code and the whole-circuit cutoff of a finished calibration.

    The cutoff inside lpf_top comes from the calibration's tone ratio, mapped
    through the AC ratio of the two codes on either side of it at the same two
    frequencies. Those are found by a walk from the code on the bus, which
    sweeps a few codes where a sweep of all 32 took as long as the calibration.
    """
    ideal, responses = search_nearest_code(folder, vdd)

    def response(code):
        if code not in responses:
            responses.update(sweep_codes(folder, [code], vdd, name=f"code_{code}"))
        return responses[code]

    def tone_ratio(code):
        return measure.gain_at(*response(code), tone_hz) - measure.gain_at(*response(code), reference_hz)

    time, output = calibration.output
    ratio = measure.tone_ratio_db(time, output, tone_hz, reference_hz, *calibration.window_s)
    bracket = tone_bracket(ratio, tone_ratio, calibration.code)
    cutoff = cutoffs({code: response(code) for code in bracket + (calibration.code,)})
    whole, tone_code = measure.cutoff_from_ratio(ratio, {code: (tone_ratio(code), cutoff[code]) for code in bracket})
    shift = loop_shift_lsb(calibration, cutoffs(responses))
    return {
        "code": calibration.code,
        "ideal_code": ideal,
        "code_error_lsb": abs(calibration.code - ideal),
        "f3db_mhz": whole / 1e6,
        "ac_f3db_mhz": cutoff[calibration.code] / 1e6,
        "tone_code": tone_code,
        "loop_error_lsb": abs(shift),
        "loop_shift_lsb": shift,
    }


def loop_shift_lsb(calibration, cutoff_by_code):
    """Distance of the loop's decision from the filter's rounding point, in LSB.

    The held ramps of the last two steps against the comparator's reference
    place the replica's crossing; the loop rounds correctly where that
    crossing lies half a code above the filter's exact code.
    """
    return replica_crossing(calibration) - (measure.exact_code(cutoff_by_code) + 0.5)


def replica_crossing(calibration):
    trials = measure.last_trials(calibration.code)
    return measure.replica_crossing(*zip(trials, calibration.held_v[-2:]), calibration.reference_v[-1])


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
