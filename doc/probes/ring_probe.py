#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

REPO = pathlib.Path(__file__).resolve().parents[2]
OUTPUT = REPO / "build" / "probes" / "issue4"

# TYPES AND POINTS
TYPES = {  # length in um, width in multiples of met1 WIDTH
    "I": (100.0, 1),
    "II": (1000.0, 1),
    "III": (1000.0, 2),
    "IV": (3000.0, 1),
}
FIRST_GUESS_PS = {"I": 586.5, "II": 2707.7, "III": 2610.0, "IV": 9350.0}  # earlier probes, nominal
POINTS = {  # C scale, R scale
    "outside": (1.20, 0.60),
    "nominal": (1.00, 1.00),
    "Cmax": (1.17, 0.78),
    "Cmin": (0.83, 1.22),
    "RCmax": (0.92, 1.25),
    "RCmin": (1.08, 0.75),
}
CORNERS = ["nominal", "Cmax", "Cmin", "RCmax", "RCmin"]
SLOPE_TYPES = ["I", "II", "IV"]

STARTUP_CYCLES = 5
MEASURED_CYCLES = 20
STEPS_PER_PERIOD = 200
STEP_AGREEMENT = 0.02
SETTLED_PPM = 1000.0
SECTIONS = 5
STAGES = 5
PROBE_NODE = "s1_0"


class ProbeError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ProbeError("PDK_ROOT is not set")
    return pathlib.Path(root) / "sky130A"


# MET1 FROM THE TECH LEF
def read_met1():
    path = kit_root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    text = path.read_text()
    block = re.search(r"^LAYER met1\b(.*?)^END met1\b", text, re.S | re.M)
    if not block:
        raise ProbeError(f"no LAYER met1 in {path}")
    body = "\n".join(line.split("#")[0] for line in block.group(1).splitlines())
    patterns = {
        "width": r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;",
        "rpersq": r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;",
        "cpersqdist": r"^\s*CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)\s*;",
        "edge": r"^\s*EDGECAPACITANCE\s+([0-9.eE+-]+)\s*;",
    }
    values = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, body, re.M)
        if len(found) != 1:
            raise ProbeError(f"met1 {key}: {len(found)} matches in {path}")
        values[key] = float(found[0])
    return values


def wire_per_um(met1, multiple):
    width = met1["width"] * multiple
    ohm_per_um = met1["rpersq"] / width
    farad_per_um = (met1["cpersqdist"] * width + 2.0 * met1["edge"]) * 1e-12
    return width, ohm_per_um, farad_per_um


def stage_wire(met1, kind, c_scale, r_scale, multiple=None):
    length, default_multiple = TYPES[kind]
    _, ohm_per_um, farad_per_um = wire_per_um(met1, multiple or default_multiple)
    return ohm_per_um * length * r_scale, farad_per_um * length * c_scale


# DECK
def write_deck(folder, kind, c_scale, r_scale, step_s, stop_s, met1):
    resistance, capacitance = stage_wire(met1, kind, c_scale, r_scale)
    kit = kit_root()
    cells = REPO / "build" / "extracted"
    lines = [
        f"* wirco probe ring type {kind} at C {c_scale:.2f} R {r_scale:.2f}",
        f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" tt',
        f'.include "{cells}/sky130_fd_sc_hd__nand2_4.spice"',
        f'.include "{cells}/sky130_fd_sc_hd__inv_4.spice"',
        ".temp 25",
        "vpwr vpwr 0 1.8",
        "ven en 0 1.8",
        "",
        "* STAGES",
        f"xstage1 en s{STAGES}_{SECTIONS} 0 0 vpwr vpwr s1_0 sky130_fd_sc_hd__nand2_4",
    ]
    for stage in range(2, STAGES + 1):
        lines.append(
            f"xstage{stage} s{stage - 1}_{SECTIONS} 0 0 vpwr vpwr s{stage}_0 sky130_fd_sc_hd__inv_4"
        )

    lines += ["", "* STAGE WIRES"]
    for stage in range(1, STAGES + 1):
        for section in range(1, SECTIONS + 1):
            lines.append(
                f"rwire{stage}_{section} s{stage}_{section - 1} s{stage}_{section} "
                f"{resistance / SECTIONS:.9e}"
            )
        for node in range(SECTIONS + 1):
            share = 1 if node in (0, SECTIONS) else 2
            lines.append(
                f"cwire{stage}_{node} s{stage}_{node} 0 {capacitance * share / (2 * SECTIONS):.9e}"
            )

    # Opposite values on neighbouring outputs, and a conflict across the ring's closure, start it at once.
    kick = " ".join(f"v(s{stage}_0)={1.8 if stage % 2 else 0.0}" for stage in range(1, STAGES + 1))
    first = STARTUP_CYCLES + 1
    middle = first + MEASURED_CYCLES // 2
    last = first + MEASURED_CYCLES
    lines += [
        "",
        "* RUN",
        f".ic {kick}",
        f".save v({PROBE_NODE})",
        f".tran {step_s:.6e} {stop_s:.6e} 0 {step_s:.6e}",
        f".meas tran t_first when v({PROBE_NODE})=0.9 rise={first}",
        f".meas tran t_middle when v({PROBE_NODE})=0.9 rise={middle}",
        f".meas tran t_last when v({PROBE_NODE})=0.9 rise={last}",
        ".end",
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.sp").write_text("\n".join(lines))

    spinit = (kit / "libs.tech/combined/spinit").read_text()
    (folder / ".spiceinit").write_text(spinit.rstrip("\n") + "\nset num_threads=1\n")
    return resistance, capacitance


def run_deck(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "ring.sp"], cwd=folder, env=environment,
        capture_output=True, text=True,
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise ProbeError(f"{folder}: ngspice exit {result.returncode}")
    for line in output.splitlines():
        if line.lstrip().lower().startswith("error") or "no such" in line.lower():
            raise ProbeError(f"{folder}: {line.strip()}")
    times = {}
    for name in ("t_first", "t_middle", "t_last"):
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
        if len(found) != 1:
            raise ProbeError(f"{folder}: {name} not measured")
        times[name] = float(found[0])
    return times


# ONE OSCILLATOR AT ONE POINT
def measure(kind, point, c_scale, r_scale, met1, step_divisor=1.0):
    tag = f"type{kind}_{point}" + ("" if step_divisor == 1.0 else f"_step{step_divisor:g}")
    folder = OUTPUT / "runs" / tag
    period = FIRST_GUESS_PS[kind] * 1e-12
    for _ in range(4):
        step = period / STEPS_PER_PERIOD / step_divisor
        stop = period * (STARTUP_CYCLES + MEASURED_CYCLES + 3) * 1.3
        resistance, capacitance = write_deck(folder, kind, c_scale, r_scale, step, stop, met1)
        times = run_deck(folder)
        measured = (times["t_last"] - times["t_first"]) / MEASURED_CYCLES
        early = (times["t_middle"] - times["t_first"]) / (MEASURED_CYCLES // 2)
        late = (times["t_last"] - times["t_middle"]) / (MEASURED_CYCLES // 2)
        drift_ppm = (late - early) / measured * 1e6
        wanted = measured / STEPS_PER_PERIOD / step_divisor
        if abs(step / wanted - 1.0) <= STEP_AGREEMENT:
            if abs(drift_ppm) > SETTLED_PPM:
                raise ProbeError(f"{tag}: period still moving, {drift_ppm:.0f} ppm between halves")
            return {
                "type": kind, "point": point, "c_scale": c_scale, "r_scale": r_scale,
                "step_divisor": step_divisor,
                "resistance_ohm": resistance, "capacitance_ff": capacitance * 1e15,
                "step_ps": step * 1e12, "period_ps": measured * 1e12, "drift_ppm": drift_ppm,
            }
        period = measured
    raise ProbeError(f"{tag}: step did not settle to period/{STEPS_PER_PERIOD}")


def run_all(jobs, met1):
    work = [(kind, point) for kind in SLOPE_TYPES for point in POINTS]
    work.append(("III", "outside"))
    checks = [("I", "outside", 2.0), ("IV", "outside", 2.0)]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, kind, point, *POINTS[point], met1) for kind, point in work]
        futures += [
            pool.submit(measure, kind, point, *POINTS[point], met1, divisor)
            for kind, point, divisor in checks
        ]
        for future in futures:
            results.append(future.result())
    return results


# TABLES
def slope(lengths, errors):
    mean_x = sum(lengths) / len(lengths)
    mean_y = sum(errors) / len(errors)
    sxx = sum((x - mean_x) ** 2 for x in lengths)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(lengths, errors))
    gradient = sxy / sxx
    return gradient, mean_y - gradient * mean_x


def report(results):
    runs = {(r["type"], r["point"]): r for r in results if r["step_divisor"] == 1.0}
    halved = {(r["type"], r["point"]): r for r in results if r["step_divisor"] != 1.0}

    print("| Type | Point | C scale | R scale | R per wire (ohm) | C per wire (fF) | Max step (ps) | Period (ps) | Drift (ppm) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (kind, point), r in runs.items():
        print(f"| {kind} | {point} | {r['c_scale']:.2f} | {r['r_scale']:.2f} | {r['resistance_ohm']:.1f} "
              f"| {r['capacitance_ff']:.2f} | {r['step_ps']:.2f} | {r['period_ps']:.1f} | {r['drift_ppm']:.0f} |")
    print()

    print("| Type | Point | Step (ps) | Period (ps) | Change against period/200 |")
    print("|---|---|---|---|---|")
    for key, r in halved.items():
        base = runs[key]
        change = (r["period_ps"] / base["period_ps"] - 1.0) * 100.0
        print(f"| {key[0]} | {key[1]} | {r['step_ps']:.2f} | {r['period_ps']:.1f} | {change:+.3f}% |")
    print()

    lengths = [TYPES[kind][0] / 1000.0 for kind in SLOPE_TYPES]
    print("| Corner | Error I | Error II | Error IV | LS slope (%/mm) | Slope x 3 mm | Gap to IV (pp) "
          "| LS line at 3 mm | Gap to IV (pp) | Slope I to II (%/mm) | Slope II to IV (%/mm) | Holds |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        errors = []
        for kind in SLOPE_TYPES:
            outside = runs[(kind, "outside")]["period_ps"]
            errors.append((runs[(kind, corner)]["period_ps"] - outside) / outside * 100.0)
        gradient, intercept = slope(lengths, errors)
        implied = gradient * 3.0
        line_at_3mm = intercept + gradient * 3.0
        near_first = (errors[1] - errors[0]) / (lengths[1] - lengths[0])
        near_second = (errors[2] - errors[1]) / (lengths[2] - lengths[1])
        own = errors[2]
        holds = implied * own < 0.0 or abs(implied - own) > 1.0
        print(f"| {corner} | {errors[0]:+.2f}% | {errors[1]:+.2f}% | {own:+.2f}% | {gradient:+.3f} "
              f"| {implied:+.2f}% | {implied - own:+.2f} | {line_at_3mm:+.2f}% | {line_at_3mm - own:+.2f} "
              f"| {near_first:+.3f} | {near_second:+.3f} | {'yes' if holds else 'no'} |")


# SPEF FOR THE CUT RING
def write_spef(path, resistance, capacitance_ff, label):
    nets = [("s1", "stage1:Y", "stage2:A"), ("s2", "stage2:Y", "stage3:A"),
            ("s3", "stage3:Y", "stage4:A"), ("s4", "stage4:Y", "stage5:A"),
            ("ring_out", "stage5:Y", "ring_out")]
    lines = [
        '*SPEF "IEEE 1481-1998"',
        '*DESIGN "rosc_cut"',
        '*DATE "probe"',
        '*VENDOR "wirco"',
        '*PROGRAM "ring_probe.py"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {label}",
        "",
        "*PORTS",
        "en I",
        "ring_in I",
        "ring_out O",
        "",
    ]
    for net, driver, load in nets:
        nodes = [driver] + [f"{net}:{index}" for index in range(1, SECTIONS)] + [load]
        lines += [f"*D_NET {net} {capacitance_ff:.6f}", "*CONN"]
        lines.append(f"*I {driver} O")
        lines.append(f"*I {load} I" if ":" in load else f"*P {load} O")
        lines.append("*CAP")
        for index, node in enumerate(nodes):
            share = 1 if index in (0, SECTIONS) else 2
            lines.append(f"{index + 1} {node} {capacitance_ff * share / (2 * SECTIONS):.6f}")
        lines.append("*RES")
        for index in range(SECTIONS):
            lines.append(f"{index + 1} {nodes[index]} {nodes[index + 1]} {resistance / SECTIONS:.6f}")
        lines += ["*END", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def spef_pair(met1):
    c_scale, r_scale = POINTS["outside"]
    for multiple, name in ((2, "type3_w028.spef"), (1, "type3_w014.spef")):
        resistance, capacitance = stage_wire(met1, "III", c_scale, r_scale, multiple)
        width = met1["width"] * multiple
        label = f"type III stage wires, 1000 um, per-um values of a {width:.2f} um wire, C {c_scale:.2f} R {r_scale:.2f}"
        write_spef(OUTPUT / "spef" / name, resistance, capacitance * 1e15, label)
        print(f"| {name} | {width:.2f} | {resistance:.1f} | {capacitance * 1e15:.2f} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["periods", "spef"])
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    met1 = read_met1()
    for multiple in (1, 2):
        width, ohm_per_um, farad_per_um = wire_per_um(met1, multiple)
        print(f"met1 {width:.2f} um: {ohm_per_um:.4f} ohm/um, {farad_per_um * 1e15:.5f} fF/um")
    print()

    if arguments.step == "periods":
        report(run_all(arguments.jobs, met1))
    else:
        spef_pair(met1)


if __name__ == "__main__":
    try:
        main()
    except ProbeError as error:
        sys.exit(f"ring_probe: {error}")
