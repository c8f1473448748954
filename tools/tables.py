#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# The kit has no section with slow devices and high resistors, so the passives come from hh and ll.
CORNERS = {
    "tt": {"lib": "tt", "passives": "tt", "temp": 27, "vdd": 1.8},
    "ss": {"lib": "ss", "passives": "hh", "temp": 125, "vdd": 1.71},
    "ff": {"lib": "ff", "passives": "ll", "temp": -40, "vdd": 1.89},
}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
DRAIN_VOLTAGES = [0.2, 0.5, 0.9]
WIDTH = 10.0
FANOUTS = [1, 2, 4]
RESISTORS = [(1.41, 2.5), (1.41, 33.0), (0.35, 40.0)]  # load, replica and clock bias poly, um
INVERTER = (1.0, 2.0)  # nfet and pfet width, um

MOS_COLUMNS = ["gm", "gds", "cgg", "id", "vth"]


def device_name(kind, index):
    return f"@m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8"


def mos_deck(corner, datafile):
    lines = [
        f"mos tables {corner['lib']}",
        f".lib {MODELS} {corner['lib']}",
        f".temp {corner['temp']}",
        "vg g 0 0",
        "vd d 0 0.9",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} d g 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH} l={length}")
        lines.append(f"xp{index} dp gp 0 0 sky130_fd_pr__pfet_01v8 w={WIDTH} l={length}")
    vectors = []
    for kind in ("n", "p"):
        for index in range(len(LENGTHS)):
            vectors += [f"{device_name(kind, index)}[{column}]" for column in MOS_COLUMNS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(vectors)]
    for vds in DRAIN_VOLTAGES:
        lines += [
            f"alter vd = {vds}",
            "dc vg 0 1.8 0.01",
            f"wrdata {datafile}_{vds} " + " ".join(vectors),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(corner, datafile):
    vdd = corner["vdd"]
    wn, wp = INVERTER
    lines = [
        f"inverter delay {corner['lib']}",
        f".lib {MODELS} {corner['lib']}",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vin src 0 pulse(0 {vdd} 200p 50p 50p 1n 2.2n)",
        "rin src in 100",
    ]

    def inverter(name, a, y):
        return (f"x{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29 * wn:.3g} as={0.29 * wn:.3g} "
                f"pd={2 * (wn + 0.29):.3g} ps={2 * (wn + 0.29):.3g}\n"
                f"x{name}p {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29 * wp:.3g} as={0.29 * wp:.3g} "
                f"pd={2 * (wp + 0.29):.3g} ps={2 * (wp + 0.29):.3g}")

    for fanout in FANOUTS:
        lines.append(inverter(f"s{fanout}", "in", f"a{fanout}"))
        lines.append(inverter(f"d{fanout}", f"a{fanout}", f"y{fanout}"))
        for load in range(fanout):
            lines.append(inverter(f"l{fanout}_{load}", f"y{fanout}", f"z{fanout}_{load}"))
    lines += [".control", "set num_threads=1", "option method=trap", "tran 1p 4.4n"]
    names = []
    for fanout in FANOUTS:
        for edge, sense in (("tphl", ("rise", "fall")), ("tplh", ("fall", "rise"))):
            name = f"{edge}{fanout}"
            names.append(name)
            lines += [
                f"let {name} = 1e99",
                f"meas tran {name} trig v(a{fanout}) val={vdd / 2} {sense[0]}=2 "
                f"targ v(y{fanout}) val={vdd / 2} {sense[1]}=2",
            ]
    lines.append(f"print {' '.join(names)} > {datafile}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(corner, datafile):
    lines = [f"poly resistors {corner['passives']}", f".lib {MODELS} {corner['passives']}", f".temp {corner['temp']}"]
    for index, (width, length) in enumerate(RESISTORS):
        lines.append(f"v{index} a{index} 0 1")
        lines.append(f"x{index} a{index} 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = -1/i(v{index})" for index in range(len(RESISTORS))]
    lines.append("print " + " ".join(f"r{index}" for index in range(len(RESISTORS))) + f" > {datafile}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_table(name, corner, workdir):
    datafile = workdir / f"res_{name}.txt"
    run_deck(resistor_deck(corner, datafile), workdir, f"res_{name}")
    values = {}
    for line in datafile.read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    table = []
    for index, (width, length) in enumerate(RESISTORS):
        if f"r{index}" not in values:
            sys.exit(f"resistor {index} missing at {name}")
        table.append({"corner": name, "w_um": width, "l_um": length, "ohms": values[f"r{index}"]})
    return table


def run_deck(text, workdir, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            sys.exit(f"{path}: expected {count + 1} columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        sys.exit(f"{path}: no data")
    return rows


def mos_table(name, corner, workdir):
    base = workdir / f"mos_{name}"
    run_deck(mos_deck(corner, base), workdir, f"mos_{name}")
    table = []
    for vds in DRAIN_VOLTAGES:
        rows = read_columns(f"{base}_{vds}", 2 * len(LENGTHS) * len(MOS_COLUMNS))
        for row in rows:
            vgs = row[0]
            values = row[1:]
            for kind_index, kind in enumerate(("nfet_01v8", "pfet_01v8")):
                for index, length in enumerate(LENGTHS):
                    offset = (kind_index * len(LENGTHS) + index) * len(MOS_COLUMNS)
                    gm, gds, cgg, drain, vth = values[offset:offset + len(MOS_COLUMNS)]
                    drain = abs(drain)
                    if drain < 1e-12 or gds <= 0 or cgg <= 0:
                        continue
                    table.append({
                        "device": kind, "l_um": length, "vgs": round(vgs, 4), "vds": vds,
                        "id_per_w": drain / WIDTH, "gm_id": gm / drain, "gm_gds": gm / gds,
                        "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9, "cgg_per_w": cgg / WIDTH,
                        "vth": abs(vth),
                    })
    return table


def inverter_table(name, corner, workdir):
    datafile = workdir / f"inv_{name}.txt"
    run_deck(inverter_deck(corner, datafile), workdir, f"inv_{name}")
    values = {}
    for line in datafile.read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    table = []
    for fanout in FANOUTS:
        delays = [values.get(f"tphl{fanout}", 1e99), values.get(f"tplh{fanout}", 1e99)]
        if max(delays) > 1e98:
            sys.exit(f"inverter delay measure failed at {name}, fan-out {fanout}")
        table.append({"corner": name, "wn_um": INVERTER[0], "wp_um": INVERTER[1], "fanout": fanout,
                      "tphl_ps": delays[0] * 1e12, "tplh_ps": delays[1] * 1e12})
    return table


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables from the kit models")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    inverters = []
    resistors = []
    with tempfile.TemporaryDirectory() as temporary:
        workdir = Path(temporary)
        for name in args.corners:
            corner = CORNERS[name]
            write_csv(out / f"mos_{name}.csv", mos_table(name, corner, workdir))
            inverters += inverter_table(name, corner, workdir)
            resistors += resistor_table(name, corner, workdir)
    write_csv(out / "inverter.csv", inverters)
    write_csv(out / "resistor.csv", resistors)
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()
