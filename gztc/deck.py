# ==============================================================================
# deck.py  ngspice decks for the pfet pair sweeps
# ==============================================================================

import math
import os
from dataclasses import dataclass
from pathlib import Path

from .model import GztcError

# ------------------------------------------------------------------------------
# Kit and bias
# ------------------------------------------------------------------------------

KIT             = "sky130A"
LIBRARY         = "libs.tech/combined/sky130.lib.spice"
DEVICE          = "sky130_fd_pr__pfet_01v8"
CORNERS         = ("tt", "ss", "ff")

DIFFUSION       = 0.29
FINGER_MAX      = 20.0
VSD             = 0.6
GATE            = 0.4
VSG_START       = 0.3
VSG_STOP        = 1.8
VSG_STEP        = 0.01

SPICEINIT       = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class KitError(GztcError):
    pass


def library_path(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise KitError(f"no model library for kit '{kit}' at {path}")
    return path


# ------------------------------------------------------------------------------
# Pair geometry
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    l_um:       float
    density:    float
    current:    float = 1e-6

    @property
    def w_over_l(self):
        return self.current / self.density

    @property
    def w_um(self):
        return self.l_um * self.w_over_l

    @property
    def fingers(self):
        # Every finger is kept at or below FINGER_MAX so that the device stays
        # inside the widest model bin, which ends at 1010 um.
        return max(1, math.ceil(self.w_um / FINGER_MAX - 1e-9))

    @property
    def finger_um(self):
        return self.w_um / self.fingers

    @property
    def name(self):
        return f"L{self.l_um:g}_d{self.density * 1e9:g}"

    def instance(self, label, drain, gate, source, bulk):
        w = self.finger_um
        area = w * DIFFUSION
        perimeter = 2.0 * (w + DIFFUSION)
        return (f"x{label} {drain} {gate} {source} {bulk} {DEVICE} "
                f"w={w:.6g} l={self.l_um:g} m={self.fingers} "
                f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def probe(label, quantity):
    return f"@m.x{label}.m{DEVICE}[{quantity}]"


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def _head(title, corner, kit):
    if corner not in CORNERS:
        raise KitError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return [f"* {title}", f".lib {library_path(kit)} {corner}", ""]


def _control_open():
    return [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]


def _control_close():
    return [".endc", ".end", ""]


def temperature_tag(temp_c):
    return f"{temp_c:g}".replace("-", "m").replace(".", "p")


def idvg_deck(geometries, temperatures, corner="tt", kit=KIT):
    lines = _head(f"gztc {DEVICE} ID-VG sweep, well on source, VSD {VSD} V", corner, kit)
    lines.append("vg g 0 0")
    for index, geometry in enumerate(geometries, start=1):
        # Sense at the source terminal with the well on its own 0 V node, so
        # that drain junction leakage and gmin stay out of the channel current.
        lines.append(f"vd{index} d{index} 0 {-VSD}")
        lines.append(f"vs{index} s{index} 0 0")
        lines.append(geometry.instance(f"p{index}", f"d{index}", "g", f"s{index}", "0"))
    lines.append("")

    currents = " ".join(f"i(vs{index})" for index in range(1, len(geometries) + 1))
    lines += _control_open()
    for temp_c in temperatures:
        lines.append(f"option temp={temp_c:g}")
        lines.append(f"dc vg {-VSG_START:g} {-VSG_STOP:g} {-VSG_STEP:g}")
        lines.append(f"wrdata idvg_{temperature_tag(temp_c)}.txt {currents}")
    lines += _control_close()
    return "\n".join(lines)


def _biased_pairs(geometries):
    lines = [f"vg g 0 {GATE}", f"vx x 0 {-VSD}"]
    for index, geometry in enumerate(geometries, start=1):
        # drain held VSD below the source by a follower on the source node
        lines.append(f"i{index} 0 s{index} dc {geometry.current:g}")
        lines.append(f"e{index} d{index} x s{index} 0 1")
        lines.append(geometry.instance(f"p{index}", f"d{index}", "g", f"s{index}", f"s{index}"))
    lines.append("")
    return lines


def _record(count, output, extra):
    lines = []
    names = list(extra)
    for index in range(1, count + 1):
        lines.append(f"let gm_{index} = {probe(f'p{index}', 'gm')}")
        lines.append(f"let id_{index} = {probe(f'p{index}', 'id')}")
        lines.append(f"let vsg_{index} = v(s{index}) - v(g)")
        names += [f"gm_{index}", f"id_{index}", f"vsg_{index}"]
    lines.append(f"wrdata {output} {' '.join(names)}")
    return lines


def grid_deck(geometries, temperatures, multipliers, corner, kit=KIT, output="grid.txt"):
    currents = {geometry.current for geometry in geometries}
    if len(currents) != 1:
        raise GztcError("the current grid needs one nominal current for every geometry")
    nominal = currents.pop()

    lines = _head(f"gztc {DEVICE} pair gm against tail current, {corner}", corner, kit)
    lines += _biased_pairs(geometries)
    lines += _control_open()
    values = " ".join(f"{nominal * factor:.9e}" for factor in multipliers)
    for temp_c in temperatures:
        lines.append(f"option temp={temp_c:g}")
        lines.append(f"foreach tail {values}")
        lines += [f"alter i{index} dc=$tail" for index in range(1, len(geometries) + 1)]
        lines.append("op")
        lines.append(f"let temp_c = {temp_c:g}")
        lines.append("let tail_a = $tail")
        lines += _record(len(geometries), output, ["temp_c", "tail_a"])
        lines.append("end")
    lines += _control_close()
    return "\n".join(lines)


def law_deck(geometries, temperatures, tails, corner, kit=KIT, output="law.txt"):
    # tails[k][j] is the current of geometry k at temperatures[j]
    lines = _head(f"gztc {DEVICE} pair gm under a linear tail law, {corner}", corner, kit)
    lines += _biased_pairs(geometries)
    lines += _control_open()
    for column, temp_c in enumerate(temperatures):
        lines.append(f"option temp={temp_c:g}")
        lines += [f"alter i{index} dc={tails[index - 1][column]:.9e}"
                  for index in range(1, len(geometries) + 1)]
        lines.append("op")
        lines.append(f"let temp_c = {temp_c:g}")
        lines += _record(len(geometries), output, ["temp_c"])
    lines += _control_close()
    return "\n".join(lines)
