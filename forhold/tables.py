"""gm/ID and delay tables for sizing, generated from ngspice at the sign-off corners."""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# name: (process, res/cap, temperature, supply), as in the sign-off corners
CORNERS = {
    "typ": ("tt", "typ", 27, 1.2),
    "slow_cold": ("ss", "wcs", -20, 1.08),
    "slow_hot": ("ss", "wcs", 85, 1.08),
    "fast_hot": ("ff", "bcs", 85, 1.32),
}

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH_UM = 2.0
VDS_V = [0.15, 0.3, 0.6]
VGS_STEP_V = 0.02

INVERTER_NMOS_UM = [0.5, 1.0, 2.0, 4.0]
LOADS_FF = [2, 5, 10, 20, 50]
GMID_COLUMNS = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth", "cgg_ff_per_um"]


def header(corner):
    process, passive, temp, vdd = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def diffusion(width_um):
    """Source and drain area and perimeter of a single-finger device, 0.34 um contacted diffusion."""
    return f"as={width_um * 0.34:.4g}p ad={width_um * 0.34:.4g}p ps={2 * (width_um + 0.34):.4g}u pd={2 * (width_um + 0.34):.4g}u"


def run_ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    spiceinit = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (Path(folder) / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def measures(output, prefixes):
    """Values of ngspice's meas lines whose names start with one of the prefixes."""
    measured = {}
    for line in output.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower().startswith(prefixes):
            measured[parts[0].lower()] = float(parts[2])
    return measured


def read_wrdata(path, names):
    """wrdata writes a scale column before every vector; keep the first scale and the vectors."""
    data = np.loadtxt(path, ndmin=2)
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# GM/ID
def gmid_rows(device, corner, folder):
    polarity = 1 if device == "nmos" else -1
    parameters = ["ids", "gm", "gds", "vth", "cgg"]
    rows = []
    for length in LENGTHS_UM:
        for vds in VDS_V:
            instance = f"n.xm.nsg13_lv_{device}"
            saves = " ".join(f"@{instance}[{name}]" for name in parameters)
            deck = "\n".join([
                f"gm/ID sweep {device} {corner}",
                header(corner),
                f"vd d 0 {polarity * vds}",
                "vg g 0 0",
                f"xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u {diffusion(WIDTH_UM)}",
                ".control",
                "set num_threads=1",
                f"save {saves}",
                f"dc vg 0 {polarity * 1.2} {polarity * VGS_STEP_V}",
                f"wrdata sweep.txt {saves}",
                ".endc",
                ".end",
                "",
            ])
            run_ngspice(deck, folder)
            data = read_wrdata(Path(folder) / "sweep.txt", parameters)
            vgs = np.abs(data["scale"])
            for index in range(len(vgs)):
                current = abs(data["ids"][index])
                if current < 1e-9 * WIDTH_UM:
                    continue
                gm = abs(data["gm"][index])
                gds = abs(data["gds"][index])
                cgg = abs(data["cgg"][index])
                rows.append([
                    length, round(vgs[index], 4), vds, current / WIDTH_UM, gm / current,
                    gm / gds if gds > 0 else float("inf"), gm / (2 * np.pi * cgg) / 1e9 if cgg > 0 else 0.0,
                    abs(data["vth"][index]), cgg / WIDTH_UM * 1e15,
                ])
    return rows


# DELAY
def delay_rows(corner, folder):
    vdd = CORNERS[corner][3]
    lines = [f"inverter delay {corner}", header(corner), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)"]
    cases = []
    for wn in INVERTER_NMOS_UM:
        wp = 2 * wn
        for load in LOADS_FF:
            name = f"w{int(wn * 100)}c{load}"
            lines += [
                f"xp{name} o{name} in vdd vdd sg13_lv_pmos w={wp}u l=0.13u {diffusion(wp)}",
                f"xn{name} o{name} in 0 0 sg13_lv_nmos w={wn}u l=0.13u {diffusion(wn)}",
                f"c{name} o{name} 0 {load}f",
            ]
            cases.append((wn, wp, load, name))
    lines += [".control", "set num_threads=1", "tran 1p 4.2n"]
    for _, _, _, name in cases:
        lines += [
            f"meas tran tf_{name} trig v(in) val={vdd / 2} rise=1 targ v(o{name}) val={vdd / 2} fall=1",
            f"meas tran tr_{name} trig v(in) val={vdd / 2} fall=1 targ v(o{name}) val={vdd / 2} rise=1",
            f"meas tran ef_{name} trig v(o{name}) val={0.8 * vdd} fall=1 targ v(o{name}) val={0.2 * vdd} fall=1",
            f"meas tran er_{name} trig v(o{name}) val={0.2 * vdd} rise=1 targ v(o{name}) val={0.8 * vdd} rise=1",
        ]
    lines += [".endc", ".end", ""]
    measured = measures(run_ngspice("\n".join(lines), folder), ("tf_", "tr_", "ef_", "er_"))
    rows = []
    for wn, wp, load, name in cases:
        keys = [f"{kind}_{name}".lower() for kind in ("tf", "tr", "ef", "er")]
        if any(key not in measured for key in keys):
            raise RuntimeError(f"delay measure missing for {name} at {corner}")
        fall, rise, fall_edge, rise_edge = (measured[key] * 1e12 for key in keys)
        rows.append([wn, wp, load, round(fall, 2), round(rise, 2), round(fall_edge, 2), round(rise_edge, 2)])
    return rows


# KIT DELAY CELLS
DELAY_CELLS = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
DELAY_CELL_LOAD_FF = 5


def delay_cell_rows(corner, folder):
    vdd = CORNERS[corner][3]
    cells = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f"delay cells {corner}", header(corner), f".include {cells}", "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)"]
    for index, cell in enumerate(DELAY_CELLS):
        lines += [f"x{index} o{index} in vdd 0 {cell}", f"c{index} o{index} 0 {DELAY_CELL_LOAD_FF}f"]
    lines += [".control", "set num_threads=1", "tran 1p 4.2n"]
    for index, _ in enumerate(DELAY_CELLS):
        lines += [
            f"meas tran tr_{index} trig v(in) val={vdd / 2} rise=1 targ v(o{index}) val={vdd / 2} rise=1",
            f"meas tran tf_{index} trig v(in) val={vdd / 2} fall=1 targ v(o{index}) val={vdd / 2} fall=1",
        ]
    lines += [".endc", ".end", ""]
    measured = measures(run_ngspice("\n".join(lines), folder), ("tr_", "tf_"))
    rows = []
    for index, cell in enumerate(DELAY_CELLS):
        keys = [f"tr_{index}", f"tf_{index}"]
        if any(key not in measured for key in keys):
            raise RuntimeError(f"delay measure missing for {cell} at {corner}")
        rows.append([cell, DELAY_CELL_LOAD_FF, round(measured[keys[0]] * 1e12, 1), round(measured[keys[1]] * 1e12, 1)])
    return rows


def write_table(path, generator_note, columns, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {generator_note}\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    note = "generated by forhold/tables.py (make tables); do not edit"
    for corner in arguments.corners:
        with tempfile.TemporaryDirectory(prefix="tables_") as folder:
            for device in ("nmos", "pmos"):
                write_table(out / f"gmid_{device}_{corner}.csv", f"{note}; sg13_lv_{device} w={WIDTH_UM}u, per um of width",
                            GMID_COLUMNS, gmid_rows(device, corner, folder))
            write_table(out / f"delay_{corner}.csv", f"{note}; inverter l=0.13u, wp=2 wn, 50 ps input edge, delay and 20-80 edge in ps",
                        ["wn_um", "wp_um", "load_ff", "t_fall_ps", "t_rise_ps", "edge_fall_ps", "edge_rise_ps"],
                        delay_rows(corner, folder))
            write_table(out / f"delaycell_{corner}.csv", f"{note}; kit delay cells, 50 ps input edge, delay in ps",
                        ["cell", "load_ff", "t_rise_ps", "t_fall_ps"], delay_cell_rows(corner, folder))
        print(f"tables written for {corner}")


if __name__ == "__main__":
    main()
