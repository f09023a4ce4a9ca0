"""Device, stack and pseudo-resistor tables swept in ngspice, one run per table, process and temperature."""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kit, netlist, spice
from .cells import LONG_L, LONG_WMIN, junction

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 37, 60)

LENGTHS = (0.5, 0.75, 1, 1.5, 2, 3, 5, 8, 20)
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": LENGTHS},
    "pfet_01v8": {"polarity": "p", "lengths": LENGTHS},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": (0.35,) + LENGTHS},
}

# every instance of the sweep is one finger of this width
WIDTH = 5.0

VGS = tuple(round(0.1 * step, 1) for step in range(19))
VDS = (0.05, 0.1, 0.3, 0.9)
VSB = (0, 0.45, 0.9)

AXES = ("l_um", "vgs_v", "vds_v", "vsb_v")
COLUMNS = ("id_w_a_um", "gm_id_1_v", "gm_gds", "ft_hz", "cgg_w_f_um", "vdsat_v",
           "flicker_1hz_v2um_hz", "white_v2um_hz", "kf_v2um2", "flicker_slope")

PAIR_DEVICES = ("pfet_01v8", "pfet_01v8_lvt")
PAIR_WELLS = ("middle", "output")
PAIR_WIDTHS = (0.42, 1.0, 2.0)
PAIR_L = 1.0
PAIR_COLUMNS = ("device", "well", "w_um", "l_um", "r_ohm", "noise_a_rthz", "sim_noise_a_rthz")
PAIR_VCM = 0.9

# stacks of equal long units against one 5/20 unit; the currents are the unit's at gm/ID of about
# 24, 16 and 10 /V at tt, 37 C
STACK_SERIES = (1, 2, 3, 4, 6)
STACK_L = 20.0
STACK_VDS = 0.3
STACK_CURRENTS = {
    "nfet_01v8": (2.7e-9, 3.1e-7, 1.1e-6),
    "pfet_01v8": (6e-11, 3.4e-8, 2.6e-7),
    "pfet_01v8_lvt": (7.5e-11, 2e-8, 1.4e-7),
}
# lvt units at fs, 60 C pass the lowest current below VGS = 0, so the gate sweep starts past it
STACK_VGS = (-0.3, 1.8)
STACK_VGS_STEP = 0.005
STACK_COLUMNS = ("device", "series", "id_w_a_um", "white_ratio", "flicker_ratio")
# the solved gate voltage must give the unit's current this closely
STACK_MATCH = 0.005

BOLTZMANN = 1.380649e-23
COMMAND = "make tables (python -m stagm.tables)"


class TableError(RuntimeError):
    pass


def check_geometry(device, w, l):
    """Refuse a geometry that stops ngspice at some corner."""
    if device in ("nfet_01v8", "pfet_01v8") and l >= LONG_L and w <= LONG_WMIN:
        raise TableError(f"{device} of W = {w:g} um and L = {l:g} um does not simulate at ss; "
                         f"keep W above {LONG_WMIN} um where L is {LONG_L:g} um or more")


def check_corner(device, process, temp):
    """Refuse a device, process corner or temperature that the tables do not hold; None skips one."""
    if device is not None and device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise TableError(f"unknown process corner {process!r}; the tables hold {', '.join(PROCESSES)}")
    if temp not in TEMPS:
        raise TableError(f"no tables at {temp} C; they are swept at {', '.join(map(str, TEMPS))} C")


def table_path(folder, device, process, temp):
    return Path(folder) / device / f"{process}_{temp}c.csv"


def _number(text, what):
    return spice.number(text, what, TableError)


def _device_rows(text, device, lengths):
    """Table rows from the sweep's 'row' lines; every grid point must be there exactly once."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()
        if len(fields) != 16:
            raise TableError(f"unreadable sweep line: {line!r}")
        try:
            l = lengths[int(fields[1])]
        except (ValueError, IndexError):
            raise TableError(f"sweep line names no length of the table: {line!r}") from None
        vsb, vds, vgs = (_number(field, "a bias") for field in fields[2:5])
        current, gm, gds, cgg, vdsat, *noise = (_number(field, line) for field in fields[5:])
        flicker, white = noise[0:3], noise[3:6]
        # the instance reports its drain current as a magnitude for both polarities
        if min(current, gm, gds, cgg, flicker[0], flicker[2]) <= 0:
            raise TableError(f"{device} at L = {l}, VGS = {vgs}: drain current, gm, gds, cgg and flicker "
                             f"noise must be positive ({line!r})")
        key = (l, vgs, vds, vsb)
        if key in rows:
            raise TableError(f"{device}: grid point {key} printed twice")
        flicker_1hz = (flicker[0] / gm) ** 2 * WIDTH
        rows[key] = (current / WIDTH, gm / current, gm / gds,
                     gm / (2 * math.pi * cgg), cgg / WIDTH, abs(vdsat), flicker_1hz,
                     (white[0] / gm) ** 2 * WIDTH, flicker_1hz * l,
                     math.log10(flicker[0] / flicker[2]))
    planned = [(l, vgs, vds, vsb) for l in lengths for vgs in VGS for vds in VDS for vsb in VSB]
    missing = [key for key in planned if key not in rows]
    if missing:
        raise TableError(f"{device}: the sweep printed {len(rows)} of {len(planned)} grid points; "
                         f"first missing L, VGS, VDS, VSB = {missing[0]}")
    return [key + rows[key] for key in planned]


def _format(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def write_table(path, heading, names, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {COMMAND}; {line}" if index == 0 else f"# {line}"
             for index, line in enumerate(heading)]
    lines.append(",".join(names))
    lines += [",".join(_format(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep(device, process, temp, folder, kit_name="sky130A"):
    """One ngspice run over every length and bias of one device; returns the table's rows."""
    check_corner(device, process, temp)
    lengths = DEVICES[device]["lengths"]
    for l in lengths:
        check_geometry(device, WIDTH, l)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ad, pd = junction(WIDTH)
    deck = folder / "sweep.sp"
    netlist.render("device_sweep.sp.j2", deck, device=device, process=process, temp=temp,
                   lib=kit.spice_lib(kit_name), polarity=DEVICES[device]["polarity"], lengths=lengths,
                   w=WIDTH, ad=ad, pd=pd, vgs=VGS, vds=VDS, vsb=VSB)
    text = spice.run(deck, folder, TableError)
    if "sweep done" not in text:
        raise TableError(f"the sweep in {folder} did not finish")
    return _device_rows(text, device, lengths)


def device_heading(device, process, temp):
    polarity = DEVICES[device]["polarity"]
    return [f"{device} at {process}, {temp} C, kit's combined models, gmin = 1e-15",
            f"one finger of W = {WIDTH:g} um with drawn junctions; voltages are magnitudes "
            f"({'positive' if polarity == 'n' else 'negative'} for this device), source referred",
            "noise is input referred and multiplied by W; flicker density at f is "
            "flicker_1hz_v2um_hz / W / f^flicker_slope"]


def pairs():
    out = []
    for device in PAIR_DEVICES:
        for well in PAIR_WELLS:
            for w in PAIR_WIDTHS:
                ad, pd = junction(w)
                out.append({"device": device, "well": well, "w": w, "l": PAIR_L, "ad": ad, "pd": pd})
    return out


def _pair_rows(text, temp):
    found = {}
    for line in text.splitlines():
        match = re.match(r"pair (\d+) (conductance|noise) (\S+)\s*$", line)
        if match:
            found[(int(match.group(1)), match.group(2))] = _number(match.group(3), line)
    rows = []
    kelvin = temp + 273.15
    for index, pair in enumerate(pairs()):
        if (index, "conductance") not in found or (index, "noise") not in found:
            raise TableError(f"ngspice printed no conductance or noise for pair {index}")
        conductance = found[(index, "conductance")]
        if conductance <= 0:
            raise TableError(f"pair {index} ({pair['device']}, well on {pair['well']}) "
                             f"has a conductance of {conductance:g} S; it must be positive")
        rows.append((pair["device"], pair["well"], pair["w"], pair["l"], 1 / conductance,
                     math.sqrt(4 * BOLTZMANN * kelvin * conductance), found[(index, "noise")]))
    return rows


def pseudo_resistor(process, temp, folder, kit_name="sky130A"):
    check_corner(None, process, temp)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pairs.sp"
    netlist.render("pseudo_resistor.sp.j2", deck, process=process, temp=temp, lib=kit.spice_lib(kit_name),
                   vcm=PAIR_VCM, pairs=pairs())
    text = spice.run(deck, folder, TableError)
    if "pairs done" not in text:
        raise TableError(f"the pair run in {folder} did not finish")
    return _pair_rows(text, temp)


def pair_heading(process, temp):
    return [f"pseudo-resistor pairs at {process}, {temp} C, kit's combined models, gmin = 1e-15",
            "two diode-connected devices in series, gates on the middle node, drawn junctions, "
            f"both ends at {PAIR_VCM} V; wells on the middle node or on the output end",
            "noise_a_rthz is sqrt(4kT/R); sim_noise_a_rthz is what .noise gives for the same pair at 1 Hz"]


def stacks(devices=tuple(STACK_CURRENTS), series=STACK_SERIES, currents=None):
    out = []
    for device in devices:
        targets = STACK_CURRENTS[device] if currents is None else currents
        for count in series:
            w = WIDTH * count
            check_geometry(device, w, STACK_L)
            ad, pd = junction(w)
            out.append({"device": device, "series": count, "w": w, "ad": ad, "pd": pd,
                        "sign": 1 if DEVICES[device]["polarity"] == "n" else -1,
                        "currents": targets, "logs": [math.log(current) for current in targets]})
    return out


def stack_run(process, temp, folder, plan, kit_name="sky130A"):
    """One ngspice run over the stacks of plan; figures by device, series and the index of the current."""
    check_corner(None, process, temp)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "stacks.sp"
    netlist.render("stack_sweep.sp.j2", deck, process=process, temp=temp, lib=kit.spice_lib(kit_name),
                   stacks=plan, l=STACK_L, vds=STACK_VDS, vgs=STACK_VGS, vgs_step=STACK_VGS_STEP)
    text = spice.run(deck, folder, TableError)
    if "stacks done" not in text:
        raise TableError(f"the stack run in {folder} did not finish")
    return _stack_figures(text, plan)


def _stack_figures(text, plan):
    """Gate voltage, current, white and flicker density at 1 Hz of every stack and current of plan."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("stack "):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise TableError(f"unreadable stack line: {line!r}")
        try:
            key = (fields[1], int(fields[2]), int(fields[3]))
        except ValueError:
            raise TableError(f"unreadable stack line: {line!r}") from None
        if key in found:
            raise TableError(f"stack {key} printed twice")
        found[key] = tuple(_number(field, line) for field in fields[4:])
    out = {}
    for stack in plan:
        for point, target in enumerate(stack["currents"]):
            key = (stack["device"], stack["series"], point)
            if key not in found:
                raise TableError(f"the stack run printed nothing for {stack['device']}, "
                                 f"{stack['series']} in series, at {target:g} A")
            vgs, current, white, flicker = found[key]
            if abs(current / target - 1) > STACK_MATCH:
                raise TableError(f"{stack['device']}, {stack['series']} in series: {current:.4g} A at the "
                                 f"solved gate voltage where {target:.4g} A was wanted")
            if min(white, flicker) <= 0:
                raise TableError(f"{stack['device']}, {stack['series']} in series, at {target:g} A: white "
                                 f"and flicker noise must be positive, not {white:g} and {flicker:g} V/rtHz")
            out[key] = {"target": target, "vgs": stack["sign"] * vgs, "current": current, "white": white,
                        "flicker": flicker}
    return out


def stack_rows(figures):
    """Noise of every stack over that of the single unit at the same current, in the order of the run."""
    rows = []
    for (device, series, point), values in figures.items():
        unit = figures[(device, 1, point)]
        rows.append((device, series, values["target"] / WIDTH,
                     values["white"] / unit["white"], values["flicker"] / unit["flicker"]))
    return rows


def stack_heading(process, temp):
    return [f"stacks of long units at {process}, {temp} C, kit's combined models, gmin = 1e-15",
            f"series units of L = {STACK_L:g} um and W = {WIDTH:g} um times series, drawn junctions, "
            f"gates common, bulks on the bottom source, {STACK_VDS:g} V across the stack",
            f"id_w_a_um is the stack's current over {WIDTH:g} um, set by its own gate voltage; the ratios are "
            f"input-referred amplitudes over those of one {WIDTH:g}/{STACK_L:g} unit at that current, "
            "white from the thermal generators and flicker at 1 Hz"]


CHECK_FIGURES = ("drain_current_a", "gm_s", "ft_op_hz", "gm_difference_s", "ft_ac_hz",
                 "noise_1hz_v_rthz", "noise_100hz_v_rthz", "noise_1mhz_v_rthz")


def figures(text, names):
    return spice.figures(text, names, TableError)


def check_point(device, process, temp, l, vgs, vds, vsb, folder, w=WIDTH, step=0.005, kit_name="sky130A"):
    """A separate run of one device at one bias: operating point, finite difference, current gain, noise."""
    check_corner(device, process, temp)
    check_geometry(device, w, l)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ad, pd = junction(w)
    deck = folder / "check.sp"
    netlist.render("device_check.sp.j2", deck, device=device, process=process, temp=temp,
                   lib=kit.spice_lib(kit_name), sign=1 if DEVICES[device]["polarity"] == "n" else -1,
                   l=l, w=w, ad=ad, pd=pd, vgs=vgs, vds=vds, vsb=vsb, step=step)
    return figures(spice.run(deck, folder, TableError), CHECK_FIGURES)


KINDS = ("device", "pairs", "stack")


def _job(kind, name, process, temp, work, out, kit_name):
    started = time.monotonic()
    folder = Path(work) / name / f"{process}_{temp}c"
    if kind == "device":
        rows = sweep(name, process, temp, folder, kit_name)
        write_table(table_path(out, name, process, temp), device_heading(name, process, temp),
                    AXES + COLUMNS, rows)
    elif kind == "stack":
        rows = stack_rows(stack_run(process, temp, folder, stacks(), kit_name))
        write_table(table_path(out, name, process, temp), stack_heading(process, temp), STACK_COLUMNS, rows)
    else:
        rows = pseudo_resistor(process, temp, folder, kit_name)
        write_table(table_path(out, name, process, temp), pair_heading(process, temp), PAIR_COLUMNS, rows)
    return time.monotonic() - started


def build(out, work, processes=PROCESSES, devices=tuple(DEVICES), jobs=None, kit_name="sky130A", log=print,
          kinds=KINDS):
    kit.spice_lib(kit_name)
    names = {"device": devices, "pairs": ("pseudo_resistor",), "stack": ("stack",)}
    plan = [(kind, name, process, temp) for kind in KINDS if kind in kinds
            for name in names[kind] for process in processes for temp in TEMPS]
    started = time.monotonic()
    done = 0
    with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(_job, *job, work, out, kit_name): job for job in plan}
        for future in as_completed(futures):
            _, name, process, temp = futures[future]
            seconds = future.result()
            done += 1
            log(f"tables: {done}/{len(plan)} runs done ({name} {process} {temp} C, {seconds:.0f} s)")
    wall = time.monotonic() - started
    log(f"tables: {len(plan)} runs in {wall:.0f} s wall time")
    return wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagm.tables", description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/table-runs")
    parser.add_argument("--process", action="append", choices=PROCESSES,
                        help="only these process corners (default: all five)")
    parser.add_argument("--kind", action="append", choices=KINDS,
                        help="only these kinds of table (default: all three)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        build(args.out, args.work, tuple(args.process or PROCESSES), jobs=args.jobs,
              kinds=tuple(args.kind or KINDS))
    except (TableError, kit.KitError) as error:
        print(f"stagm.tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
