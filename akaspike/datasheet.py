"""Datasheet from the sign-off and model runs"""

import csv
import math
import os
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = "build/signoff/akaspike"
MODEL_RUN = "build/model/sim"
RECORDS = "records"
DOC = "doc"
CORNERS = ("tt", "slow", "fast")
FIGURE_SIZE = (5.0, 3.0)
DPI = 90

PORTS = [
    ("e0, e1, e2, e3", "analog in", "pad", "recording electrodes, one per channel"),
    ("ref", "analog in", "pad", "reference electrode, the negative input of every channel"),
    ("out_p, out_n", "analog out", "3.3 V", "buffered differential output of the selected channel, about vcm_out"),
    ("vtune0 to vtune3", "analog in", "0 V to vdd", "gate of each channel's LNA pseudo-resistors"),
    ("sel[1:0]", "digital in", "1.2 V", "channel to select"),
    ("clk", "digital in", "1.2 V", "sel is sampled on the rising edge, 10 MHz nominal"),
    ("rst_n", "digital in", "1.2 V", "low opens every channel switch, parks the output at vcm_out and closes every "
     "channel's reset switches"),
    ("vdd, vss", "supply", "3.0 V to 3.6 V", "analog supply"),
    ("vddd", "supply", "1.08 V to 1.32 V", "logic supply, the kit's standard cells"),
]

CONDITIONS = [
    ("tt", "tt", "3.3 V", "1.2 V", "27 C", "typical"),
    ("slow", "ss", "3.0 V", "1.08 V", "0 C", "wcs"),
    ("fast", "ff", "3.6 V", "1.32 V", "70 C", "bcs"),
]


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing or unreadable."""


def log(message):
    print(f"datasheet: {message}", flush=True)


def need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}; run make corners and make model first")
    return path


def read_columns(path, names):
    """Numeric record of the given columns, as wrdata writes it (a header line is skipped)."""
    with open(need_file(path)) as handle:
        lines = [line for line in handle if line.strip()]
    if lines and not lines[0].split()[0].lstrip("-+").replace(".", "", 1)[:1].isdigit():
        lines = lines[1:]
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(names)}")
    return {name: data[:, number] for number, name in enumerate(names)}


def bench_folder(bench, corner):
    return os.path.join(RUN, "spec", bench, corner)


# Rows and figures

CONFIGS = ("signoff/akaspike.limits.toml", "signoff/akaspike.toml")

# Where each bench's figure comes from
SOURCES = {
    "ac": "extracted channels", "tune": "extracted channel", "thd": "extracted channels",
    "noise": "extracted channels", "settle": "extracted channels", "xtalk": "extracted channels",
    "power": "extracted channels", "whole_typ": "extracted channels", "whole": "extracted channels",
    "whole_tone": "extracted channels", "reset_release": "extracted channels",
    "startup": "extracted channels", "lna_stb": "schematic", "stage2_stb": "schematic",
    "buffer_stb": "schematic", "dc_hold": "extracted channel", "dc_element": "schematic DC element",
    "model": "model", "logic": "RTL (Icarus)", "flow": "routed layout (OpenROAD)",
}


def read_rows():
    """Every [[spec]] row of the configuration, in its order."""
    rows = []
    for path in CONFIGS:
        with open(need_file(path), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"{row['min']:g}{unit} or more"
    elif "max" in row:
        text = f"{row['max']:g}{unit} or less"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def read_values():
    """values.csv of the sign-off run: row, where, value, unit, netlist."""
    values = {}
    with open(need_file(os.path.join(RUN, "spec", "values.csv"))) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    return values


def corner_of(where):
    return where.split()[0]


def figure_text(entries):
    """One corner's figure, or its range over samples and conditions."""
    numbers = [float(entry["value"]) for entry in entries]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def read_balanced_thd(path, corner):
    """THD of one corner's nominal run in records/thd_balanced.txt (make thd-balanced)."""
    with open(need_file(path)) as handle:
        lines = [line.strip() for line in handle]
    try:
        start = lines.index(f"[{corner}]") + 1
    except ValueError:
        raise DatasheetError(f"{path}: no [{corner}] block") from None
    for line in lines[start:]:
        if line.startswith("["):
            break
        name, _, value = line.partition(" = ")
        if name == "thd_db":
            return float(value)
    raise DatasheetError(f"{path}: no thd_db in [{corner}]")


def row_notes():
    """Conditions of a row that its limits entry leaves out, by row name."""
    balanced = read_balanced_thd(os.path.join(RECORDS, "thd_balanced.txt"), "fast")
    return {
        "thd": "read 5 to 45 ms after rst_n is released with vtune already at vtune_lfp, before the stage-2 "
               "DC loop has balanced. Where it has balanced (last four cycles of a 1.2 s record, make "
               f"thd-balanced, extracted channel) the fast corner gives {balanced:.2f} dB",
        "lna_pm_cm": "with the stage-2 input common mode held at a fixed voltage (lna_stb). In the channel only "
                     "the stage-2 input pair and C4 hold that common mode, and the LNA common-mode loop has "
                     "less than 45 deg of margin",
    }


def rows_table(rows, values):
    notes = row_notes()
    lines = ["| Row | Limit | tt | slow | fast | Source |", "|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        entries = values.get(row["name"], [])
        if not entries:
            missing.append(row["name"])
        cells = []
        for corner in CORNERS:
            chosen = [entry for entry in entries if corner_of(entry["where"]) == corner]
            cells.append(figure_text(chosen) if chosen else "")
        bench = row["figure"].split(".")[0]
        about = f"{row['name']}: {row['about']}" if row.get("about") else row["name"]
        if row["name"] in notes:
            about += (", " if row.get("about") else ": ") + notes[row["name"]]
        lines.append(f"| {about} | {limit_text(row)} | {' | '.join(cells)} | {SOURCES.get(bench, bench)} |")
    return "\n".join(lines), missing


# Plots

def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    log(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
    return name


def plot_gain():
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        lfp = read_columns(os.path.join(bench_folder("ac", corner), "ac_response.txt"), ("frequency", "gain"))
        axis.semilogx(lfp["frequency"], lfp["gain"], "C0" + style, label=f"LFP {corner}")
        spike = read_columns(os.path.join(bench_folder("tune", corner), "spike_response.txt"), ("frequency", "gain"))
        axis.semilogx(spike["frequency"], spike["gain"], "C1" + style, label=f"spike {corner}")
    axis.set_xlim(1e-2, 1e6)
    axis.set_ylim(0, 60)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Gain, pads to out_p - out_n (extracted channel)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    return save(figure, "datasheet_gain.png")


def plot_noise(model_noise):
    spectrum = read_columns(os.path.join(bench_folder("noise", "tt"), "noise_spectrum.txt"),
                            ("frequency", "inoise_spectrum"))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.loglog(spectrum["frequency"], spectrum["inoise_spectrum"] * 1e9, "C0", label="transistors, extracted channel")
    keep = (model_noise["frequency_hz"] >= spectrum["frequency"][0]) & (model_noise["frequency_hz"] <= 1e5)
    axis.loglog(model_noise["frequency_hz"][keep], model_noise["input_nv_per_rthz"][keep], "C1--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise, LFP mode, tt", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    return save(figure, "datasheet_noise.png")


def plot_thd(model_thd, points):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogx(model_thd["amplitude_mvpp"], model_thd["thd_db"], "C1--", label="model")
    for label, (amplitude, thd) in points.items():
        axis.semilogx(amplitude, thd, "o", label=label)
    axis.axhline(-50, color="grey", linewidth=0.8)
    axis.set_xlabel("input (mVpp differential, 100 Hz)")
    axis.set_ylabel("THD (dB)")
    axis.set_title("THD against input, LFP mode, tt", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    return save(figure, "datasheet_thd.png")


def plot_step():
    record = read_columns(os.path.join(bench_folder("settle", "tt_temp_0"), "settle.txt"), ("time", "vout"))
    time, value = record["time"], record["vout"]
    event = 2.49985e-3
    keep = (time > event - 0.5e-6) & (time < event + 3e-6)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot((time[keep] - event) * 1e6, value[keep], "C0")
    axis.set_xlabel("time from the sampling clk edge (us)")
    axis.set_ylabel("out_p - out_n (V)")
    axis.set_title("Step out of park, tt at 0 C (extracted channels)", fontsize=9)
    axis.grid(True, alpha=0.3)
    return save(figure, "datasheet_step.png")


# Model runs

def read_model_noise(path):
    with open(need_file(path)) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    names = lines[0].strip().split(",")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    return {name: data[:, number] for number, name in enumerate(names)}


def model_main_figures(path):
    """The main figures block of records/model.txt, as (name, value) pairs."""
    with open(need_file(path)) as handle:
        lines = handle.read().splitlines()
    try:
        start = lines.index("Main figures (model)") + 1
    except ValueError:
        raise DatasheetError(f"{path}: no 'Main figures (model)' block") from None
    figures = []
    for line in lines[start:]:
        if not line.strip():
            break
        parts = [part for part in line.strip().split("  ") if part.strip()]
        if len(parts) < 2:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        figures.append((parts[0].strip(), parts[-1].strip()))
    return figures


def transistor_thd_points(folder):
    """THD of the model bench's own transients (extracted channel), by input in mVpp."""
    text = open(need_file(os.path.join(folder, "command.log"))).read()
    points = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("thd_") and name.endswith("mvpp_tran_db"):
            points[float(name[4:-12].replace("p", "."))] = float(value)
    if not points:
        raise DatasheetError(f"{folder}/command.log: no transient THD figures")
    return points


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def offset_text(values):
    entries = values.get("output_offset", [])
    if not entries:
        raise DatasheetError("values.csv has no output_offset row")
    parts = []
    for corner in CORNERS:
        numbers = [float(entry["value"]) for entry in entries if corner_of(entry["where"]) == corner]
        if numbers:
            parts.append(f"{min(numbers):.1f} to {max(numbers):.1f} mV at {corner}")
    return ", ".join(parts)


def main(argv):
    global RUN
    if len(argv) > 1:
        RUN = argv[1]
    source = argv[2] if len(argv) > 2 else f"the sign-off run in {RUN} (the run that `make corners` makes)"
    sys.path.insert(0, os.getcwd())
    from akaspike.model import Model

    log(f"reading {RUN} and {RECORDS}")
    rows = read_rows()
    values = read_values()
    rows_text, missing = rows_table(rows, values)
    model_folder = bench_folder("model", "tt")
    model = Model.load(need_file(os.path.join(model_folder, "model.json")))
    amplitudes = np.geomspace(0.5, 10.0, 40)
    model_thd = {"amplitude_mvpp": amplitudes,
                 "thd_db": np.array([20 * math.log10(model.thd(a * 1e-3 / 2)) for a in amplitudes])}
    tran = transistor_thd_points(model_folder)
    thd_row = [float(entry["value"]) for entry in values.get("thd", []) if entry["where"] == "tt"]
    points = {"transistors, model bench": (list(tran), list(tran.values()))}
    if thd_row:
        points["transistors, thd bench"] = ([5.0], thd_row)
    model_noise = read_model_noise(os.path.join(RECORDS, "model_noise.csv"))
    main_figures = model_main_figures(os.path.join(RECORDS, "model.txt"))

    plots = [plot_gain(), plot_noise(model_noise), plot_thd(model_thd, points), plot_step()]

    text = f"""<!-- generated by make datasheet (python3 -m akaspike.datasheet); do not edit -->
# akaspike datasheet

akaspike is a four-channel neural-probe recording front end for IHP SG13G2. Four electrode pads and a
shared reference pad feed four capacitively coupled two-stage channels (C1/C2 x C3/C4 = 40 x 10) on the
3.3 V sg13_hv devices, a differential 4:1 multiplexer picks one, and two unity-gain Miller buffers drive
it into two 10 pF pads. The figures come from {source}
and from `make model`. Each row names its source: the extracted channel (the drawn channel's
extraction, with the bias, readout and logic as schematic), the schematic, the model, the RTL or the
routed logic.

## Ports

{table(("Port", "Direction", "Domain", "Function"), PORTS)}

## Operating conditions

{table(("Corner", "Process", "vdd", "vddd", "Temperature", "Resistors, capacitors"), CONDITIONS)}

Hold rst_n low for at least 400 ms after both supplies are up, release it with vtune at the spike
setting and ramp vtune to the LFP setting (1.48 V) over 1 s.

## Results

{rows_text}

Ranges are over the rows' mismatch samples or conditions at that corner. The sign-off table calls
every transistor figure "on the schematic", because the bias, readout and logic have no layout; the
channels in those benches are the extracted channel. The output offset, untrimmed,
is {offset_text(values)} over 12 fixed seeds (extracted channels).

## Model

The model (akaspike/model.py) is fitted at each corner to that corner's block runs, and its integrated
noise is held to the transistors' within 10% (row model_noise). At tt:

{table(("Figure (model)", "Value"), main_figures)}

## Curves

![gain](datasheet_gain.png)

Gain from the pads to out_p - out_n at the three corners, in LFP mode (vtune = 1.48 V, ac bench) and in
spike mode (vtune from the search, tune bench), extracted channel.

![noise](datasheet_noise.png)

Input-referred noise at tt, LFP mode, pads included and electrode silent: the extracted channel's .noise
(noise bench) and the model.

![thd](datasheet_thd.png)

THD against input at 100 Hz, LFP mode, tt: the model, with the extracted channel's transients from the
model bench and the thd bench.

![step](datasheet_step.png)

Output after the multiplexer steps out of park to a channel held near 0.5 V, tt at 0 C (settle bench, extracted
channels).

![channel layout](channel_layout.png)

The drawn channel (layout/channel.py, picture by layout/picture.py).
"""
    if missing:
        raise DatasheetError(f"no figure in values.csv for {', '.join(missing)}")
    path = os.path.join(DOC, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(text)
    log(f"wrote {path} with {len(rows)} rows and {len(plots)} plots")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
