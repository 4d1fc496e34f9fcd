# ==============================================================================
# test_gztc_deck.py  ngspice deck text and one short simulator run
# ==============================================================================

import numpy as np
import pytest

from gztc import deck
from gztc.deck import Geometry, KitError, grid_deck, idvg_deck, law_deck
from gztc.extract import flat_coefficient, read_table
from gztc.model import GztcError
from gztc.sweep import (
    DENSITIES, LENGTHS, MULTIPLIERS, REFERENCE_C, check_currents, geometries, run_deck,
)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    library = tmp_path / deck.KIT / deck.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* placeholder\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return library


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def test_planned_geometries_cover_the_densities():
    pairs = geometries()
    assert len(pairs) == len(LENGTHS) * len(DENSITIES)
    for pair in pairs:
        assert pair.current / pair.w_over_l == pytest.approx(pair.density)
        assert pair.finger_um * pair.fingers == pytest.approx(pair.w_um)
        assert 7.0 <= pair.finger_um <= deck.FINGER_MAX


def test_widest_pair_is_split_into_fingers():
    pair = Geometry(4.0, 3e-9)
    assert pair.w_um == pytest.approx(1333.33, rel=1e-5)
    assert pair.fingers == 67
    assert "m=67" in pair.instance("p1", "d", "g", "s", "s")


def test_instance_gives_diffusion_areas():
    line = Geometry(2.0, 100e-9).instance("p1", "d", "g", "s", "s")
    assert line.startswith("xp1 d g s s sky130_fd_pr__pfet_01v8 w=20 l=2 m=1")
    assert "ad=5.8 as=5.8 pd=40.58 ps=40.58" in line


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_decks_load_the_kit_from_pdk_root(fake_kit):
    pairs = [Geometry(2.0, 10e-9), Geometry(1.0, 100e-9)]
    texts = [
        idvg_deck(pairs, (-40.0, 27.0, 125.0)),
        grid_deck(pairs, (-40.0, 125.0), (0.9, 1.1), "ss"),
        law_deck(pairs, (-40.0, 125.0), [[1e-6, 1e-6], [1e-6, 1e-6]], "ff"),
    ]
    for text, corner in zip(texts, ("tt", "ss", "ff")):
        lines = text.splitlines()
        assert lines[0].startswith("* ")
        assert lines[1] == f".lib {fake_kit} {corner}"
        assert "set num_threads=1" in lines
        assert lines[-1] == ".end"


def test_law_deck_sets_every_tail(fake_kit):
    pairs = [Geometry(2.0, 10e-9), Geometry(4.0, 30e-9)]
    text = law_deck(pairs, (-40.0, 125.0), [[0.8e-6, 1.2e-6], [0.7e-6, 1.3e-6]], "tt")
    assert "alter i1 dc=8.000000000e-07" in text
    assert "alter i2 dc=1.300000000e-06" in text
    assert text.count("\nop\n") == 2


def test_unknown_kit_is_refused(fake_kit):
    with pytest.raises(KitError, match="nokit"):
        idvg_deck([Geometry(2.0, 10e-9)], (27.0,), kit="nokit")


def test_unknown_corner_is_refused(fake_kit):
    with pytest.raises(KitError, match="corner"):
        grid_deck([Geometry(2.0, 10e-9)], (27.0,), (1.0,), "nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        deck.library_path()


# ------------------------------------------------------------------------------
# Simulator output checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drain", [[0.93e-6, 1.0e-6, 1.01e-6], [1.01e-6, 1.0e-6, 0.93e-6]])
def test_current_far_from_the_tail_is_refused_in_both_orders(drain):
    with pytest.raises(GztcError, match="7.0%"):
        check_currents("law_tt.txt", drain, [1e-6, 1e-6, 1e-6])


def test_current_near_the_tail_is_accepted():
    check_currents("law_tt.txt", [0.99e-6, 1.0e-6, 1.02e-6], [1e-6, 1e-6, 1e-6])


# ------------------------------------------------------------------------------
# Short simulator run
# ------------------------------------------------------------------------------

def test_grid_deck_runs_in_ngspice(tmp_path):
    # needs ngspice on PATH and the kit under PDK_ROOT; either missing fails here
    pairs = [Geometry(2.0, 10e-9)]
    temps = (-40.0, REFERENCE_C, 125.0)
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    run_deck(tmp_path, "grid_tt", grid_deck(pairs, temps, MULTIPLIERS, "tt"), ["grid.txt"])

    table = read_table(tmp_path / "grid.txt", 6, len(temps) * len(MULTIPLIERS))
    np.testing.assert_allclose(table[:, 1], np.repeat(temps, len(MULTIPLIERS)))
    np.testing.assert_allclose(table[:, 4], table[:, 2], rtol=0.02)
    assert np.all(table[:, 3] > 0.0)
    assert np.all((table[:, 5] > 0.3) & (table[:, 5] < 1.5))

    gm = table[:, 3].reshape(len(temps), len(MULTIPLIERS))
    coefficient = flat_coefficient(temps, table[:len(MULTIPLIERS), 2], gm, 1e-6, REFERENCE_C)
    assert np.isfinite(coefficient)


def test_simulator_error_is_not_a_pass(tmp_path):
    text = "\n".join(["* unknown cell", "x1 a 0 nokit_cell", "r1 a 0 1k", ".control",
                      "set num_threads=1", "op", "wrdata out.txt v(a)", ".endc", ".end", ""])
    with pytest.raises(GztcError):
        run_deck(tmp_path, "broken", text, ["out.txt"])
