"""gm/ID and delay tables from ngspice sweeps: deck text, parsing and lookup."""

import csv
import math
from pathlib import Path

import numpy as np

MODEL_LIB = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 85},
}

# pfet_01v8_lvt has no model bin below L = 0.35 um
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": [0.15, 0.5, 1, 2, 4]},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": [0.15, 0.5, 1, 2, 4]},
    "pfet_01v8": {"polarity": "p", "lengths": [0.15, 0.5, 1, 2, 4]},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": [0.35, 0.5, 1, 2, 4]},
}
WIDTHS = [1, 2, 5]
VGS_STEP = 0.01

INVERTER_WIDTHS = [0.42, 0.84, 1.68, 3.36]
INVERTER_LOAD_F = 10e-15
SWITCH_WIDTHS = [0.42, 1, 2, 4]
SWITCH_FLAVOURS = {"std": ("nfet_01v8", "pfet_01v8", 0.15), "lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.35)}
SWITCH_VOLTAGES = (0.2, 1.0, 0.05)
OP_PARAMS = ["id", "gm", "gds", "cgg", "vdsat", "vth"]


class SweepError(RuntimeError):
    """ngspice output that is missing, short or not numeric."""


def junctions(width, fingers=1):
    """ad, as, pd and ps of a device of total width W split in fingers."""
    finger = width / fingers
    area = 0.29 * width
    perimeter = 2 * (finger + 0.29) * fingers
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos_name(device, length, width):
    return f"x{device}_l{length:g}_w{width:g}".replace(".", "p")


def op_vector(device, length, width, param):
    return f"@m.{mos_name(device, length, width)}.msky130_fd_pr__{device}[{param}]"


def deck_text(corner, pdk_root, data_dir):
    """One deck per corner: transistor sweeps, switch Ron and inverter delay."""
    conditions = CORNERS[corner]
    vdd = conditions["vdd"]
    lines = [
        f"sizing sweeps {corner}",
        f".lib {MODEL_LIB.format(pdk=pdk_root)} {conditions['process']}",
        f".temp {conditions['temp']}",
        f".param vdd={vdd}",
        "",
        "* transistors, source and body at 0, pfet driven negative",
        "vgate g 0 0",
        "egate_p gp 0 g 0 -1",
        f"vdrain_n dn 0 {vdd / 2}",
        f"vdrain_p dp 0 {-vdd / 2}",
    ]
    saves = []
    for device, info in DEVICES.items():
        gate, drain = ("g", "dn") if info["polarity"] == "n" else ("gp", "dp")
        for length in info["lengths"]:
            for width in WIDTHS:
                lines.append(f"{mos_name(device, length, width)} {drain} {gate} 0 0 "
                             f"sky130_fd_pr__{device} w={width} l={length} {junctions(width)}")
                saves += [op_vector(device, length, width, p) for p in OP_PARAMS]

    lines += ["", "* transmission gates, 1 mV across each", f"vcommon a 0 {SWITCH_VOLTAGES[0]}",
              "vhigh on 0 {vdd}"]
    for flavour, (nmos, pmos, length) in SWITCH_FLAVOURS.items():
        for width in SWITCH_WIDTHS:
            tag = f"{flavour}_w{width:g}".replace(".", "p")
            lines += [f"vsense_{tag} b_{tag} a 1m",
                      f"xn_{tag} a on b_{tag} 0 sky130_fd_pr__{nmos} w={width} l={length} {junctions(width)}",
                      f"xp_{tag} a 0 b_{tag} on sky130_fd_pr__{pmos} w={2 * width:g} l={length} "
                      f"{junctions(2 * width)}"]
            saves.append(f"i(vsense_{tag})")

    lines += ["", "* inverters, pfet twice the nfet, fixed load",
              "vsupply vs 0 {vdd}",
              "vinput in 0 pulse(0 {vdd} 100p 50p 50p 2n 4n)"]
    measures = []
    for width in INVERTER_WIDTHS:
        tag = f"w{width:g}".replace(".", "p")
        lines += [f"xinv_n_{tag} out_{tag} in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}",
                  f"xinv_p_{tag} out_{tag} in vs vs sky130_fd_pr__pfet_01v8 w={2 * width:g} l=0.15 "
                  f"{junctions(2 * width)}",
                  f"cload_{tag} out_{tag} 0 {INVERTER_LOAD_F}"]
        half = vdd / 2
        measures += [f"meas tran tphl_{tag} trig v(in) val={half} rise=1 targ v(out_{tag}) val={half} fall=1",
                     f"meas tran tplh_{tag} trig v(in) val={half} fall=1 targ v(out_{tag}) val={half} rise=1"]

    data = Path(data_dir)
    transistor_saves = [s for s in saves if s.startswith("@")]
    switch_saves = [s for s in saves if s.startswith("i(")]
    waveforms = ["v(in)"] + [f"v(out_w{w:g})".replace(".", "p") for w in INVERTER_WIDTHS]
    data = Path(data_dir)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(transistor_saves),
              f"dc vgate 0 {vdd} {VGS_STEP}",
              f"wrdata {data / 'transistors.txt'} " + " ".join(transistor_saves),
              "delete all",
              "save " + " ".join(switch_saves),
              f"dc vcommon {SWITCH_VOLTAGES[0]} {SWITCH_VOLTAGES[1]} {SWITCH_VOLTAGES[2]}",
              f"wrdata {data / 'switches.txt'} " + " ".join(switch_saves),
              "delete all",
              "save " + " ".join(waveforms),
              "tran 5p 4.2n"]
    lines += measures
    lines += [f"echo delay_{m.split()[2]} = $&{m.split()[2]}" for m in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, expected_names):
    """Columns of a wrdata file (single scale, with names) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no ngspice output")
    text = path.read_text().split("\n")
    header = text[0].split()
    if len(header) < 2:
        raise SweepError(f"{path}: no header")
    names = header[1:]
    missing = [n for n in expected_names if n.lower() not in [h.lower() for h in names]]
    if missing:
        raise SweepError(f"{path}: missing vectors {missing[:3]}")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two points")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{path}: non-finite values")
    columns = {"sweep": values[:, 0]}
    for index, name in enumerate(names):
        columns[name.lower()] = values[:, index + 1]
    return columns


def transistor_rows(vgs, op, length, width):
    """Table rows of one device from its operating-point vectors (magnitudes)."""
    current = np.abs(op["id"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    cgg = np.abs(op["cgg"])
    if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise SweepError(f"L={length} W={width}: zero current, gds or cgg")
    rows = []
    for k in range(len(vgs)):
        rows.append({
            "length_um": length,
            "width_um": width,
            "vgs": abs(vgs[k]),
            "id_a": current[k],
            "gm_id": gm[k] / current[k],
            "id_w": current[k] / width,
            "gm_gds": gm[k] / gds[k],
            "ft_hz": gm[k] / (2 * math.pi * cgg[k]),
            "vdsat": abs(op["vdsat"][k]),
            "vth": abs(op["vth"][k]),
        })
    return rows


TRANSISTOR_FIELDS = ["length_um", "width_um", "vgs", "id_a", "gm_id", "id_w", "gm_gds", "ft_hz", "vdsat", "vth"]


def write_csv(path, rows, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def load_table(path):
    """Rows of a transistor CSV as a dict of numpy columns."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no table")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(TRANSISTOR_FIELDS) - set(rows[0]):
        raise SweepError(f"{path}: not a transistor table")
    return {f: np.array([float(r[f]) for r in rows]) for f in TRANSISTOR_FIELDS}


def _at_length_width(table, length, width):
    pick = np.isclose(table["length_um"], length) & np.isclose(table["width_um"], width)
    if not np.any(pick):
        raise KeyError(f"no sweep at L={length} W={width}")
    return {f: table[f][pick] for f in table}


def current_density(table, length, gm_id, width):
    """ID/W (A/um) at a gm/ID on the strong-inversion side of the gm/ID peak."""
    sweep = _at_length_width(table, length, width)
    order = np.argsort(sweep["vgs"])
    ratio = sweep["gm_id"][order]
    density = sweep["id_w"][order]
    peak = int(np.argmax(ratio))
    ratio, density = ratio[peak:], density[peak:]
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise ValueError(f"gm/ID {gm_id} outside {ratio[-1]:.3g}..{ratio[0]:.3g} at L={length}")
    # gm/ID falls with Vgs here, so interpolate on the reversed arrays
    return float(np.interp(gm_id, ratio[::-1], density[::-1]))


def width_for(table, length, gm_id, current):
    """Width (um) that carries a current (A) at a gm/ID and length.

    Starts from the sweep of the middle width and repeats once with the
    sweep nearest the first answer, because ID/W drifts a little with W.
    """
    widths = sorted(set(table["width_um"].tolist()))
    width = widths[len(widths) // 2]
    for _ in range(2):
        answer = current / current_density(table, length, gm_id, width)
        width = min(widths, key=lambda w: abs(math.log(w / answer)))
    return answer


def parse_delays(log_text, widths):
    """Inverter delays (s) from the echo lines of the deck's log."""
    found = {}
    for line in log_text.splitlines():
        if line.startswith("delay_") and "=" in line:
            name, value = [part.strip() for part in line.split("=", 1)]
            try:
                found[name[len("delay_"):]] = float(value)
            except ValueError:
                raise SweepError(f"garbled delay line: {line!r}") from None
    rows = []
    for width in widths:
        tag = f"w{width:g}".replace(".", "p")
        try:
            fall, rise = found[f"tphl_{tag}"], found[f"tplh_{tag}"]
        except KeyError:
            raise SweepError(f"no delay measured for W={width}") from None
        if not (0 < fall < 1e-9 and 0 < rise < 1e-9):
            raise SweepError(f"implausible delay for W={width}: {fall}, {rise}")
        rows.append({"wn_um": width, "wp_um": 2 * width, "load_f": INVERTER_LOAD_F,
                     "tphl_s": fall, "tplh_s": rise, "tpd_s": (fall + rise) / 2})
    return rows
