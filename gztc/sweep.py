# ==============================================================================
# sweep.py  ngspice pair sweeps and records under runs/gztc
# ==============================================================================

import argparse
import csv
import datetime
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck
from .extract import end_to_end_drift, flat_coefficient, gm_spread, linear_tail, read_table
from .fit import format_sweep, read_sweep, fit_sweep
from .model import KELVIN_OFFSET, T_MID, GztcError, tc_end_to_end

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

LENGTHS             = (1.0, 2.0, 4.0)
DENSITIES           = (3e-9, 10e-9, 20e-9, 30e-9, 50e-9, 100e-9)
NOMINAL             = 1e-6
TEMPERATURES        = (-40.0, -20.0, 0.0, 27.0, 42.5, 65.0, 85.0, 105.0, 125.0)
IDVG_TEMPERATURES   = (-40.0, 0.0, 27.0, 85.0, 125.0)
MULTIPLIERS         = tuple(float(np.exp(0.08 * step)) for step in range(-9, 7))
REFERENCE_C         = T_MID - KELVIN_OFFSET
FIT_DENSITY         = (1e-9, 300e-9)
SUPPLY_MIN          = 1.62
HEADROOM            = SUPPLY_MIN - deck.GATE
MAX_JOBS            = 2
CURRENT_TOLERANCE   = 0.05
LOG_ALARMS          = ("error", "abort", "singular", "convergence")


def geometries():
    return [deck.Geometry(length, density, NOMINAL) for length in LENGTHS for density in DENSITIES]


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    for word in result.stdout.split():
        if word.startswith("ngspice-"):
            return word
    raise GztcError("ngspice did not report a version")


def run_deck(folder, name, text, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text, encoding="ascii")
    with open(folder / f"{name}.log", "w", encoding="ascii", errors="replace") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise GztcError(f"ngspice exited with {result.returncode} on {name}.sp (see {name}.log)")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise GztcError(f"{name}.sp wrote no {', '.join(missing)} (see {name}.log)")

    # A failed operating point can leave the previous values in the vectors
    # that wrdata appends, so the log is searched as well as the output.
    log_text = (folder / f"{name}.log").read_text(encoding="ascii", errors="replace").lower()
    alarms = [word for word in LOG_ALARMS if word in log_text]
    if alarms:
        raise GztcError(f"{name}.log reports {', '.join(alarms)}")


def run_jobs(build, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, build, *job) for job in jobs]
        for future in futures:
            future.result()


def check_currents(name, drain, tail):
    worst = float(np.max(np.abs(np.asarray(drain) / np.asarray(tail) - 1.0)))
    if worst > CURRENT_TOLERANCE:
        raise GztcError(f"{name}: drain current is {worst:.1%} away from the tail current")


# ------------------------------------------------------------------------------
# ID-VG sweeps and fits
# ------------------------------------------------------------------------------

def idvg_outputs():
    return [f"idvg_{deck.temperature_tag(temp_c)}.txt" for temp_c in IDVG_TEMPERATURES]


def record_idvg(build, out, pairs):
    columns = 1 + len(pairs)
    rows = int(round((deck.VSG_STOP - deck.VSG_START) / deck.VSG_STEP)) + 1
    tables = {temp_c: read_table(build / name, columns, rows)
              for temp_c, name in zip(IDVG_TEMPERATURES, idvg_outputs())}

    folder = out / "idvg"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("L*_d*.txt"):
        stale.unlink()
    fits = []
    for index, geometry in enumerate(pairs, start=1):
        curves = {temp_c: (-table[:, 0], np.abs(table[:, index])) for temp_c, table in tables.items()}
        metadata = {"device": deck.DEVICE, "corner": "tt", "l_um": f"{geometry.l_um:g}",
                    "w_um": f"{geometry.w_um:.6g}", "fingers": geometry.fingers,
                    "vsd_v": deck.VSD, "well": "source"}
        path = folder / f"{geometry.name}.txt"
        path.write_text(format_sweep(curves, metadata), encoding="ascii")

        sweep = read_sweep(path)
        low, high = (density * geometry.w_over_l for density in FIT_DENSITY)
        fits.append(fit_sweep(sweep, low, high))
    return fits


def write_fits(out, pairs, fits):
    with open(out / "fit.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "density_na_sq", "w_um", "fingers", "alpha_vt0_ppm_k",
                         "alpha_mu", "tc_n_ppm_k", "vt0_27c_v", "n_27c", "i_sq_t0_na",
                         "rms_max_mv"])
        for geometry, fit in zip(pairs, fits):
            writer.writerow([
                f"{geometry.l_um:g}", f"{geometry.density * 1e9:g}", f"{geometry.w_um:.4g}",
                geometry.fingers, f"{fit.alpha_vt0 * 1e6:.0f}", f"{fit.alpha_mu:.3f}",
                f"{fit.tc_n * 1e6:.0f}", f"{fit.vt0_nominal:.4f}", f"{fit.n_nominal:.3f}",
                f"{fit.specific_current(T_MID) / geometry.w_over_l * 1e9:.2f}",
                f"{max(item.rms for item in fit.temperatures) * 1e3:.2f}"])

    with open(out / "fit_by_temperature.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "density_na_sq", "temp_c", "i_s_a", "vt0_v", "n", "rms_mv", "points"])
        for geometry, fit in zip(pairs, fits):
            for item in fit.temperatures:
                writer.writerow([f"{geometry.l_um:g}", f"{geometry.density * 1e9:g}",
                                 f"{item.temp_c:g}", f"{item.i_s:.5e}", f"{item.vt0:.4f}",
                                 f"{item.n:.4f}", f"{item.rms * 1e3:.3f}", item.points])


# ------------------------------------------------------------------------------
# gm grids and tail laws
# ------------------------------------------------------------------------------

def grid_coefficients(build, corner, pairs):
    columns = 3 + 3 * len(pairs)
    table = read_table(build / f"grid_{corner}.txt", columns, len(TEMPERATURES) * len(MULTIPLIERS))
    temps = table[:, 1].reshape(len(TEMPERATURES), len(MULTIPLIERS))
    tails = table[:, 2].reshape(len(TEMPERATURES), len(MULTIPLIERS))
    if not np.allclose(temps[:, 0], TEMPERATURES) or not np.allclose(tails[0], tails):
        raise GztcError(f"grid_{corner}.txt does not follow the run plan")

    coefficients = []
    for index in range(len(pairs)):
        check_currents(f"grid_{corner}.txt", table[:, 4 + 3 * index], table[:, 2])
        gm = table[:, 3 + 3 * index].reshape(temps.shape)
        coefficients.append(flat_coefficient(TEMPERATURES, tails[0], gm, NOMINAL, REFERENCE_C))
    return coefficients


def law_tails(coefficients):
    return [linear_tail(NOMINAL, coefficient, TEMPERATURES, REFERENCE_C).tolist()
            for coefficient in coefficients]


def record_law(build, out, corner, pairs, coefficients):
    columns = 2 + 3 * len(pairs)
    table = read_table(build / f"law_{corner}.txt", columns, len(TEMPERATURES))
    if not np.allclose(table[:, 1], TEMPERATURES):
        raise GztcError(f"law_{corner}.txt does not follow the run plan")

    cold = TEMPERATURES.index(-40.0)
    hot = TEMPERATURES.index(125.0)
    middle = TEMPERATURES.index(REFERENCE_C)
    results = []
    tails = law_tails(coefficients)
    with open(out / f"gm_{corner}.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "density_na_sq", "tc_i_ppm_k", "temp_c", "tail_a", "gm_s", "vsg_v"])
        for index, geometry in enumerate(pairs):
            gm = table[:, 2 + 3 * index]
            drain = table[:, 3 + 3 * index]
            vsg = table[:, 4 + 3 * index]
            check_currents(f"law_{corner}.txt", drain, tails[index])
            for row, temp_c in enumerate(TEMPERATURES):
                writer.writerow([f"{geometry.l_um:g}", f"{geometry.density * 1e9:g}",
                                 f"{coefficients[index] * 1e6:.1f}", f"{temp_c:g}",
                                 f"{tails[index][row]:.6e}", f"{gm[row]:.6e}", f"{vsg[row]:.4f}"])
            results.append({
                "gm_t0": gm[middle],
                "drift": end_to_end_drift(TEMPERATURES, gm, REFERENCE_C),
                "spread": gm_spread(gm, gm[middle]),
                "vsg_cold": vsg[cold],
                "leak_hot": 1.0 - drain[hot] / tails[index][hot],
            })
    return results


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary_rows(pairs, fits, coefficients, laws):
    rows = []
    for index, (geometry, fit) in enumerate(zip(pairs, fits)):
        level = geometry.current / fit.specific_current(T_MID)
        model = tc_end_to_end(level, fit.alpha_mu, T_MID, fit.tc_n)
        vsg = laws["ss"][index]["vsg_cold"]
        rows.append({
            "l_um":             f"{geometry.l_um:g}",
            "density_na_sq":    f"{geometry.density * 1e9:g}",
            "w_um":             f"{geometry.w_um:.4g}",
            "fingers":          geometry.fingers,
            "level":            f"{level:.3g}",
            "tc_req_tt_ppm_k":  f"{coefficients['tt'][index] * 1e6:.0f}",
            "tc_req_ss_ppm_k":  f"{coefficients['ss'][index] * 1e6:.0f}",
            "tc_req_ff_ppm_k":  f"{coefficients['ff'][index] * 1e6:.0f}",
            "tc_model_ppm_k":   f"{model * 1e6:.0f}",
            "gm_per_ua_us":     f"{laws['tt'][index]['gm_t0'] / geometry.current:.2f}",
            "spread_tt_pct":    f"{laws['tt'][index]['spread'] * 100:.2f}",
            "drift_tt_ppm_k":   f"{round(laws['tt'][index]['drift'] * 1e6, 2) + 0.0:.2f}",
            "leak_tt_125c_pct": f"{laws['tt'][index]['leak_hot'] * 100:.2f}",
            "vsg_ss_m40_v":     f"{vsg:.3f}",
            "tail_vsd_v":       f"{HEADROOM - vsg:.3f}",
        })
    return rows


def write_summary(out, rows):
    with open(out / "summary.csv", "w", newline="", encoding="ascii") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def markdown_table(rows, columns):
    lines = ["| " + " | ".join(title for _, title in columns) + " |",
             "|" + "|".join(" --- " for _ in columns) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(row[key]) for key, _ in columns) + " |")
    return "\n".join(lines)


SUMMARY_COLUMNS = [
    ("l_um",            "L (um)"),
    ("density_na_sq",   "I/(W/L) (nA/sq)"),
    ("w_um",            "W (um)"),
    ("level",           "i_f"),
    ("tc_req_tt_ppm_k", "TC_req tt (ppm/K)"),
    ("tc_req_ss_ppm_k", "TC_req ss (ppm/K)"),
    ("tc_req_ff_ppm_k", "TC_req ff (ppm/K)"),
    ("tc_model_ppm_k",  "model (ppm/K)"),
    ("gm_per_ua_us",    "gm per uA (uS)"),
    ("spread_tt_pct",   "gm spread tt (%)"),
    ("vsg_ss_m40_v",    "VSG ss -40 C (V)"),
    ("tail_vsd_v",      "tail VSD left (V)"),
]


def write_readme(out, rows, command, version, date):
    temps = ", ".join(f"{temp_c:g}" for temp_c in TEMPERATURES)
    idvg_temps = ", ".join(f"{temp_c:g}" for temp_c in IDVG_TEMPERATURES)
    model_error = max(abs(float(row["tc_model_ppm_k"]) - float(row["tc_req_tt_ppm_k"])) for row in rows)
    leakage = max(float(row["leak_tt_125c_pct"]) for row in rows)
    text = f"""# gztc pair sweeps

These records are used to choose the PMOS input pair of the OTAs, whose tail current comes from the PTAT reference.
For each candidate geometry they give the tail coefficient TC_req that holds gm flat from -40 C to 125 C, gm per uA and the headroom left at ss and -40 C.
The figures are from schematic-level ngspice sweeps ({version}) of the {deck.KIT} models of {deck.DEVICE}, without layout parasitics.

## 1. Conditions

Every candidate device has its n-well tied to the source and VSD = {deck.VSD} V.
Its width is set so that {NOMINAL * 1e6:g} uA gives the listed density, and it is drawn as parallel fingers of at most {deck.FINGER_MAX:g} um each.

For the gm runs the gate is held at {deck.GATE} V and the source is fed by the tail current I(T) = I0 (1 + TC_I (T - T0)), with I0 = {NOMINAL * 1e6:g} uA and T0 = {REFERENCE_C:g} C.
Each run holds one device of the pair, so I0 is its drain current and gm per uA is gm/I_D.
The temperatures are {temps} C at tt, ss and ff.
TC_req is the TC_I that gives equal gm at -40 C and 125 C.
It is found from gm on a grid of {len(MULTIPLIERS)} tail currents ({min(MULTIPLIERS):.3f} to {max(MULTIPLIERS):.3f} I0) at every temperature, and each corner is then run again at exactly its own tail law.
Up to {leakage:.1f} % of the tail current is lost to drain junction leakage of the well at 125 C, and this is included in TC_req.
The headroom figure is {SUPPLY_MIN} V less the {deck.GATE} V gate less VSG at ss and -40 C, which leaves the VSD of the tail source.

The ID-VG sweeps are at tt and {idvg_temps} C, with VSG from {deck.VSG_START:g} to {deck.VSG_STOP:g} V and the current sensed at the source terminal.
The ACM law is fitted at each temperature over {FIT_DENSITY[0] * 1e9:g} to {FIT_DENSITY[1] * 1e9:g} nA/sq, and i_f is I0 divided by the fitted I_S at T0.
Because this window lies mostly in weak inversion, I_S and VT0 are only weakly separated and the fitted alpha_mu is an effective value rather than the mobility exponent.
The model column is the end-to-end coefficient of the all-region model with the fitted alpha_mu, TC_n and I_S, and it differs from the tt figure by up to {model_error:.0f} ppm/K in this run.

## 2. Results

The table gives the flat-gm tail coefficient at each corner, the model figure, gm at T0 and tt, the peak-to-peak gm spread left at tt (relative to gm at T0) and the headroom at ss and -40 C.

{markdown_table(rows, SUMMARY_COLUMNS)}

## 3. Files

Every file in this folder was written on {date} by `{command}`, which the `gztc-runs` make target runs.
The folder contains the following files.

| File | Contents |
| --- | --- |
| `idvg/L*_d*.txt` | ID-VG sweep of one geometry (temp_c, VSG and source current, both as magnitudes) |
| `fit.csv` | alpha_VT0, alpha_mu, TC_n, VT0, n and I_SQ at T0 for each geometry |
| `fit_by_temperature.csv` | ACM fit (I_S, VT0, n, rms error) at each temperature |
| `gm_tt.csv`, `gm_ss.csv`, `gm_ff.csv` | tail current, gm and VSG against temperature under each corner's own law |
| `summary.csv` | the table of section 2 with fingers, leakage at 125 C and the end-to-end gm drift left under the exact law |
"""
    (out / "README.md").write_text(text, encoding="ascii")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(build, out, jobs=MAX_JOBS, kit=deck.KIT, command="python -m gztc.sweep"):
    pairs = geometries()
    build.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    (build / ".spiceinit").write_text(deck.SPICEINIT, encoding="ascii")
    workers = min(jobs, MAX_JOBS)

    # first pass
    first = [("idvg_tt", deck.idvg_deck(pairs, IDVG_TEMPERATURES, "tt", kit), idvg_outputs())]
    for corner in deck.CORNERS:
        first.append((f"grid_{corner}",
                      deck.grid_deck(pairs, TEMPERATURES, MULTIPLIERS, corner, kit, f"grid_{corner}.txt"),
                      [f"grid_{corner}.txt"]))
    run_jobs(build, first, workers)

    fits = record_idvg(build, out, pairs)
    write_fits(out, pairs, fits)
    coefficients = {corner: grid_coefficients(build, corner, pairs) for corner in deck.CORNERS}

    # exact tail laws
    second = [(f"law_{corner}",
               deck.law_deck(pairs, TEMPERATURES, law_tails(coefficients[corner]), corner, kit,
                             f"law_{corner}.txt"),
               [f"law_{corner}.txt"])
              for corner in deck.CORNERS]
    run_jobs(build, second, workers)

    laws = {corner: record_law(build, out, corner, pairs, coefficients[corner])
            for corner in deck.CORNERS}
    rows = summary_rows(pairs, fits, coefficients, laws)
    write_summary(out, rows)
    write_readme(out, rows, command, ngspice_version(), datetime.date.today().isoformat())
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gztc.sweep",
                                     description="pfet pair sweeps for the gm temperature compensation")
    parser.add_argument("--build", type=Path, default=Path("build/gztc"))
    parser.add_argument("--out", type=Path, default=Path("runs/gztc"))
    parser.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS)
    parser.add_argument("--kit", default=deck.KIT)
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("gztc.sweep: ngspice is not on PATH", file=sys.stderr)
        return 1
    try:
        command = f"python -m gztc.sweep --build {args.build} --out {args.out}"
        rows = run(args.build, args.out, args.jobs, args.kit, command)
    except GztcError as error:
        print(f"gztc.sweep: {error}", file=sys.stderr)
        return 1
    print(markdown_table(rows, SUMMARY_COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
