# ============================================================================
# korlith/line_sweep.py    tau of the delay line against vw per corner
# ============================================================================

import argparse
import concurrent.futures
import re
from pathlib import Path

from . import spice, tables

FRACTIONS = [0.05 * index for index in range(1, 21)]

# The line is driven by kit buffers and vw, vwp come from bench sources here,
# because vw is the swept variable of this design table. Each balun output
# carries the load of the line testbench.
DECK = """
.options method=gear reltol=1e-4
.param vw_level = 0.6
{line}
.include {stdcells}
vsupply vdd 0 {{vdd}}
vbuffer vbuf 0 {{vdd}}
vw vw_source 0 {{vw_level}}
vwp vwp_source 0 {{vdd-vw_level}}
rw vw_source vw 1k
rwp vwp_source vwp 1k
cw vw 0 3p
cwp vwp vdd 3p
vrst rst_source 0 pwl(0 {{vdd}} 200p {{vdd}} 300p 0)
xbufr rst rst_source vbuf 0 sg13g2_buf_4
vina ina_source 0 pulse(0 {{vdd}} 500p 100p 100p 3n 8n)
vinb inb_source 0 pulse({{vdd}} 0 500p 100p 100p 3n 8n)
xbufa ina ina_source vbuf 0 sg13g2_buf_4
xbufb inb inb_source vbuf 0 sg13g2_buf_4
xline ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6 vdd 0 delay_line
{loads}
.control
set num_threads=1
foreach level {levels}
  alterparam vw_level = $level
  reset
  tran 1p 3.4n 0 2p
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


def loads():
    """An inverter at least as wide as the driver's first stage and a NOR2 input per output."""
    lines = []
    for index in range(7):
        for net in (f"e{index}", f"eb{index}"):
            lines.append(f"xdriver_{net} driver_{net} {net} vbuf 0 sg13g2_inv_4")
            lines.append(f"xgate_{net} gate_{net} {net} 0 vbuf 0 sg13g2_nor2_1")
    return "\n".join(lines)


def line_includes(netlist):
    """The drawn line's extracted netlist if one is given, else the schematic."""
    if netlist:
        return f".include {Path(netlist).resolve()}"
    return "\n".join(f".include {spice.ROOT}/circuits/{name}.sp" for name in ("delay_cell", "balun", "delay_line"))


def sweep(name, corner, work, netlist=None):
    levels = " ".join(f"{fraction * corner['vdd']:.4f}" for fraction in FRACTIONS)
    deck = spice.header(corner) + DECK.format(line=line_includes(netlist), levels=levels,
                                              stdcells=spice.stdcells(),
                                              loads=loads())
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
    parser.add_argument("--jobs", type=int, default=2)
    # signoff extract writes the drawn line's netlist, which bends the curves
    # at the low codes through its wiring
    parser.add_argument("--netlist", help="extracted delay_line netlist (build/extracted/delay_line.spice)")
    options = parser.parse_args()
    corners = spice.corners()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = [pool.submit(sweep, name, corner, Path(options.work), options.netlist) for name, corner in corners.items()]
        for future in futures:
            name, rows = future.result()
            tables.write_csv(Path(options.out) / f"tau_vw_{name}.csv",
                             ["vw_fraction", "vw_v", "tau_ps", "rail_skew_ps"], rows)
            print(f"sweep written for {name}")


if __name__ == "__main__":
    main()
