# Platform and figures of the routed block

import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from clatchet import template
from clatchet.block import figures, platform, uses

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def run_platform(tmp_path, flow_home):
    environment = dict(os.environ)
    environment.pop("FLOW_HOME", None)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, "-m", "clatchet.block.platform", "--out", str(tmp_path / "platform")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_missing_flow_home_is_named(tmp_path):
    print("assembling with FLOW_HOME unset")
    result = run_platform(tmp_path, None)
    assert result.returncode == 1
    assert "FLOW_HOME is not set" in result.stderr


def test_missing_flow_installation_is_named(tmp_path):
    print("assembling with an empty FLOW_HOME")
    result = run_platform(tmp_path, tmp_path / "noflow")
    assert result.returncode == 1
    assert "no OpenROAD-flow-scripts installation" in result.stderr
    assert str(tmp_path / "noflow") in result.stderr


def test_missing_kit_platform_is_named(tmp_path):
    print("assembling with a flow that has no ihp-sg13g2 platform")
    home = tmp_path / "flow"
    (home / "platforms" / "nokit").mkdir(parents=True)
    (home / "Makefile").write_text("all:\n")
    result = run_platform(tmp_path, home)
    assert result.returncode == 1
    assert "kit platform ihp-sg13g2 is missing" in result.stderr


def test_kit_platform_without_a_file_is_named(tmp_path):
    print("assembling from a kit platform without its technology LEF")
    home = tmp_path / "flow"
    kit = home / "platforms" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    (home / "Makefile").write_text("all:\n")
    (kit / "config.mk").write_text("")
    result = run_platform(tmp_path, home)
    assert result.returncode == 1
    assert "has no lef/sg13g2_tech.lef" in result.stderr


def test_tracks_follow_the_template():
    print("checking the Metal1 and Metal2 tracks")
    lines = platform.make_tracks().splitlines()
    for layer in ("Metal1", "Metal2"):
        line = next(line for line in lines if line.startswith(f"make_tracks {layer} "))
        words = line.split()
        assert float(words[words.index("-y_pitch") + 1]) == template.M1_PITCH
        assert float(words[words.index("-x_pitch") + 1]) == template.SITE_WIDTH
        assert float(words[words.index("-y_offset") + 1]) == 0


def test_metal2_tracks_on_site_centres():
    print("checking that the Metal2 tracks lie on the site centres (R22)")
    line = next(line for line in platform.make_tracks().splitlines() if line.startswith("make_tracks Metal2 "))
    words = line.split()
    offset = float(words[words.index("-x_offset") + 1])
    pitch = float(words[words.index("-x_pitch") + 1])
    assert offset == template.SITE_WIDTH / 2 == 0.24
    for index in range(4):
        assert round(offset + index * pitch, 3) == template.site_centre(index)


def test_followpins_at_the_rail_width():
    print("checking the followpin width against the template's rail (R8)")
    line = next(line for line in platform.pdn().splitlines() if "-followpins" in line)
    words = line.replace("{", " ").replace("}", " ").split()
    assert words[words.index("-layer") + 1] == "Metal1"
    assert float(words[words.index("-width") + 1]) == template.RAIL_WIDTH == 0.26


def test_site_comes_before_the_cells(tmp_path):
    print("checking the order of the joined LEF")
    text = platform.concatenated_lef([ROOT / "lef" / "clatchet_site.lef", ROOT / "lef" / "clatchet_inv_x1.lef"])
    assert text.index("SITE clatchet_site") < text.index("MACRO clatchet_inv_x1")
    assert text.count("END LIBRARY") == 1
    assert text.count("VERSION") == 1


def test_assembled_platform(tmp_path):
    print("assembling the platform from the committed views")
    if not (ROOT / "build" / "gds").is_dir():
        pytest.fail("build/gds is missing: run make gds first")
    out = platform.assemble(tmp_path / "platform", FLOW_HOME, ROOT / "lef", ROOT / "lib", ROOT / "build" / "gds",
                            ROOT / "block" / "platform" / "config.mk")
    names = {path.name for path in (out / "gds").iterdir()}
    assert names == {path.stem + ".gds" for path in (ROOT / "lef").glob("clatchet_*.lef")} - {"clatchet_site.gds"}
    assert not any(path.name.startswith("sg13g2_") for path in (out / "gds").iterdir())
    assert "sg13g2_stdcell" not in (out / "config.mk").read_text()


def test_missing_cell_gds_is_named(tmp_path):
    print("assembling without the latch's GDS")
    gds = tmp_path / "gds"
    shutil.copytree(ROOT / "build" / "gds", gds)
    (gds / "clatchet_latn_x1.gds").unlink()
    with pytest.raises(platform.PlatformError, match="clatchet_latn_x1"):
        platform.assemble(tmp_path / "platform", FLOW_HOME, ROOT / "lef", ROOT / "lib", gds,
                          ROOT / "block" / "platform" / "config.mk")


def counts():
    return uses.instances((CASES / "micropipeline_routed.v").read_text())


def block_case(tmp_path):
    block = tmp_path / "block"
    shutil.copytree(CASES / "logs", block / "logs")
    shutil.copyfile(CASES / "flow_seconds", block / "flow_seconds")
    return block


def test_figures_from_the_logs(tmp_path):
    print("reading the figures of a recorded run")
    result = figures.figures(block_case(tmp_path), counts())
    assert result["core_area_um2"] == pytest.approx(2612.74)
    assert result["wirelength_um"] == 455
    assert result["flow_seconds"] == 29 and result["cores"] == 2
    assert result["instances"] == result["logic_instances"] + result["fill_and_tap_instances"]


def test_core_area_by_hand(tmp_path):
    print("comparing the core area with the floorplan's rows and sites")
    rows, sites = 10, 108
    by_hand = rows * template.HEIGHT * sites * template.SITE_WIDTH
    assert figures.figures(block_case(tmp_path), counts())["core_area_um2"] == pytest.approx(by_hand, abs=0.01)


def test_utilisation_by_hand(tmp_path):
    print("comparing the utilisation with cell area over core area")
    result = figures.figures(block_case(tmp_path), counts())
    assert result["utilisation"] == pytest.approx(result["cell_area_um2"] / result["core_area_um2"], rel=1e-4)


def test_cell_area_by_hand(tmp_path):
    print("adding up the LEF areas of the recorded run's cells and taps")
    area = 0.0
    for cell, count in counts().items():
        if cell.startswith("clatchet_fill"):
            continue
        size = next(line for line in (ROOT / "lef" / f"{cell}.lef").read_text().splitlines() if " SIZE " in line)
        width, height = float(size.split()[1]), float(size.split()[3])
        area += count * width * height
    assert figures.figures(block_case(tmp_path), counts())["cell_area_um2"] == pytest.approx(area, abs=0.01)


def test_wirelength_against_the_placement_estimate(tmp_path):
    print("comparing the routed wirelength with the placement's estimate")
    result = figures.figures(block_case(tmp_path), counts())
    assert 0.9 < result["wirelength_um"] / result["placed_wirelength_um"] < 1.1


def test_kit_cell_is_refused(tmp_path):
    print("refusing a block with a kit cell")
    placed = counts()
    placed["sg13g2_fill_1"] = 1
    with pytest.raises(figures.FigureError, match="sg13g2_fill_1"):
        figures.figures(block_case(tmp_path), placed)


def test_missing_metric_is_refused(tmp_path):
    print("refusing a log without the wirelength")
    block = block_case(tmp_path)
    path = block / "logs" / "5_2_route.json"
    data = json.loads(path.read_text())
    del data["detailedroute__route__wirelength"]
    path.write_text(json.dumps(data))
    with pytest.raises(figures.FigureError, match="detailedroute__route__wirelength"):
        figures.figures(block, counts())


def test_garbled_log_is_refused(tmp_path):
    print("refusing a garbled log")
    block = block_case(tmp_path)
    (block / "logs" / "6_report.json").write_text("{ not json")
    with pytest.raises(figures.FigureError, match="6_report.json"):
        figures.figures(block, counts())


def test_garbled_flow_time_is_refused(tmp_path):
    print("refusing a flow time without its core count")
    block = block_case(tmp_path)
    (block / "flow_seconds").write_text("29\n")
    with pytest.raises(figures.FigureError, match="core count"):
        figures.figures(block, counts())


def test_readme_splice():
    print("putting the figures table between its markers")
    text = f"before\n{figures.MARKERS[0]}\nold\n{figures.MARKERS[1]}\nafter\n"
    out = figures.splice(text, f"{figures.MARKERS[0]}\nnew\n{figures.MARKERS[1]}")
    assert out == f"before\n{figures.MARKERS[0]}\nnew\n{figures.MARKERS[1]}\nafter\n"
    with pytest.raises(figures.FigureError):
        figures.splice("no markers", "x")
