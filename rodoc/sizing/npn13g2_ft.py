"""fT, gm and junction capacitances of npn13G2 against collector current and Nx."""

import math

import numpy as np

from rodoc import kit
from rodoc.phase import read_wrdata
from rodoc.sizing import table

NAME = "npn13g2_ft"
VCE = 1.0
NX = (1, 2, 4, 8)
CURRENTS_PER_NX_MA = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0)
LOW_FREQUENCY = 1e9
FT_FREQUENCY = 20e9
COLUMNS = ("nx", "ic_ma", "ic_per_nx_ma", "vbe_v", "ft_ghz", "gm_ms", "gm_over_ic_per_v", "beta", "cpi_ff", "cmu_ff")
FORMATS = {
    "nx": "d", "ic_ma": ".4g", "ic_per_nx_ma": ".4g", "vbe_v": ".4f", "ft_ghz": ".1f", "gm_ms": ".2f",
    "gm_over_ic_per_v": ".2f", "beta": ".0f", "cpi_ff": ".2f", "cmu_ff": ".2f",
}


def sweep_deck(corner):
    lines = [f"* npn13G2 Ic(Vbe) at vce = {VCE} V", kit.header(corner), "vb b 0 0.8"]
    for nx in NX:
        lines += [f"vc{nx} c{nx} 0 {VCE}", f"xq{nx} c{nx} b 0 0 npn13G2 Nx={nx}"]
    currents = " ".join(f"i(vc{nx})" for nx in NX)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vb 0.6 1.15 0.001",
        f"wrdata sweep.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_points(sweep):
    """Vbe of every (Nx, current) point from the DC sweep."""
    vbe = sweep.scale
    points = []
    for nx in NX:
        collector = -sweep.column(f"i(vc{nx})")
        usable = collector > 1e-9
        for current in CURRENTS_PER_NX_MA:
            target = current * 1e-3 * nx
            if not collector[usable][0] < target < collector[usable][-1]:
                raise kit.KitError(f"Nx={nx}: {target * 1e3:g} mA is outside the swept Ic range")
            level = np.interp(math.log(target), np.log(collector[usable]), vbe[usable])
            points.append((nx, current, float(level)))
    return points


def small_signal_deck(corner, points, drive):
    """One device a bias point; drive is 'base' or 'collector' for the AC source."""
    lines = [f"* npn13G2 y-parameters, {drive} driven", kit.header(corner), "vsweep sweep 0 0", "rsweep sweep 0 1k"]
    base_ac = " ac 1" if drive == "base" else ""
    collector_ac = " ac 1" if drive == "collector" else ""
    for index, (nx, _, vbe) in enumerate(points):
        lines += [
            f"vb{index} b{index} 0 {vbe:.6f}{base_ac}",
            f"vc{index} c{index} 0 {VCE}{collector_ac}",
            f"xq{index} c{index} b{index} 0 0 npn13G2 Nx={nx}",
        ]
    parts = []
    for index in range(len(points)):
        for source in (f"vb{index}", f"vc{index}"):
            parts.append((f"r_{source}", f"real(i({source}))"))
            parts.append((f"i_{source}", f"imag(i({source}))"))
    dc_names = " ".join(f"i(vb{index}) i(vc{index})" for index in range(len(points)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vsweep 0 0 1",
        f"wrdata {drive}_dc.txt {dc_names}",
        f"ac lin 20 {LOW_FREQUENCY:g} {FT_FREQUENCY:g}",
    ]
    lines += [f"let {name} = {expression}" for name, expression in parts]
    lines += [f"wrdata {drive}_ac.txt {' '.join(name for name, _ in parts)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phasor(data, source, row):
    return complex(data.column(f"r_{source}")[row], data.column(f"i_{source}")[row])


def rows_from(points, base_dc, base_ac, collector_ac):
    frequencies = base_ac.scale
    low = int(np.argmin(abs(frequencies - LOW_FREQUENCY)))
    high = int(np.argmin(abs(frequencies - FT_FREQUENCY)))
    omega = 2 * math.pi * frequencies[low]
    rows = []
    for index, (nx, current, vbe) in enumerate(points):
        collector = -base_dc.column(f"i(vc{index})")[0]
        base = -base_dc.column(f"i(vb{index})")[0]

        # Source currents flow into the + node, so y = -i(source) / 1 V.
        h21 = phasor(base_ac, f"vc{index}", high) / phasor(base_ac, f"vb{index}", high)
        y21 = -phasor(base_ac, f"vc{index}", low)
        y11 = -phasor(base_ac, f"vb{index}", low)
        y12 = -phasor(collector_ac, f"vb{index}", low)
        gm = abs(y21)
        rows.append(
            {
                "nx": nx,
                "ic_ma": collector * 1e3,
                "ic_per_nx_ma": collector * 1e3 / nx,
                "vbe_v": vbe,
                "ft_ghz": abs(h21) * frequencies[high] / 1e9,
                "gm_ms": gm * 1e3,
                "gm_over_ic_per_v": gm / collector,
                "beta": collector / base,
                "cpi_ff": (y11 + y12).imag / omega * 1e15,
                "cmu_ff": -y12.imag / omega * 1e15,
            }
        )
    return rows


def main(argv=None):
    options = table.options(NAME, __doc__, argv)
    with table.work_folder(options.work) as folder:
        kit.run(sweep_deck(options.corner), folder, "sweep")
        points = bias_points(read_wrdata(folder / "sweep.txt", scale="v-sweep"))
        for drive in ("base", "collector"):
            kit.run(small_signal_deck(options.corner, points, drive), folder, drive)
        base_dc = read_wrdata(folder / "base_dc.txt", scale="v-sweep", min_rows=1)
        base_ac = read_wrdata(folder / "base_ac.txt", scale="frequency", min_rows=2)
        collector_ac = read_wrdata(folder / "collector_ac.txt", scale="frequency", min_rows=2)
        rows = rows_from(points, base_dc, base_ac, collector_ac)

    comments = [
        f"generated by rodoc/sizing/{NAME}.py (python3 -m rodoc.sizing.{NAME}), kit corner {options.corner}"
        f" ({kit.corner(options.corner).temp:g} C), SG13G2 models from the PDK",
        f"npn13G2 common emitter, vce = {VCE} V, self-heating on; fT = f*|h21| at {FT_FREQUENCY / 1e9:g} GHz;"
        f" gm = |y21|, cpi = Im(y11 + y12)/w and cmu = -Im(y12)/w at {LOW_FREQUENCY / 1e9:g} GHz",
    ]
    table.write(options.output, comments, COLUMNS, rows, FORMATS)
    for nx in NX:
        best = max((row for row in rows if row["nx"] == nx), key=lambda row: row["ft_ghz"])
        print(f"Nx={nx}: peak fT {best['ft_ghz']:.1f} GHz at {best['ic_ma']:.3g} mA")
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
