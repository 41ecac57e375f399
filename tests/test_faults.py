# Planted faults of signoff/clatchet.toml that patch the product

import os
import shutil
import subprocess
import tomllib

import pytest

PATCH = os.path.join("tests", "faults", "latch_d_ck_swapped.patch")


def patched_copy(root, tmp_path):
    """The files that the patch touches, copied and patched as signoff patches its copy."""
    for path in ("clatchet/cells.py", "cells/clatchet_latn_x1.cdl"):
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(root, path), tmp_path / path)
    with open(os.path.join(root, PATCH)) as handle:
        result = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=handle, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def test_patch_says_it_is_a_test_bug(root):
    with open(os.path.join(root, PATCH)) as handle:
        first = handle.readline()
    assert first.startswith("This is a deliberate test bug")


def test_fault_entry_runs_the_patch_and_expects_logic(root):
    with open(os.path.join(root, "signoff", "clatchet.toml"), "rb") as handle:
        faults = {fault["name"]: fault for fault in tomllib.load(handle)["fault"]}
    assert faults["latch_d_ck_swapped"] == {"name": "latch_d_ck_swapped", "patch": PATCH, "build": "make gds",
                                            "fails": "logic"}


def devices(path):
    with open(path) as handle:
        return {line.split()[0]: line.split()[1:5] for line in handle if line.startswith("M")}


def test_patch_swaps_d_and_ck_in_the_generator_and_the_cdl_alike(root, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not installed")
    copy = patched_copy(root, tmp_path)
    before = devices(os.path.join(root, "cells", "clatchet_latn_x1.cdl"))
    after = devices(copy / "cells" / "clatchet_latn_x1.cdl")
    swap = {"D": "CK", "CK": "D"}
    assert after == {name: [swap.get(node, node) for node in nodes] for name, nodes in before.items()}
    text = (copy / "clatchet" / "cells.py").read_text()
    assert '{"A": "D", "Y": "ckb"}' in text and '"CK": "D", "CKB": "ckb"' in text
    assert '{"A": "CK", "B": "s", "EN": "ckb", "ENB": "D"}' in text


# Characteriser on one shared supply

SHARED = os.path.join("tests", "faults", "characterise_shared_supply.patch")


def test_shared_supply_patch_says_it_is_a_test_bug(root):
    with open(os.path.join(root, SHARED)) as handle:
        assert handle.readline().startswith("This is a deliberate test bug")


def test_shared_supply_entry_rewrites_the_liberty_and_expects_arcs(root):
    with open(os.path.join(root, "signoff", "clatchet.toml"), "rb") as handle:
        faults = {fault["name"]: fault for fault in tomllib.load(handle)["fault"]}
    assert faults["characterise_shared_supply"] == {"name": "characterise_shared_supply", "patch": SHARED,
                                                    "build": "make lib LIB=lib LIBCELLS='clatchet_inv_x1 "
                                                             "clatchet_inv_x4 clatchet_buf_x2'",
                                                    "fails": "arcs"}


def test_shared_supply_patch_puts_every_copy_on_the_first_source(root, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is not installed")
    path = os.path.join("clatchet", "characterise", "decks.py")
    os.makedirs(tmp_path / os.path.dirname(path))
    shutil.copy(os.path.join(root, path), tmp_path / path)
    with open(os.path.join(root, SHARED)) as handle:
        result = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=handle, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / path).read_text()
    assert 'nodes["VDD"] = "vdd0"' in text
    assert "integ i(Vvdd0)" in text and "integ i(Vvdd{copy})" not in text
    assert "i(Vvdd{copy})" not in text
