# Kit comparison table of the README

import os

import pytest

from clatchet.characterise import compare, liberty

START = "<!-- kit comparison: python -m clatchet.characterise.compare -->\n"
END = "<!-- end of kit comparison -->"


def kit_liberty():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, compare.KIT_LIBERTY)
    if not os.path.isfile(path):
        pytest.fail(f"the kit's Liberty {path} is missing")
    return liberty.read(path)


def test_readme_table_is_the_output_of_the_comparison(root):
    with open(os.path.join(root, "README.md")) as handle:
        text = handle.read()
    assert START in text and END in text
    table = text.split(START, 1)[1].split(END, 1)[0]
    ours = liberty.read(os.path.join(root, compare.OURS))
    assert table == compare.table_text(compare.rows(ours, kit_liberty()))


def test_inverter_figures_are_read_at_the_grid_point(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    inverter = ours.one("cell", "clatchet_inv_x1")
    timing = inverter.one("pin", "Y").find("timing")[0]
    _, _, rise = liberty.read_table(timing.one("cell_rise"))
    _, _, fall = liberty.read_table(timing.one("cell_fall"))
    figures = compare.figures(ours, "clatchet_inv_x1", 0.3294, 0.0648)
    assert figures["delay"] == pytest.approx((rise[3][3] + fall[3][3]) / 2)
    assert figures["area"] == pytest.approx(7.2576)


def test_ratio_is_ours_over_the_kit():
    assert compare.cell_text("area", {"area": 3.0}, {"area": 2.0}) == "3.00 / 2.00 (1.50)"
    assert compare.cell_text("area", {"area": 2.0}, {"area": 3.0}) == "2.00 / 3.00 (0.67)"
    assert compare.cell_text("leakage", {"leakage": 5.0}, {"leakage": 0.0}) == "5 / 0"
    assert compare.cell_text("delay", {}, {"delay": 1.0}) == ""


def test_a_point_off_the_grid_fails():
    with pytest.raises(compare.CompareError, match="the load 0.05 is no grid point"):
        compare.lookup([0.1, 0.2], [0.01, 0.1], [[1, 2], [3, 4]], 0.1, 0.05)
    assert compare.lookup([0.1, 0.2], [0.01, 0.1], [[1, 2], [3, 4]], 0.2, 0.01) == 3


def test_an_unknown_cell_fails(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    with pytest.raises(compare.CompareError, match="0 cells named nokit_inv"):
        compare.figures(ours, "nokit_inv", 0.3294, 0.0648)


def test_a_missing_liberty_fails(tmp_path, capsys):
    assert compare.main(["--ours", str(tmp_path / "none.lib")]) == 1
    assert "none.lib is missing" in capsys.readouterr().err
