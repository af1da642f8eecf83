#!/usr/bin/env python3
# ============================================================================
# gmid.py    gm/ID, switch and gate delay tables from ngspice
# ============================================================================
"""Writes the sizing tables in tables/ (generated; rerun with `make tables`)."""
import csv
import os
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# ----------------------------------------------------------------- corners
# The corners are the sign-off configuration's own, so the tables and the
# benches see the same process, supply and temperature.
LIMITS = HERE.parent / "signoff" / "dulsar.limits.toml"


def read_corners(path=LIMITS):
    corners = {}
    for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
        corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if not corners:
        raise RuntimeError(f"{path} defines no corners")
    return corners


CORNERS = read_corners()
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
WIDTH = 2.0
LOADS_FF = [5, 10, 20, 50, 100]
STEP = 0.01


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck.replace("@DIR@", folder))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
        outputs = {}
        for name in sorted(Path(folder).glob("*.txt")):
            rows = [list(map(float, line.split())) for line in name.read_text().split("\n") if line.strip()]
            if not rows:
                raise RuntimeError(f"{name.name} is empty")
            outputs[name.stem] = rows
        return outputs


def header(process, vdd, temp):
    return (f"* sizing table\n.lib {LIBRARY} {process}\n.option num_threads=1\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def junction(width):
    return f"ad={width * 0.29:.3f} as={width * 0.29:.3f} pd={2 * width + 0.58:.3f} ps={2 * width + 0.58:.3f}"


# ----------------------------------------------------------------- gm/ID sweep
def gmid_deck(device, process, vdd, temp):
    model = f"sky130_fd_pr__{device}_01v8"
    lines = [header(process, vdd, temp)]
    pmos = device == "pfet"
    lines.append(f"Vg g 0 0\nVs s 0 {vdd if pmos else 0}\n")
    saves, writes = [], []
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vd{index} d{index} 0 {vdd / 2}\n")
        lines.append(f"X{index} d{index} g s s {model} w={WIDTH} l={length} {junction(WIDTH)}\n")
        inner = f"@m.x{index}.m{model}"
        fields = [f"{inner}[{name}]" for name in ("id", "gm", "gds", "vth", "cgg")]
        saves += fields
        writes.append(f"wrdata @DIR@/l{index}.txt " + " ".join(fields))
    lines.append(".control\nset wr_singlescale\nsave " + " ".join(saves) + "\n")
    lines.append(f"dc Vg 0 {vdd} {STEP}\n" + "\n".join(writes) + "\n.endc\n.end\n")
    return "".join(lines)


def gmid_rows(device, corner):
    process, vdd, temp = CORNERS[corner]
    outputs = run(gmid_deck(device, process, vdd, temp))
    rows = []
    for index, length in enumerate(LENGTHS):
        for vg, drain, gm, gds, vth, cgg in outputs[f"l{index}"]:
            vgs = vdd - vg if device == "pfet" else vg
            drain = abs(drain)
            if drain < 1e-12 or gm <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "id_ua_per_um": drain / WIDTH * 1e6,
                "gm_id_per_v": gm / drain,
                "vt_v": abs(vth),
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "ft_ghz": gm / (2 * 3.141592653589793 * abs(cgg)) / 1e9 if cgg else 0.0,
            })
    return rows


# ----------------------------------------------------------------- switch resistance
def switch_deck(process, vdd, temp):
    lines = [header(process, vdd, temp)]
    lines.append(f"Vlevel a 0 0\nVdrop a b 0.01\nVgate gate 0 {vdd}\nVbulkn 0 bn 0\nVbulkp bp 0 {vdd}\n")
    lines.append(f"Xn b gate a bn sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}\n")
    lines.append(f"Xp b 0 a bp sky130_fd_pr__pfet_01v8 w=1 l=0.15 {junction(1)}\n")
    lines.append(".control\nset wr_singlescale\nsave @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[id]\n")
    lines.append(f"dc Vlevel 0 {vdd - 0.01} 0.02\nwrdata @DIR@/switch.txt @m.xn.msky130_fd_pr__nfet_01v8[id] "
                 "@m.xp.msky130_fd_pr__pfet_01v8[id]\n.endc\n.end\n")
    return "".join(lines)


def switch_rows(corner):
    process, vdd, temp = CORNERS[corner]
    rows = []
    for level, nmos, pmos in run(switch_deck(process, vdd, temp))["switch"]:
        rows.append({
            "level_v": round(level, 4),
            "nfet_ron_kohm": 0.01 / abs(nmos) / 1e3 if abs(nmos) > 1e-12 else float("inf"),
            "pfet_ron_kohm": 0.01 / abs(pmos) / 1e3 if abs(pmos) > 1e-12 else float("inf"),
        })
    return rows


# ----------------------------------------------------------------- gate delay
def delay_deck(process, vdd, temp):
    lines = [header(process, vdd, temp)]
    lines.append("Vdd vdd 0 {vdd}\nVin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)\n")
    measures = []
    for index, load in enumerate(LOADS_FF):
        lines.append(f"Xn{index} out{index} in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction(0.42)}\n")
        lines.append(f"Xp{index} out{index} in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {junction(0.84)}\n")
        lines.append(f"C{index} out{index} 0 {load}f\n")
        measures.append(f"meas tran fall{index} trig v(in) val={vdd / 2} rise=1 targ v(out{index}) val={vdd / 2} fall=1")
        measures.append(f"meas tran rise{index} trig v(in) val={vdd / 2} fall=1 targ v(out{index}) val={vdd / 2} rise=1")
    names = " ".join(f"fall{index} rise{index}" for index in range(len(LOADS_FF)))
    lines.append(".control\nset wr_singlescale\ntran 2p 12n\n" + "\n".join(measures) + "\n")
    lines.append(f"let result = vector(1)\nprint {names}\n")
    lines.append("echo " + " ".join(f"$&fall{index} $&rise{index}" for index in range(len(LOADS_FF))) +
                 " > @DIR@/delay.txt\n.endc\n.end\n")
    return "".join(lines)


def delay_rows(corner):
    process, vdd, temp = CORNERS[corner]
    values = run(delay_deck(process, vdd, temp))["delay"][0]
    return [{"load_ff": load, "tphl_ps": values[2 * index] * 1e12, "tplh_ps": values[2 * index + 1] * 1e12}
            for index, load in enumerate(LOADS_FF)]


# ----------------------------------------------------------------- output
def write(name, rows):
    path = HERE / name
    with path.open("w", newline="") as handle:
        handle.write("# generated by tables/gmid.py; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})
    print(f"wrote {path.relative_to(HERE.parent)} ({len(rows)} rows)")


def main():
    jobs = {}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        for corner in CORNERS:
            for device in ("nfet", "pfet"):
                jobs[f"gmid_{device}_{corner}.csv"] = pool.submit(gmid_rows, device, corner)
            jobs[f"switch_{corner}.csv"] = pool.submit(switch_rows, corner)
            jobs[f"delay_{corner}.csv"] = pool.submit(delay_rows, corner)
        for name, job in jobs.items():
            write(name, job.result())
    return 0


if __name__ == "__main__":
    sys.exit(main())
