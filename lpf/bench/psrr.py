"""Differential supply rejection at 100 kHz, at the code nearest 1.00 MHz."""

from lpf import measure, spice
from lpf.bench import common

AT_HZ = 100e3


def run():
    _, _, folder, vdd = spice.environment()
    nearest, responses = common.search_nearest_code(folder, vdd)

    deck = common.deck_head("supply to differential output", "filter") + common.filter_bench(vdd) + f"""
.control
set num_threads=1
{common.code_alters(nearest, vdd)}
alter vinp ac = 0
alter vinn ac = 0
alter vdd_src ac = 1
ac {common.AC_POINTS}
wrdata supply.txt db(v(outp)-v(outn))
.endc
.end
"""
    spice.run(deck, folder, "psrr")
    freq, (supply_db,) = spice.read_table(folder / "supply.txt", 1)
    signal_db = measure.gain_at(*responses[nearest], AT_HZ)
    common.report(code=nearest, psrr_dm_100khz_db=signal_db - measure.gain_at(freq, supply_db, AT_HZ))


if __name__ == "__main__":
    common.main(run)
