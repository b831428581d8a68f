#!/usr/bin/env python3
import csv
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secdl_meas import MeasurementError, clocked_record, sfdr
from secdl_meas.model_fit import (CELLS, line_model_fit, model_parameters, printed_figure,
                                  slow_ramp_fit, stall_droop, track_fit, write_parameters)

PERIOD = 5e-9
DISCARD = 8
POINTS = 64
LINE_RELEASE = 16e-9
RAMP_RELEASE = 11e-9
SLOW_RAMP = (110e-9, 370e-9)
SINE_RELEASE = 11e-9
STALL_RELEASE = 11e-9
TRACK_LEVEL = 0.3
LONG_BIN = 31
LONG_AMPLITUDES = [round(0.05 * step, 2) for step in range(1, 17)]

PARAMETERS = "secdl_params.txt"
SWEEP = "model_sfdr_vs_amplitude.csv"
SPECTRA = "model_spectra.csv"

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


class RunError(RuntimeError):
    pass


def expanded(path, root):
    """Text of a bench file with every $ROOT include inlined and $ROOT put in place, as the
    simulator reads no $ROOT inside the ring's model card."""
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            lines.append(expanded(root / fields[1][len("$ROOT/"):], root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def bench_body(path, root):
    """A bench without its title line and .end, includes inlined."""
    lines = expanded(path, root).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def write_decks(folder, root, header, netlist, vin_pp, fin_bin):
    """One folder per transistor run: deck, start-up file and, once run, log and record."""
    prologue = f".include {header}\n.include {netlist}\n"
    decks = {
        "line": ("model line: ramp, bin-8 sine and steps", bench_body("benches/line.sp", root)),
        "sine": ("model sine: coherent sine through the whole line",
                 expanded(root / "benches" / "ring.inc", root) + "\n"
                 + expanded(root / "benches" / "sfdr_body.inc", root)
                 + f"\n.param vin_pp={vin_pp} fin_bin={fin_bin}"),
        "stall": ("model stall: clock held for three periods at the corner's temperature",
                  bench_body("benches/droop.sp", root)),
        "track": ("model track: one cell's track step at three levels",
                  bench_body("benches/track.sp", root)),
        "ramp": ("model ramp: slow full-scale ramp through the whole line",
                 bench_body("benches/ramp.sp", root)),
    }
    for name, (title, body) in decks.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "deck.sp").write_text(f"{title}\n{prologue}{body}\n.end\n")
    return list(decks)


def simulate(folder, names):
    """Every transistor run side by side, one ngspice thread each."""
    started = {}
    for name in names:
        run = folder / name
        log = open(run / "run.log", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in started.items():
        code = process.wait()
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
        if code != 0 or errors:
            failed.append(f"{name}: exit {code}" + (f", {errors[0].strip()}" if errors else ""))
        warnings = sorted({line.strip() for line in text.splitlines() if "warning" in line.lower()})
        for line in warnings:
            print(f"{name}: {line}", file=sys.stderr)
    if failed:
        raise RunError("transistor runs failed: " + "; ".join(failed))


def transistor_sfdr(path, fundamental):
    record = clocked_record(path, SINE_RELEASE)
    counted = record.y[DISCARD:DISCARD + POINTS]
    if counted.size != POINTS:
        raise MeasurementError(f"{path}: {counted.size} counted samples, {POINTS} needed")
    return counted, sfdr(counted, fundamental, POINTS)


def fit(folder):
    line = line_model_fit(clocked_record(folder / "line" / "line.txt", LINE_RELEASE),
                          discard=DISCARD)
    ramp = slow_ramp_fit(clocked_record(folder / "ramp" / "ramp.txt", RAMP_RELEASE), SLOW_RAMP,
                         PERIOD)
    log = (folder / "track" / "run.log").read_text(errors="replace")
    taus = [printed_figure(log, f"tau_{level}_ps") * 1e-12 for level in ("neg", "mid", "pos")]
    track = track_fit(*taus, level=TRACK_LEVEL)
    droop = stall_droop(clocked_record(folder / "stall" / "droop.txt", STALL_RELEASE), PERIOD)
    return line, ramp, model_parameters(line, track, droop, ramp.a3)


def run_model(folder, root, parameters, records):
    """All records in one simulator process, each from reset; returns output samples per record."""
    run = folder / "model"
    run.mkdir(exist_ok=True)
    (run / "records.txt").write_text("".join(f"{vin_pp} {fin_bin}\n" for vin_pp, fin_bin in records))
    sources = [root / "model" / "secdl_model_tb.sv", root / "model" / "secdl_model.sv",
               root / "rtl" / "ring.sv"]
    commands = [
        ["iverilog", "-g2012", "-o", "secdl_model.vvp", *map(str, sources)],
        ["vvp", "-n", "secdl_model.vvp", f"+secdl_params={parameters}", "+records=records.txt",
         "+samples=samples.txt"],
    ]
    with open(run / "run.log", "w") as log:
        for command in commands:
            result = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise RunError(f"{command[0]} exited with {result.returncode}, see {run / 'run.log'}")
    if "FATAL" in (run / "run.log").read_text():
        raise RunError(f"the model stopped, see {run / 'run.log'}")

    table = np.loadtxt(run / "samples.txt", skiprows=1, ndmin=2)
    samples = []
    for index in range(len(records)):
        output = table[table[:, 0] == index, 5]
        counted = output[DISCARD:DISCARD + POINTS]
        if counted.size != POINTS:
            raise RunError(f"model record {index} has {counted.size} counted samples")
        samples.append(counted)
    return samples


def spectrum_dbc(samples, fundamental):
    """One-sided spectrum against the fundamental, scaled as secdl_meas.sfdr scales it."""
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:samples.size // 2] *= 2.0
    return 10 * np.log10(np.maximum(power, 1e-300) / power[fundamental])


def report(line, ramp, values):
    print(f"common_mode_mv = {values['common_mode_v'] * 1e3:.2f}")
    print(f"delay_ps = {values['delay_s'] * 1e12:.1f}")
    print(f"line_sampling_delay_ps = {line.delay * 1e12:.1f}")
    print(f"tau0_ps = {values['tau0_s'] * 1e12:.2f}")
    print(f"tau1_ps_per_v = {values['tau1_s_per_v'] * 1e12:.2f}")
    print(f"tau2_ps_per_v2 = {values['tau2_s_per_v2'] * 1e12:.2f}")
    print(f"a3_pct_per_v2 = {values['a3_per_v2'] * 100:.4f}")
    print(f"a3_line_pct_per_v2 = {line.a3 * 100:.4f}")
    print(f"ramp_fit_rms_uv = {ramp.rms * 1e6:.1f}")
    print(f"curvature_ps2 = {line.curvature * 1e24:.0f}")
    for cell in range(CELLS):
        print(f"gain_{cell} = {values[f'gain_{cell}']:.6f}")
        print(f"offset_{cell}_mv = {values[f'offset_{cell}_v'] * 1e3:.4f}")
        print(f"carry_{cell}_pct = {values[f'carry_{cell}'] * 100:.4f}")
        print(f"memory_{cell}_pct = {values[f'memory_{cell}'] * 100:.4f}")
        print(f"droop_{cell}_mv = {values[f'droop_{cell}_v'] * 1e3:.4f}")
        print(f"ramp_gain_{cell} = {ramp.gains[cell]:.6f}")
        print(f"ramp_offset_{cell}_mv = {ramp.offsets[cell] * 1e3:.4f}")
    print(f"line_fit_rms_uv = {line.rms * 1e6:.1f}")


def evaluate(folder, root, vin_pp, fin_bin):
    line, ramp, values = fit(folder)
    report(line, ramp, values)
    parameters = folder / PARAMETERS
    write_parameters(parameters, values)

    records = [(vin_pp, fin_bin)] + [(amplitude, LONG_BIN) for amplitude in LONG_AMPLITUDES]
    model = run_model(folder, root, parameters, records)
    measured, transistor = transistor_sfdr(folder / "sine" / "sfdr.txt", fin_bin)
    modelled = sfdr(model[0], fin_bin, POINTS)

    with open(folder / SPECTRA, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "transistor_dbc", "model_dbc"])
        for index, (left, right) in enumerate(zip(spectrum_dbc(measured, fin_bin),
                                                  spectrum_dbc(model[0], fin_bin))):
            writer.writerow([index, f"{left:.2f}", f"{right:.2f}"])

    with open(folder / SWEEP, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin_pp", "fin_bin", "sfdr_dbc", "spur_bin"])
        long = {}
        for amplitude, samples in zip(LONG_AMPLITUDES, model[1:]):
            result = sfdr(samples, LONG_BIN, POINTS)
            long[amplitude] = result
            writer.writerow([amplitude, LONG_BIN, f"{result.dbc:.2f}", result.spur_bin])

    print(f"sfdr_transistor_dbc = {transistor.dbc:.2f}")
    print(f"spur_bin_transistor = {transistor.spur_bin}")
    print(f"sfdr_model_dbc = {modelled.dbc:.2f}")
    print(f"spur_bin_model = {modelled.spur_bin}")
    print(f"sfdr_error_db = {abs(modelled.dbc - transistor.dbc):.2f}")
    print(f"sfdr_model_bin31_400mv_dbc = {long[0.4].dbc:.2f}")
    print(f"sfdr_model_bin31_600mv_dbc = {long[0.6].dbc:.2f}")


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vin_pp = float(os.environ["SIGNOFF_VIN_PP"])
    fin_bin = int(os.environ["SIGNOFF_FIN_BIN"])
    start = time.monotonic()
    try:
        names = write_decks(folder, root, os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"], vin_pp, fin_bin)
        simulate(folder, names)
        evaluate(folder, root, vin_pp, fin_bin)
    except (MeasurementError, RunError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model bench: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes, "
              f"{(time.monotonic() - start) / 60:.1f} minutes", file=sys.stderr)


if __name__ == "__main__":
    main()
