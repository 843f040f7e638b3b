"""Sign of the proportional path: the detector forced early and then late, the oscillator's frequency change."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.blocks.osc import fine_thermometer  # noqa: E402
from konquad import measure, spice, waves  # noqa: E402

RUNS = Path("/tmp/konquad-run/propsign")
REFERENCE_PERIOD = 8e-9
FIRST_EDGE = 2e-9
WINDOW = (FIRST_EDGE + REFERENCE_PERIOD / 2 + 1.5e-9, FIRST_EDGE + 1.5 * REFERENCE_PERIOD + 2e-9)
STEP = 5e-12

# a change smaller than this is within the two runs' numerical spread, so it counts as no correction
RESOLUTION_HZ = 20e3


def default_cells():
    names = ["bias_cgm", "dco_core", "dco_coarse", "dco_fine", "dco_prop", "div2_scl", "refbuf", "bbpd"]
    return spice.cell_netlists(names) + [spice.stdcells()]


def deck(cells, corner, early, band=8, code=256):
    """Reference edges through refbuf into bbpd, fb a CMOS edge 1 ns before (early) or after (late) them."""
    fb_delay = FIRST_EDGE - 1e-9 if early else FIRST_EDGE + 1e-9
    levels = [(band >> bit) & 1 for bit in range(4)] + fine_thermometer(code)
    controls = " ".join("vdd" if level else "0" for level in levels)
    return f"""* proportional path sign, detector forced {'early' if early else 'late'}
{spice.header(corner)}
{chr(10).join(f'.include "{path}"' for path in cells)}
.include "{ROOT / 'spice' / 'dco.spice'}"
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd vbn vbp bias_cgm
xdco vdd 0 vbp vdd {controls} bb_prop tankp tankn dco

* divider on the tank at mid trim
xdiv vdd 0 vbn vbp tankp tankn 0 0 0 0 vdd ip in qp qn div2_scl
xload_ip ip 0 cparasitic c=5f
xload_in in 0 cparasitic c=5f
xload_qp qp 0 cparasitic c=5f
xload_qn qn 0 cparasitic c=5f

* reference and feedback through 50 ohm with 50 ps edges
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 25e-12:.6e} 50p 50p {REFERENCE_PERIOD / 2 - 50e-12:.6e} {REFERENCE_PERIOD:.6e})
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {{vdd}} {fb_delay - 25e-12:.6e} 50p 50p {REFERENCE_PERIOD / 2 - 50e-12:.6e} {REFERENCE_PERIOD:.6e})
rfb fb_src fb 50
xref vdd 0 ref_in ref_buf refbuf
xpd vdd 0 ref_buf fb bb_early bb_prop bbpd

* Every step is held at 5 ps, as in the osc bench, so the early and late runs see the same integration error and
* their difference resolves a few kHz; a 2 ps step cost 2.5 times as much for the same step within 2 %.
.ic v(tankp)={{vdd/2 + 0.3}} v(tankn)={{vdd/2 - 0.3}}
.option method=trap trtol=1000
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(tankp) v(tankn) v(bb_prop)
tran {STEP:g} {WINDOW[1] + 0.1e-9:.6e} 0 {STEP:g}
wrdata tank.txt v(tankp) v(tankn) v(bb_prop)
.endc
"""


def frequency(cells, corner, early, folder):
    folder = Path(folder) / ("early" if early else "late")
    spice.run(deck(cells, corner, early), folder, "propsign")
    time, vectors = waves.read(folder / "tank.txt")
    edges = measure.differential_crossings(time, vectors["v(tankp)"], vectors["v(tankn)"], "rise")
    edges = edges[(edges > WINDOW[0]) & (edges < WINDOW[1])]
    prop_level = vectors["v(bb_prop)"][time > WINDOW[0]]
    return measure.frequency(edges), float(prop_level.min()), float(prop_level.max())


def run(cells=None, corner=spice.CORNERS["tt"], folder=RUNS):
    """Signed change of frequency from early to late decisions; a late decision must raise the frequency."""
    cells = cells or default_cells()
    with ThreadPoolExecutor(max_workers=2) as pool:
        early, late = pool.map(lambda side: frequency(cells, corner, side, folder), (True, False))
    return judge(early, late)


def judge(early, late):
    """Figures from the (frequency, lowest bb_prop, highest bb_prop) of the early and the late run."""
    step = late[0] - early[0]
    return {"prop_step_khz": step / 1e3, "prop_wrong_sign": int(step < RESOLUTION_HZ),
            "prop_early_level_v": early[1], "prop_late_level_v": late[2]}


def main():
    for name, value in run().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
