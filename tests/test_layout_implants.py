"""Implant enclosure in the drawn core, a rule that the kit's KLayout deck does not run.

SkyWater's periphery rules ask nsdm and psdm to enclose diffusion and tap by 0.125 um (psd.5a
for psdm). sky130A_mr.drc checks the implants' width, spacing, grid and overlap only, and Magic
reads an implant over a tap as part of the tap. The check measures every edge of the diffusion
and tap under each implant and takes no butting edge out: the core has none.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
ENCLOSURE = 0.125  # um, psd.5a
FLUSH = ROOT / "tests/cases/rail_tap_psdm_flush.patch"


def draw(layout_folder, output):
    subprocess.run([sys.executable, str(layout_folder / "core.py"), str(output)], check=True)
    return output


def shortfalls(gds):
    """Edges of diffusion or tap that an implant over them encloses by less than ENCLOSURE,
    as (implant, x, y) of the centre of each such edge, in um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    active = (region("diff") + region("tap")).merged()
    assert not active.is_empty(), f"{gds} holds no diffusion or tap"
    found = []
    for implant in ("nsdm", "psdm"):
        cover = region(implant)
        errors = (active & cover).enclosed_check(cover, round(ENCLOSURE / layout.dbu))
        for pair in errors.each():
            centre = pair.first.to_dtype(layout.dbu).bbox().center()
            found.append((implant, round(centre.x, 3), round(centre.y, 3)))
    return sorted(found)


def test_implants_enclose_diffusion_and_tap(tmp_path):
    assert shortfalls(draw(ROOT / "layout", tmp_path / "alyto_core.gds")) == []


def test_a_rail_tap_psdm_flush_with_the_cell_is_found(tmp_path):
    """The planted drawing leaves psdm 0.025 um past the tap at both ends of each row of
    cells under the VSS rail: the three left bits, and the two right bits with the bias block."""
    folder = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", folder)
    subprocess.run(["git", "apply", str(FLUSH)], cwd=tmp_path, check=True)
    found = shortfalls(draw(folder, tmp_path / "alyto_core.gds"))
    assert [(implant, x) for implant, x, _ in found] == [
        ("psdm", -40.9), ("psdm", -7.3), ("psdm", 7.3), ("psdm", 50.3)]
    assert {y for _, _, y in found} == {-5.85}
