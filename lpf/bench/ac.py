"""Response at the code nearest 1.00 MHz and its neighbours, output noise, and recovery from saturated outputs."""

import numpy as np

from lpf import measure, spice
from lpf.bench import common

NOISE_BAND = (10e3, 10e6)


def output_noise_uvrms(folder, vdd, code):
    deck = common.deck_head("output noise", "filter", solver="sparse") + common.filter_bench(vdd) + f"""
.options sparse
.control
set num_threads=1
{common.code_alters(code, vdd)}
noise v(outp,outn) vinp dec 25 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot noise2
let total = onoise_total
echo "onoise_total = $&total"
.endc
.end
"""
    return spice.measured(spice.run(deck, folder, "noise"), "onoise_total") * 1e6


def recovery_us(folder, vdd, code):
    """Time for both outputs to return within 20 mV of vref after starting at vdd."""
    deck = common.deck_head("recovery from saturated outputs", "filter") + common.filter_bench(vdd) + f"""
.ic v(outp)={vdd} v(outn)={vdd} v(xfilter.v1p)={vdd} v(xfilter.v1n)={vdd} v(xfilter.i2p)={vdd} v(xfilter.i2n)={vdd} v(xfilter.v3p)={vdd} v(xfilter.v3n)={vdd}
.control
set num_threads=1
{common.code_alters(code, vdd)}
tran 2n 20u
wrdata recovery.txt v(outp) v(outn) v(xfilter.v1p) v(xfilter.i2p) v(xfilter.v3p)
.endc
.end
"""
    spice.run(deck, folder, "recovery")
    time, nodes = spice.read_table(folder / "recovery.txt", 5)
    away = np.zeros_like(time, dtype=bool)
    for node in nodes:
        away |= np.abs(node - 0.35) > 0.02
    if away[-1]:
        raise measure.MeasureError("outputs had not returned to the operating point after 20 us")
    return float(time[np.nonzero(away)[0][-1]] * 1e6) if away.any() else 0.0


def run():
    _, _, folder, vdd = spice.environment()
    nearest, responses = common.search_nearest_code(folder, vdd)
    neighbours = [code for code in (nearest - 1, nearest, nearest + 1) if code in common.CODES]
    missing = [code for code in neighbours if code not in responses]
    if missing:
        responses.update(common.sweep_codes(folder, missing, vdd, name="neighbours"))
    common.report(
        code=nearest,
        atten_2p5mhz_db=min(measure.attenuation_db(*responses[code]) for code in neighbours),
        ripple_pp_db=max(measure.ripple_pp_db(*responses[code]) for code in neighbours),
        noise_uvrms=output_noise_uvrms(folder, vdd, nearest),
        recovery_us=recovery_us(folder, vdd, nearest),
    )


if __name__ == "__main__":
    common.main(run)
