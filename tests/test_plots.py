# ==============================================================================
# test_plots.py  readers and guards of the datasheet plots
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "* The cells of bench ac\n* bias_mirror, extracted by Magic\n* ota, extracted by Magic\n* ptat_ref\n"
SCHEMATIC = "* The cells of bench ac\n* bias_mirror\n* ota\n* ptat_ref\n"


# ------------------------------------------------------------------------------
# Synthetic run folder
# ------------------------------------------------------------------------------

def known_f0(celsius):
    return 200.0 + 0.001 * (celsius - 27) ** 2


def ac_log(temperatures):
    lines = []
    for celsius in temperatures:
        lines.append(f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000")
        lines.append(f"fcross              =  {1000 * known_f0(celsius):e}")
        lines.append(f"f0_khz = {known_f0(celsius):g}")
        lines.append("q = 0.71")
    return "\n".join(lines) + "\n"


def write_ac(run, corner, cells=EXTRACTED, temperatures=plots.TEMPERATURES):
    folder = run / "spec" / "ac" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(ac_log(temperatures))
    frequency = np.logspace(2, 7, 50)
    magnitude = 1 / np.abs(1 - (frequency / 2e5) ** 2 + 1j * frequency / 2e5 / 0.707)
    with open(folder / f"response_{plots.NOMINAL_C}.txt", "w") as table:
        table.write(" frequency vm(vout) vp(vout)\n")
        np.savetxt(table, np.column_stack([frequency, magnitude, -np.arctan(frequency / 2e5)]))
    return folder


def write_model(run, corner, scale=1.0):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    lines = ["temperature,transistor_f0,model_f0,model_f0_flat,model_q,transistor_q"]
    for celsius in plots.TEMPERATURES:
        f0 = scale * known_f0(celsius)
        lines.append(f"{celsius},{f0},{f0},{scale * 200 * (1 - 0.002 * (celsius - 27))},0.71,0.71")
    (folder / "model_f0.csv").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_f0_is_paired_with_its_temperature(tmp_path):
    folder = write_ac(tmp_path, "tt")
    temperatures, f0 = plots.read_f0(folder)
    assert list(temperatures) == [float(t) for t in plots.TEMPERATURES]
    assert f0[0] == pytest.approx(known_f0(-40), rel=1e-5)
    assert f0[-1] == pytest.approx(known_f0(125), rel=1e-5)
    assert f0[3] < f0[0] and f0[3] < f0[-1]


def test_missing_temperature_fails(tmp_path):
    folder = write_ac(tmp_path, "tt", temperatures=plots.TEMPERATURES[:-1])
    with pytest.raises(plots.PlotError, match="nine temperatures"):
        plots.read_f0(folder)


def test_garbled_f0_fails(tmp_path):
    folder = write_ac(tmp_path, "tt")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(f"f0_khz = {known_f0(0):g}", "f0_khz = failed"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_f0(folder)


def test_netlist_source(tmp_path):
    assert plots.netlist_source(write_ac(tmp_path / "a", "tt")) == "extracted core"
    assert plots.netlist_source(write_ac(tmp_path / "b", "tt", cells=SCHEMATIC)) == "schematic"
    partial = SCHEMATIC.replace("* ota\n", "* ota, extracted by Magic\n")
    assert plots.netlist_source(write_ac(tmp_path / "c", "tt", cells=partial)).startswith("partly")


def test_mixed_netlists_fail(tmp_path):
    folders = [write_ac(tmp_path, "tt"), write_ac(tmp_path, "ff_hot", cells=SCHEMATIC)]
    with pytest.raises(plots.PlotError, match="different netlists"):
        plots.common_source(folders)


def test_model_columns_are_checked(tmp_path):
    write_model(tmp_path, "tt")
    path = tmp_path / "spec" / "model" / "tt" / "model_f0.csv"
    path.write_text(path.read_text().replace(",0.71,0.71\n", ",0.71\n", 1))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_model(tmp_path, "tt")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_ac_plots_are_written(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        write_ac(run, corner)
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--plot", "response", "--plot", "f0_temperature"]) == 0
    assert (out / "response_27c.png").stat().st_size > 1000
    assert (out / "f0_temperature.png").stat().st_size > 1000


def test_model_plot_without_model_run_fails_and_draws_nothing(tmp_path, capsys):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        write_ac(run, corner)
    write_model(run, "tt")
    write_model(run, "ss_cold")
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert "model_drift" in capsys.readouterr().err
    assert not (out / "model_f0_drift.png").exists()
    assert (out / "response_27c.png").exists()


def test_model_plot_is_written(tmp_path):
    run = tmp_path / "run"
    for corner, scale in zip(plots.CORNERS, (1.0, 0.78, 1.3)):
        write_model(run, corner, scale)
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--plot", "model_drift"]) == 0
    assert (out / "model_f0_drift.png").stat().st_size > 1000
