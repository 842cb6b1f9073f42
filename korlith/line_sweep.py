# ============================================================================
# korlith/line_sweep.py    tau of the delay line against vw per corner
# ============================================================================

import argparse
import concurrent.futures
import re
from pathlib import Path

from . import spice, tables

FRACTIONS = [0.20 + 0.05 * index for index in range(17)]

# The line is driven by kit buffers and vw, vwp come from ideal sources here,
# because vw is the swept variable of this design table.
DECK = """
.options method=gear reltol=1e-4
.param vw_level = 0.6
.include {root}/circuits/delay_cell.sp
.include {root}/circuits/balun.sp
.include {root}/circuits/delay_line.sp
.include {stdcells}
vsupply vdd 0 {{vdd}}
vw vw 0 {{vw_level}}
vwp vwp 0 {{vdd-vw_level}}
vrst rst 0 pwl(0 {{vdd}} 50p {{vdd}} 60p 0)
vina ina_source 0 pulse(0 {{vdd}} 300p 100p 100p 3n 6n)
vinb inb_source 0 pulse({{vdd}} 0 300p 100p 100p 3n 6n)
xbufa ina ina_source vdd 0 sg13g2_buf_4
xbufb inb inb_source vdd 0 sg13g2_buf_4
xline ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6 vdd 0 delay_line
.control
set num_threads=1
foreach level {levels}
  alterparam vw_level = $level
  reset
  tran 0.5p 2.6n
  let half = v(vdd)[0] / 2
  meas tran first when v(e1)=half rise=1
  meas tran last when v(e6)=half rise=1
  meas tran rail_a when v(xline.r3a)=half fall=1
  meas tran rail_b when v(xline.r3b)=half rise=1
  let tau = (last - first) / 5 * 1e12
  let skew = (rail_a - rail_b) * 1e12
  echo "SWEEP $level $&tau $&skew"
end
.endc
.end
"""


def sweep(name, corner, work):
    levels = " ".join(f"{fraction * corner['vdd']:.4f}" for fraction in FRACTIONS)
    deck = spice.header(corner) + DECK.format(root=spice.ROOT, levels=levels,
                                              stdcells=spice.stdcells())
    log = spice.run(deck, work / name)
    rows = []
    for level, tau, skew in re.findall(r"^SWEEP (\S+) (\S+) (\S+)$", log, re.M):
        rows.append([f"{float(level) / corner['vdd']:.3f}", level, f"{float(tau):.2f}", f"{float(skew):.2f}"])
    if len(rows) != len(FRACTIONS):
        raise spice.SimulationError(f"{name}: {len(rows)} of {len(FRACTIONS)} sweep points")
    return name, rows


def main():
    parser = argparse.ArgumentParser(description="Sweep tau of the delay line against vw at every corner.")
    parser.add_argument("--out", default=str(spice.ROOT / "tables"))
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "line_sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()
    corners = spice.corners()
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = [pool.submit(sweep, name, corner, Path(options.work)) for name, corner in corners.items()]
        for future in futures:
            name, rows = future.result()
            tables.write_csv(Path(options.out) / f"tau_vw_{name}.csv",
                             ["vw_fraction", "vw_v", "tau_ps", "rail_skew_ps"], rows)
            print(f"sweep written for {name}")


if __name__ == "__main__":
    main()
