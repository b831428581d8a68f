#!/usr/bin/env python3
import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secdl_meas import MeasurementError, clocked_record, sfdr, sampling_delay

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE_RELEASE = 16e-9
SFDR_RELEASE = 11e-9
DISCARD = 8
POINTS = 64
SOURCES = {"layout": "extracted", "schematic": "schematic"}
CORNERS = ("tt", "ss_cold", "ff_hot")


class DatasheetError(RuntimeError):
    pass


def read_limits(config):
    """Rows of a configuration and of the files it includes, by name."""
    rows = {}
    data = tomllib.loads(config.read_text())
    if "include" in data:
        rows.update(read_limits(ROOT / data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values of a signoff run")
    with path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values or set(values[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not the table of a signoff run")
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: the run left no report, so it was not a whole run")
    return values, json.loads(report.read_text())


def limit_text(row):
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"exactly {row['min']:g}"
    if "min" in row and "max" in row and row["min"] == -row["max"]:
        return f"within {row['max']:g}"
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


# benches whose deck holds the drawn hold array, which signoff simulates from its extraction
WITH_ARRAY = {"line", "sfdr", "sfdr_skew", "mismatch", "droop", "noise", "track", "model"}


def source(name, netlist, bench):
    if name.startswith("model"):
        return "model against the line (schematic, extracted array)"
    if name.startswith("logic"):
        return "RTL and model (Icarus)"
    if name in ("flow_violations", "setup_slack", "hold_slack"):
        return "routed ring (OpenROAD)"
    if netlist == "schematic" and bench in WITH_ARRAY:
        return "schematic, extracted array"
    return SOURCES.get(netlist, netlist)


def bench_of(row):
    return row["figure"].split(".")[0]


def figure_text(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def rows_table(runs):
    """Every row at every corner: limit, figure, margin, source and the bench that ran it. A
    three-sigma row gives the mean less and plus three sigma, shown as a range."""
    lines = ["| row | where | limit | figure | unit | margin | source | bench |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for config, run in runs:
        limits = read_limits(config)
        values, _ = read_values(run)
        grouped = {}
        for value in values:
            grouped.setdefault(value["row"], {}).setdefault(value["where"], []).append(value)
        for name, row in limits.items():
            places = grouped.get(name)
            label = f"{name} (stretch)" if row.get("stretch") else name
            if not places:
                missing.append(name)
                lines.append(f"| {label} | | {limit_text(row)} | not measured | "
                             f"{row.get('unit', '')} | | | |")
                continue
            for where, measured in places.items():
                numbers = sorted(float(value["value"]) for value in measured)
                shown = " to ".join(figure_text(number) for number in
                                    (numbers if len(numbers) == 1 else (numbers[0], numbers[-1])))
                least = min(margin(row, number) for number in numbers)
                lines.append(
                    f"| {label} | {where} | {limit_text(row)} | {shown} | {measured[0]['unit']} "
                    f"| {least:.3g} | {source(name, measured[0]['netlist'], bench_of(row))} "
                    f"| `{bench_of(row)}` |")
    return "\n".join(lines), missing


def run_folder(run, bench, corner, pattern=""):
    """The folder of one bench run, such as spec/sfdr/tt_fin_bin_31_vin_pp_0.4, where pattern
    is a regular expression for the part after the corner."""
    base = run / "spec" / bench
    wanted = re.compile(re.escape(corner) + (("_" + pattern) if pattern else "") + "$")
    found = sorted(path for path in base.glob("*") if wanted.match(path.name)) if base.is_dir() else []
    if len(found) != 1:
        names = sorted(path.name for path in base.glob("*")) if base.is_dir() else []
        raise DatasheetError(f"{base}: {len(found)} runs match {wanted.pattern} "
                             f"(found: {', '.join(names) or 'none'})")
    return found[0]


def plot_spectrum(run, png):
    folder = run_folder(run, "sfdr", "tt", r"fin_bin_31(\.0)?_vin_pp_0\.4")
    record = clocked_record(folder / "sfdr.txt", SFDR_RELEASE)
    counted = record.y[DISCARD:DISCARD + POINTS]
    if counted.size != POINTS:
        raise DatasheetError(f"{folder}: {counted.size} counted samples, {POINTS} needed")
    result = sfdr(counted, 31, POINTS)
    power = np.abs(np.fft.rfft(counted)) ** 2
    power[1:POINTS // 2] *= 2
    dbc = 10 * np.log10(np.maximum(power, 1e-30) / power[31])

    # dc is the differential offset, which the SFDR leaves out
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.arange(1, dbc.size)
    axes.vlines(bins, -140, dbc[1:], color="#3060c0")
    axes.set_ylim(-120, 5)
    axes.set_xlim(0.5, POINTS // 2 + 0.5)
    axes.set_xlabel("bin of 64 (200 MS/s), dc not shown")
    axes.set_ylabel("dBc")
    axes.set_title(f"0.4 Vpp at bin 31, tt: SFDR {result.dbc:.1f} dBc (spur at bin {result.spur_bin})",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return result


def plot_samples(run, png):
    folder = run_folder(run, "line", "tt")
    record = clocked_record(folder / "line.txt", LINE_RELEASE)
    fit = sampling_delay(record, discard=DISCARD)
    wave = record.waveform
    time = wave["time"]
    count = fit.y.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time * 1e9, wave["v(vd)"] * 1e3, color="#a0a0a0", lw=1, label="input")
    delayed = record.edges[DISCARD:count] * 1e9
    axes.plot(delayed, fit.y[DISCARD:count] / fit.fit.gain * 1e3, "o", ms=3, color="#c03030",
              label=f"output / {fit.fit.gain:.3f}, read before edge n")
    axes.plot(delayed, fit.u[DISCARD - 3:count - 3] * 1e3, "x", ms=4, color="#3060c0",
              label="input taken at edge n - 3")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential (mV)")
    axes.set_xlim(time[0] * 1e9, time[-1] * 1e9)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("line bench at tt: ramp, 25 MHz sine and steps", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return fit


def reset_behaviour(run):
    """Output levels while rst_n is low, and the time after release until the output common mode
    is within 5 mV and vrd within 1 mV of their late levels, both read at the end of each read
    phase, from the line run at tt."""
    folder = run_folder(run, "line", "tt")
    record = clocked_record(folder / "line.txt", LINE_RELEASE)
    wave = record.waveform
    time = wave["time"]
    during = (time > LINE_RELEASE - 6e-9) & (time < LINE_RELEASE - 0.5e-9)
    out_p = float(np.mean(wave["v(out_p)"][during]))
    out_n = float(np.mean(wave["v(out_n)"][during]))

    # settled levels from the last counted 100 ns, read at the end of each read phase
    reads = record.edges - 200e-12
    common = np.interp(reads, time, 0.5 * (wave["v(out_p)"] + wave["v(out_n)"]))
    vrd = np.interp(reads, time, wave["v(xdut.vrd)"])
    late = reads > reads[-1] - 100e-9
    common_final = float(np.mean(common[late]))
    vrd_final = float(np.mean(vrd[late]))
    common_settle = _settle(reads, common, common_final, 0.005)
    vrd_settle = _settle(reads, vrd, vrd_final, 0.001)
    return {
        "out_p_reset_mv": out_p * 1e3,
        "out_n_reset_mv": out_n * 1e3,
        "common_final_v": common_final,
        "common_settle_ns": (common_settle - LINE_RELEASE) * 1e9,
        "vrd_final_v": vrd_final,
        "vrd_settle_ns": (vrd_settle - LINE_RELEASE) * 1e9,
    }


def global_switch_delays(run):
    """Mean time from each counted rising clock edge to smpb's crossing of half the supply,
    from the line run at each locked corner."""
    delays = {}
    for corner in CORNERS:
        folder = run_folder(run, "line", corner)
        record = clocked_record(folder / "line.txt", LINE_RELEASE)
        counted = record.instants[DISCARD:] - record.edges[DISCARD:]
        if counted.size == 0:
            raise DatasheetError(f"{folder}: no counted edge after the {DISCARD} discarded")
        delays[f"smpb_{corner}_ns"] = float(np.mean(counted)) * 1e9
    return delays


def _settle(time, signal, final, band):
    outside = np.flatnonzero((np.abs(signal - final) > band) & (time > LINE_RELEASE))
    if outside.size == 0:
        return LINE_RELEASE
    if outside[-1] + 1 >= time.size:
        raise DatasheetError("the signal does not settle inside the record")
    return float(time[outside[-1] + 1])


def plot_amplitude(run, png):
    folder = run_folder(run, "model", "tt", r"fin_bin_7(\.0)?_vin_pp_0\.6")
    path = folder / "model_sfdr_vs_amplitude.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: the model run wrote no SFDR against amplitude")
    with path.open(newline="") as handle:
        table = list(csv.DictReader(handle))
    try:
        amplitude = np.array([float(row["vin_pp"]) for row in table])
        dbc = np.array([float(row["sfdr_dbc"]) for row in table])
        spurs = [int(row["spur_bin"]) for row in table]
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if amplitude.size < 3:
        raise DatasheetError(f"{path}: {amplitude.size} points")

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(amplitude, dbc, "o-", ms=3, color="#3060c0")
    axes.axhline(50, color="#c03030", lw=1, ls="--", label="sfdr limit at 0.4 Vpp")
    axes.axhline(56, color="#e0a000", lw=1, ls=":", label="sfdr_wide (stretch) at 0.6 Vpp")
    axes.set_xlabel("differential input (Vpp), bin 31 of 64")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("model fitted at tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return folder, spur_ranges(amplitude, spurs)


def spur_ranges(amplitude, spurs):
    """Which bin holds the largest spur over which amplitudes, as a sentence."""
    parts = []
    start = 0
    for index in range(1, len(spurs) + 1):
        if index == len(spurs) or spurs[index] != spurs[start]:
            low, high = amplitude[start], amplitude[index - 1]
            span = f"at {low:g} Vpp" if low == high else f"from {low:g} to {high:g} Vpp"
            parts.append(f"at bin {spurs[start]} {span}")
            start = index
    if len(parts) == 1:
        return f"The largest spur lies {parts[0]}."
    return "The largest spur lies " + ", ".join(parts[:-1]) + " and " + parts[-1] + "."


def model_parameters(folder):
    """Figures that the model run printed, name = number, from its log."""
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if "sfdr_error_db" not in figures:
        raise DatasheetError(f"{log}: no sfdr_error_db")
    return figures


def describe_run(run):
    report = json.loads((run / "report.json").read_text())
    stamp = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    return report["verdict"], stamp.strftime("%Y-%m-%d %H:%M UTC")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git gives no commit: {error}") from None
    return head


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--line-run", default="build/signoff/secdl", type=Path)
    parser.add_argument("--array-run", default="build/signoff/hold_array", type=Path)
    parser.add_argument("--template", default="doc/datasheet.md.in", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args()
    line_run, array_run = ROOT / args.line_run, ROOT / args.array_run

    try:
        table, missing = rows_table([(ROOT / "signoff/secdl.toml", line_run),
                                     (ROOT / "signoff/hold_array.toml", array_run)])
        spectrum = plot_spectrum(line_run, args.out / "datasheet_spectrum.png")
        samples = plot_samples(line_run, args.out / "datasheet_samples.png")
        model_folder, amplitude_spurs = plot_amplitude(line_run,
                                                       args.out / "datasheet_sfdr_amplitude.png")
        model = model_parameters(model_folder)
        reset = reset_behaviour(line_run)
        switch_delays = global_switch_delays(line_run)
        line_verdict, line_time = describe_run(line_run)
        array_verdict, array_time = describe_run(array_run)
    except (DatasheetError, MeasurementError, OSError) as error:
        sys.exit(f"datasheet: {error}")

    fields = dict(reset)
    fields.update(switch_delays)
    fields.update({f"model_{name}": value for name, value in model.items()})
    fields.update(
        table=table,
        commit=commit(),
        line_verdict=line_verdict,
        line_time=line_time,
        array_verdict=array_verdict,
        array_time=array_time,
        spectrum_dbc=spectrum.dbc,
        spectrum_bin=spectrum.spur_bin,
        line_gain=samples.fit.gain,
        line_delay_ps=samples.delay * 1e12,
        not_measured=", ".join(missing) if missing else "none",
        amplitude_spurs=amplitude_spurs,
    )
    try:
        text = args.template.read_text().format(**fields)
    except KeyError as error:
        sys.exit(f"datasheet: the template names {error}, which the runs do not give")
    (args.out / "datasheet.md").write_text(text)
    print(f"{args.out / 'datasheet.md'}: {len(missing)} rows not measured")


if __name__ == "__main__":
    main()
