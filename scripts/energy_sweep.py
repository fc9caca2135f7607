#!/usr/bin/env python3
"""Energy sweep bench: one recycling group on its own line drivers, with the other three groups' line loads.

Each configuration resizes devices of the recycler, the write mux and the line drivers, or changes the
step lengths, writes its own copy of those cells, and runs the same word writes with recycling and in
the full-swing baseline at tt, 1.8 V, 27 C. The group's own parts count four times, once for each
group of the macro, and the line drivers once.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from gen_netlists import gate_loads

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 20.0
WRITES = 12
MEASURED = 6
GROUPS = 4
ROWS = 16
COLUMNS = 4

WORDS = [0b0101, 0b0011, 0b1100, 0b1010, 0b0110, 0b1001, 0b1110, 0b0001, 0b0111, 0b1000, 0b1011, 0b0100]
STARTS = [0b1010, 0b0011, 0b0011, 0b0110, 0b0110, 0b0110, 0b0001, 0b0001, 0b1000, 0b1000, 0b1011, 0b1011]

# driver output edges of a tt write in the energy bench, in ns after the clock edge
TIMING = {
    "pre_n_up": 1.71, "wm_up": 1.79, "s3_down": 2.16, "gap": 0.19, "step": 0.58,
    "wd_after_s1": 0.14, "wd_width": 1.85, "wl_after_wd": 0.4, "wl_width": 1.0,
    "s1_up_after_wd": 0.235, "pre_n_after_s3": 0.19, "wm_after_pre_n": 0.59,
}
LINE_DELAY = 0.1
EDGE = 0.05

LINES = ("PRE_N", "WM", "S1", "S2", "S3", "WD")

SETS = {
    "step_lines": ["xps11", "xns11", "xps12", "xns12", "xps21", "xns21", "xps22", "xns22", "xps31", "xns31", "xps32", "xns32"],
    "wm_line": ["xpwm1", "xnwm1", "xpwm2", "xnwm2"],
    "wd_line": ["xpwd1", "xnwd1", "xpwd2", "xnwd2"],
    "pre_n_line": ["xppre_n1", "xnpre_n1", "xppre_n2", "xnpre_n2"],
    "local_steps": ["xs1_first_up", "xs1_first_down", "xs1_last_up", "xs1_last_down", "xs2_first_up", "xs2_first_down",
                    "xs2_last_up", "xs2_last_down", "xs3_up", "xs3_down"],
    "t1": ["xswitch_t1"],
    "t2": ["xswitch_t2_n", "xswitch_t2_p"],
    "t3": ["xswitch_t3"],
    "mux": ["xpass_true_n", "xpass_true_p", "xpass_comp_n", "xpass_comp_p"],
}

ATTEMPT_1 = {
    "sizes": {"xs1_last_up": 1, "xs2_first_up": 0.84, "xs2_first_down": 0.84, "xs2_last_up": 3, "xs2_last_down": 1,
              "xs3_up": 1, "xs3_down": 1, "xswitch_t1": 2, "xswitch_t2_n": 14, "xswitch_t2_p": 6, "xswitch_t3": 6,
              "xps11": 1.1, "xns11": 0.5, "xps12": 5.2, "xns12": 1.5, "xps21": 1.1, "xns21": 0.5, "xps22": 5.2,
              "xns22": 1.5, "xps31": 1.1, "xns31": 0.5, "xps32": 5.2, "xns32": 1.5},
    "wire": {"S1": 5.0, "S2": 5.0, "S3": 5.0, "BUS": 8.0},
}
LOW_STEPS = {"step_lines": 0.25, "local_steps": 0.5, "t1": 0.25, "t2": 0.25, "t3": 0.25}
TOGETHER = {"S1": 2.0, "S2": 2.0, "S3": 2.0, "BUS": 12.5}
TOGETHER_FAR = {"S1": 2.0, "S2": 2.0, "S3": 2.0, "BUS": 17.0}


def from_attempt_1(scale=None, sizes=None, wire=None, timing=None):
    return {"base": ATTEMPT_1["sizes"], "scale": scale or {}, "sizes": sizes or {},
            "wire": {**ATTEMPT_1["wire"], **(wire or {})}, "timing": timing or {}}


CONFIGURATIONS = {
    "attempt_1": from_attempt_1(),
    "step_lines_half": from_attempt_1(scale={"step_lines": 0.5}),
    "step_lines_quarter": from_attempt_1(scale={"step_lines": 0.25}),
    "lines_quarter": from_attempt_1(scale={"step_lines": 0.25, "wm_line": 0.25, "wd_line": 0.25, "pre_n_line": 0.25}),
    "local_steps_half": from_attempt_1(scale={"local_steps": 0.5}),
    "switches_half": from_attempt_1(scale={"t1": 0.5, "t2": 0.5, "t3": 0.5}),
    "switches_quarter": from_attempt_1(scale={"t1": 0.25, "t2": 0.25, "t3": 0.25}),
    "t2_half": from_attempt_1(scale={"t2": 0.5}),
    "mux_half": from_attempt_1(scale={"mux": 0.5}),
    "steps_long": from_attempt_1(timing={"step": 0.77}),
    "t2_step_long": from_attempt_1(timing={"step_t2": 1.15}),
    "step_wire_short": from_attempt_1(wire={"S1": 2.0, "S2": 2.0, "S3": 2.0}),
    "recyclers_together": from_attempt_1(wire=TOGETHER),
    "combined": from_attempt_1(scale=LOW_STEPS),
    "combined_lines_half": from_attempt_1(scale={**LOW_STEPS, "wm_line": 0.5, "wd_line": 0.5, "pre_n_line": 0.5}),
    "combined_long": from_attempt_1(scale=LOW_STEPS, timing={"step": 0.77, "step_t2": 1.15}),
    "combined_eighth": from_attempt_1(scale={**LOW_STEPS, "local_steps": 0.25, "t1": 0.125, "t2": 0.125, "t3": 0.125}),
    "combined_eighth_long": from_attempt_1(scale={**LOW_STEPS, "local_steps": 0.25, "t1": 0.125, "t2": 0.125, "t3": 0.125},
                                           timing={"step": 0.77, "step_t2": 1.15}),
    "combined_together": from_attempt_1(scale=LOW_STEPS, wire=TOGETHER),
    "together_far_bus": from_attempt_1(scale=LOW_STEPS, wire=TOGETHER_FAR),
    "together_t2_eighth": from_attempt_1(scale={**LOW_STEPS, "t2": 0.125}, wire=TOGETHER),
    "together_lines_eighth": from_attempt_1(scale={**LOW_STEPS, "step_lines": 0.125}, wire=TOGETHER),
    "together_local_quarter": from_attempt_1(scale={**LOW_STEPS, "local_steps": 0.25}, wire=TOGETHER),
    "together_quarter": from_attempt_1(scale={**LOW_STEPS, "local_steps": 0.25}, wire=TOGETHER_FAR),
    "together_t2n_half": from_attempt_1(scale={**LOW_STEPS, "local_steps": 0.25}, sizes={"xswitch_t2_n": 7, "xswitch_t2_p": 1.5},
                                        wire=TOGETHER_FAR),
    "present": {},
    "present_rows_32": {"rows": 32},
    "present_rows_64": {"rows": 64},
    "present_rows_128": {"rows": 128},
    "wide_switches": {"scale": {"t1": 8, "t2": 4, "t3": 8}},
    "wide_switches_rows_32": {"scale": {"t1": 8, "t2": 4, "t3": 8}, "rows": 32},
    "wide_switches_rows_64": {"scale": {"t1": 8, "t2": 4, "t3": 8}, "rows": 64},
    "wide_switches_rows_128": {"scale": {"t1": 8, "t2": 4, "t3": 8}, "rows": 128},
}


def schedule(timing):
    """Driver input edges (rise, fall) in ns after the clock edge for each line."""
    gap, step = timing["gap"], timing["step"]
    step_t2 = timing.get("step_t2", step)
    edges = {}
    start = timing["s3_down"]
    edges["S3"] = [(start, start + step)]
    start += step + gap
    edges["S2"] = [(start, start + step_t2)]
    start += step_t2 + gap
    edges["S1"] = [(start, start + step)]
    wd_rise = start + step + timing["wd_after_s1"]
    wd_fall = wd_rise + timing["wd_width"]
    edges["WD"] = [(wd_rise, wd_fall)]
    edges["WL"] = [(wd_rise + timing["wl_after_wd"], wd_rise + timing["wl_after_wd"] + timing["wl_width"])]
    start = wd_fall + timing["s1_up_after_wd"]
    edges["S1"].append((start, start + step))
    start += step + gap
    edges["S2"].append((start, start + step_t2))
    start += step_t2 + gap
    edges["S3"].append((start, start + step))
    pre_n_fall = start + step + timing["pre_n_after_s3"]
    edges["PRE_N"] = [(timing["pre_n_up"], pre_n_fall)]
    edges["WM"] = [(timing["wm_up"], pre_n_fall + timing["wm_after_pre_n"])]
    return edges


def pulses(pulse_list, recycling, name):
    """A PWL source that repeats the line's pulses in every write."""
    points = [(0.0, 0.0)]
    for write in range(WRITES):
        if name in ("S1", "S2", "S3") and not recycling:
            continue
        base = 5.0 + write * PERIOD
        for rise, fall in pulse_list:
            rise, fall = base + rise - LINE_DELAY, base + fall - LINE_DELAY
            points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.4f}n {level:g}" for time, level in points)


def data_source(column):
    points = [(0.0, 0.0)]
    for write in range(WRITES):
        level = VDD if WORDS[write] >> column & 1 else 0.0
        base = 5.0 + write * PERIOD
        points += [(base + 0.5, points[-1][1]), (base + 0.5 + EDGE, level)]
    return " ".join(f"{time:.4f}n {level:g}" for time, level in points)


def resized(text, sizes):
    """Sets w (and the junction areas and perimeters that follow it) of the named devices."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in sizes:
            width = sizes[name]
            diffusion = 0.29 * width
            line = re.sub(r"\bw=[0-9.]+", f"w={width:g}", line)
            line = re.sub(r"\bad=[0-9.]+", f"ad={diffusion:.3g}", line)
            line = re.sub(r"\bas=[0-9.]+", f"as={diffusion:.3g}", line)
            line = re.sub(r"\bpd=[0-9.]+", f"pd={2 * width + 0.58:.3g}", line)
            line = re.sub(r"\bps=[0-9.]+", f"ps={2 * width + 0.58:.3g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def line_loads(cells):
    """The other three groups' input devices and wire on every line of the group."""
    devices = []
    for gate, model, size, rail in gate_loads(cells["tayro_precharge"], "tayro_precharge", {"PRE_N"}, "VLOAD"):
        devices += [(gate, model, size, rail)] * COLUMNS
    for gate, model, size, rail in gate_loads(cells["tayro_write_mux"], "tayro_write_mux", {"WM"}, "VLOAD"):
        devices += [(gate, model, size, rail)] * COLUMNS
    for gate, model, size, rail in gate_loads(cells["tayro_sense_amp"], "tayro_sense_amp", {"WM"}, "VLOAD"):
        devices += [(gate, model, size, rail)] * COLUMNS
    devices += gate_loads(cells["tayro_recycler"], "tayro_recycler", {"S1", "S2", "S3", "WD"}, "VLOAD")
    lines = [".subckt tayro_line_loads PRE_N WM S1 S2 S3 WD VLOAD VSS"]
    for index, (gate, model, size, rail) in enumerate(devices):
        lines.append(f"xload{index} {rail} {gate} {rail} {rail} {model} {size}")
    return lines, devices


def deck(name, configuration, recycling):
    timing = {**TIMING, **configuration.get("timing", {})}
    group = (ROOT / "cells" / "tayro_group.sp").read_text()
    wire = {line_name: float(re.search(rf"^c{line_name.lower()} {line_name} VSS ([0-9.]+)f", group, re.M).group(1))
            for line_name in (*LINES, "BUS")}
    wire.update(configuration.get("wire", {}))
    sources = {cell: (ROOT / "cells" / f"{cell}.sp").read_text()
               for cell in ("tayro_recycler", "tayro_write_mux", "tayro_drivers", "tayro_precharge", "tayro_sense_amp")}
    widths = {fields[0]: float(re.search(r"\bw=([0-9.]+)", line).group(1))
              for text in sources.values() for line in text.splitlines()
              if (fields := line.split()) and fields[0].startswith("x") and " w=" in line}
    widths.update(configuration.get("base", {}))
    sizes = dict(configuration.get("base", {}))
    for set_name, factor in configuration.get("scale", {}).items():
        for device in SETS[set_name]:
            sizes[device] = max(0.42, round(widths[device] * factor, 2))
    sizes.update(configuration.get("sizes", {}))
    cells = {cell: resized(text, sizes)
             for cell, text in sources.items()}
    for line_name, capacitance in wire.items():
        group = re.sub(rf"^(c{line_name.lower()} {line_name} VSS )[0-9.]+f", rf"\g<1>{capacitance:g}f", group, flags=re.M)
    edges = schedule(timing)
    load_lines, _ = line_loads(cells)

    out = [f"* energy sweep, configuration {name}, {'recycling' if recycling else 'baseline'} writes at tt",
           f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice tt",
           ".temp 27", f".param vdd={VDD}", ".option klu"]
    for cell, text in cells.items():
        out += [text.replace(".include", "* .include")]
    rows = configuration.get("rows", ROWS)
    extra = []
    for column in range(COLUMNS):
        extra += [f"xcell_r{row}_c{column} BL{column} BLB{column} VSS VDD VSS tayro_bitcell" for row in range(ROWS, rows)]
        extra += [f"cextra_bl{column} BL{column} VSS {0.2 * 45 * (rows - ROWS) / ROWS:g}f",
                  f"cextra_blb{column} BLB{column} VSS {0.2 * 45 * (rows - ROWS) / ROWS:g}f"] if rows > ROWS else []
    group = group.replace(".ends tayro_group", "\n".join(extra + [".ends tayro_group"]))
    out += [line for line in group.splitlines() if not line.startswith(".include")]
    out += (ROOT / "cells" / "tayro_bitcell.sp").read_text().splitlines()
    out += load_lines + [".ends tayro_line_loads", ""]

    word_lines = " ".join(f"WL{row}" for row in range(ROWS))
    out += [f"xgroup {word_lines} PRE_N WM S1 S2 S3 WD SE DQ0 DQ1 DQ2 DQ3 Q0 Q1 Q2 Q3 T1 T2 T3 VDD VDDBL_G VDDBW_G VDDBR_G VSS tayro_group",
            "xdrivers pre_n_in wm_in s1_in s2_in s3_in wd_in VSS VSS VSS VSS VSS VSS PRE_N WM S1 S2 S3 WD wl_en_unused SE aq0 aq1 aq2 aq3 "
            "VDD VDDBP_LINE VDDBW_LINE VDDBR_LINE VSS tayro_drivers"]
    out += [f"xloads{index} PRE_N WM S1 S2 S3 WD VLOAD VSS tayro_line_loads" for index in range(GROUPS - 1)]
    out += [f"cwire_{line_name.lower()}_{index} {line_name} VSS {wire[line_name]:g}f"
            for line_name in LINES for index in range(GROUPS - 1)]
    out += ["vss VSS 0 0", "vdd VDD 0 {vdd}", "vload VLOAD 0 {vdd}"]
    out += [f"v{supply.lower()} {supply} 0 {{vdd}}" for supply in
            ("VDDBL_G", "VDDBW_G", "VDDBR_G", "VDDBP_LINE", "VDDBW_LINE", "VDDBR_LINE")]
    for line_name in LINES:
        out.append(f"v{line_name.lower()}_in {line_name.lower()}_in 0 pwl({pulses(edges[line_name], recycling, line_name)})")
    for row in range(ROWS):
        if row < WRITES:
            schedule_row = [(0.0, 0.0)]
            base = 5.0 + row * PERIOD
            rise, fall = edges["WL"][0]
            schedule_row += [(base + rise, 0.0), (base + rise + 0.13, VDD), (base + fall, VDD), (base + fall + 0.13, 0.0)]
            out.append(f"vwl{row} WL{row} 0 pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in schedule_row) + ")")
        else:
            out.append(f"vwl{row} WL{row} 0 0")
    for column in range(COLUMNS):
        out.append(f"vdq{column} DQ{column} 0 pwl({data_source(column)})")

    states = [STARTS[row] if row < WRITES else row % 2 * 0b0101 for row in range(rows)]
    for row in range(rows):
        for column in range(COLUMNS):
            high = states[row] >> column & 1
            cell = f"xgroup.xcell_r{row}_c{column}"
            out.append(f".ic v({cell}.q)={VDD if high else 0} v({cell}.qb)={0 if high else VDD}")
    out.append(f".ic v(T1)={VDD / 4} v(T2)={VDD / 2} v(T3)={3 * VDD / 4}")

    start = 5.0 + (WRITES - MEASURED) * PERIOD
    stop = 5.0 + WRITES * PERIOD
    for supply in ("VDDBL_G", "VDDBW_G", "VDDBR_G", "VDDBP_LINE", "VDDBW_LINE", "VDDBR_LINE"):
        out.append(f".meas tran q_{supply.lower()} integ i(v{supply.lower()}) from={start}n to={stop}n")
    for tank in ("T1", "T2", "T3"):
        out.append(f".meas tran {tank.lower()}_start find v({tank}) at={start}n")
        out.append(f".meas tran {tank.lower()}_stop find v({tank}) at={stop}n")
    for row in range(WRITES - MEASURED, WRITES):
        for column in range(COLUMNS):
            out.append(f".meas tran q_r{row}_c{column} find v(xgroup.xcell_r{row}_c{column}.q) at={stop}n")
    out += [f".tran 0.05n {stop + 1}n 0 50p", ".end", ""]
    return "\n".join(out)


def run(name, configuration, recycling, folder):
    mode = "recycling" if recycling else "baseline"
    workdir = folder / name / mode
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (workdir / "sweep.sp").write_text(deck(name, configuration, recycling))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "sweep.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = ["q_vddbl_g", "q_vddbw_g", "q_vddbr_g", "q_vddbp_line", "q_vddbw_line", "q_vddbr_line",
              *(f"{tank}_{end}" for tank in ("t1", "t2", "t3") for end in ("start", "stop")),
              *(f"q_r{row}_c{column}" for row in range(WRITES - MEASURED, WRITES) for column in range(COLUMNS))]
    missing = [key for key in wanted if key not in values]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"{name} {mode}: ngspice exit {result.returncode}, missing {missing}; see {workdir / 'sweep.log'}")
    return values


def energies(values):
    """Energy a word write in fJ by part: the group's own parts count once for each group."""
    per_write = -VDD / MEASURED * 1e15
    group = {part: values[f"q_vddb{part}_g"] * per_write for part in ("l", "w", "r")}
    line = {part: values[f"q_vddb{part}_line"] * per_write for part in ("p", "w", "r")}
    return {"L": GROUPS * group["l"], "P": line["p"], "W": GROUPS * group["w"] + line["w"], "R": GROUPS * group["r"] + line["r"]}


def errors(values):
    """Cells of the measured writes that do not hold their word at the end."""
    count = 0
    for row in range(WRITES - MEASURED, WRITES):
        for column in range(COLUMNS):
            expected = VDD if WORDS[row] >> column & 1 else 0.0
            if abs(values[f"q_r{row}_c{column}"] - expected) > 0.1 * VDD:
                count += 1
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help="configurations to run (all when none is given)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "energy-sweep")
    args = parser.parse_args()
    names = args.names or list(CONFIGURATIONS)
    unknown = [name for name in names if name not in CONFIGURATIONS]
    if unknown:
        sys.exit(f"energy_sweep: unknown configuration {' '.join(unknown)}")

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {(name, recycling): pool.submit(run, name, CONFIGURATIONS[name], recycling, args.out)
                   for name in names for recycling in (True, False)}
    failed = False
    print(f"{'configuration':20s} {'L':>6s} {'P':>6s} {'W':>6s} {'R':>6s} {'total':>6s} {'base L':>6s} {'base P':>6s} {'base W':>6s} {'base':>6s} {'ratio':>6s} {'drift':>6s} {'errors':>6s}")
    for name in names:
        try:
            recycle = futures[(name, True)].result()
            base = futures[(name, False)].result()
        except RuntimeError as error:
            print(f"{name:20s} failed: {error}")
            failed = True
            continue
        parts, base_parts = energies(recycle), energies(base)
        total, base_total = sum(parts.values()), sum(base_parts.values())
        charge = sum(recycle[f"{tank}_stop"] - recycle[f"{tank}_start"] for tank in ("t1", "t2", "t3"))
        drift = 100 * abs(GROUPS * 1e-12 * charge * VDD / MEASURED * 1e15) / base_total
        print(f"{name:20s} {parts['L']:6.0f} {parts['P']:6.0f} {parts['W']:6.0f} {parts['R']:6.0f} {total:6.0f} "
              f"{base_parts['L']:6.0f} {base_parts['P']:6.0f} {base_parts['W']:6.0f} {base_total:6.0f} {100 * total / base_total:5.1f}% {drift:5.2f}% {errors(recycle) + errors(base):6d}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
