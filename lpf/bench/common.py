"""Deck pieces shared by the command benches."""

import sys
from dataclasses import dataclass

from lpf import measure, spice

CLOCK_NS = 62.5
RESET_RELEASE_US = 0.53                   # clear of a clock edge
CALIBRATION_CLOCKS = 64 + 5 * 16
CODES = range(32)
AC_POINTS = "dec 200 10k 10meg"


@dataclass
class Calibration:
    code: int
    done: bool
    idd_off_ma: float
    first_strobe_s: float


def deck_head(title, *levels):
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
        spice.project_netlist(*levels),
        "",
    ])


def filter_bench(vdd):
    """The filter with its bias, driven differentially through 100 ohm a side and loaded as specified."""
    lines = [
        f"vdd_src vdd_src 0 dc {vdd} ac 0",
        "rsupply vdd_src vdd 0.05",
        "vrefsrc vref_src 0 dc 0.35",
        "rref vref_src vref 1k",
        "xdecap vref 0 cap_cmim w=73u l=73u m=1",
        "vinp in_p 0 dc 0.35 ac 0.5",
        "vinn in_n 0 dc 0.35 ac -0.5",
        "rinp in_p inp 100",
        "rinn in_n inn 100",
        "xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias",
        "vramp_load vdd ibramp dc 0",
        "xfilter inp inn outp outn vref ib1 ib2 ib3 ib4 b0 b1 b2 b3 b4 vdd 0 filter",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "rload outp outn 100k",
    ]
    for bit in range(5):
        lines += [f"vb{bit} b{bit}_src 0 dc 0", f"rb{bit} b{bit}_src b{bit} 100"]
    return "\n".join(lines) + "\n"


def code_alters(code, vdd):
    return "\n".join(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5))


def sweep_codes(folder, codes, vdd, name="codes"):
    """AC of the filter at each code: {code: (freq, gain_db)}."""
    body = [deck_head("filter response over codes", "integrator", "filter"), filter_bench(vdd), ".control",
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


def cutoffs(responses):
    return {code: measure.cutoff_below_peak(freq, gain) for code, (freq, gain) in responses.items()}


def calibrate(folder, vdd, name="calibrate", supply_wave="", stop_us=None):
    """Transient of the whole circuit from reset release to a held code.

    Every node starts at zero with the supply already up, a power-up that the
    bias start-up and the 64-clock wait must ride out. An operating point would
    leave the comparator latch undecided and, with a wave on the supply, did not
    always converge.
    """
    done_us = RESET_RELEASE_US + CALIBRATION_CLOCKS * CLOCK_NS * 1e-3
    stop_us = stop_us or done_us + 1.0
    read_us = stop_us - 0.05
    deck = deck_head("calibration of the whole circuit", "integrator", "filter", "sar_logic", "lpf_top") + f"""
vsupply vdd_src 0 dc {vdd} {supply_wave}
rsupply vdd_src vdd 0.05
vrefsrc vref_src 0 dc 0.35
rref vref_src vref 1k
vcm cm 0 dc 0.35
rinp cm inp 100
rinn cm inn 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {CLOCK_NS / 2 - 1}n {CLOCK_NS}n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {RESET_RELEASE_US}u 0 {RESET_RELEASE_US + 0.001}u {vdd})
rrst rst_src rst_n 50
xdut inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd 0 lpf_top
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 100k
.control
set num_threads=1
tran 0.5n {stop_us}u uic
meas tran idd_off avg i(vsupply) from={done_us + 0.3}u to={stop_us}u
meas tran done_v find v(done) at={read_us}u
meas tran strobe_at when v(xdut.strobe)={vdd / 2} rise=1
""" + "\n".join(f"meas tran code{bit}_v find v(code{bit}) at={read_us}u" for bit in range(5)) + """
.endc
.end
"""
    text = spice.run(deck, folder, name)
    levels = [spice.measured(text, f"code{bit}_v") for bit in range(5)]
    return Calibration(
        code=measure.code_from_levels(levels, vdd / 2),
        done=spice.measured(text, "done_v") > vdd / 2,
        idd_off_ma=-spice.measured(text, "idd_off") * 1e3,
        first_strobe_s=spice.measured(text, "strobe_at"),
    )


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
