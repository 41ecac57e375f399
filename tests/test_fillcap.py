# Decoupling fill measurement without ngspice

import os
import tomllib

import pytest

from clatchet import fillcap
from clatchet.fillcap import FillcapError

DECK = "build/fillcap/clatchet_fill_x4/clatchet_fill_x4.sp"


def sample(root, kind):
    with open(os.path.join(root, "tests", "cases", f"fillcap_{kind}.out")) as handle:
        return handle.read()


def row(capacitance, hand=10.0, leakage=50.0):
    return fillcap.judge(DECK, capacitance, leakage, hand)


# Parser on the committed ngspice output

def test_good_sample_gives_both_measurements(root):
    values = fillcap.read_log(sample(root, "good"), DECK)
    assert values == {"leakage": pytest.approx(6.94534e-11, rel=1e-9),
                      "capacitance": pytest.approx(5.22989e-15, rel=1e-9)}


@pytest.mark.parametrize("kind, message", [
    ("garbled", "garbled measurement line 'fillcap capacitance 5.22989E-'"),
    ("missing", "the capacitance measurement is missing"),
    ("fault", "ngspice reports: Error: RHS \"nosuchvector\" invalid"),
])
def test_spoiled_sample_fails_naming_the_deck(root, kind, message):
    with pytest.raises(FillcapError) as caught:
        fillcap.read_log(sample(root, kind), DECK)
    assert str(caught.value).startswith(DECK + ": ")
    assert message in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("Using SPARSE", "Warning: gmin stepping\nUsing SPARSE", "unexpected ngspice line 'Warning: gmin stepping'"),
    ("TEMP = 25.000000", "TEMP = 27.000000", "ran at [27.0] C"),
    ("fillcap leakage 6.94534E-11", "fillcap leakage 6.94534E-11\nfillcap leakage 7E-11", "leakage is measured twice"),
    ("fillcap leakage 6.94534E-11", "fillcap leakage nan", "garbled"),
    ("fillcap leakage 6.94534E-11", "fillcap leakage 6.94534E-11 A", "garbled"),
    ("fillcap leakage 6.94534E-11", "fillcap gain 6.94534E-11", "garbled"),
])
def test_altered_good_sample_fails(root, old, new, message):
    text = sample(root, "good")
    assert old in text
    with pytest.raises(FillcapError, match=message.replace("[", r"\[").replace("]", r"\]")):
        fillcap.read_log(text.replace(old, new), DECK)


def test_empty_output_fails():
    with pytest.raises(FillcapError, match="leakage measurement is missing"):
        fillcap.read_log("", DECK)


# Hand value from the generator's fingers

def test_oxide_capacitance():
    # 3.9 * 8.8541878128e-12 F/m / 2.2404e-9 m and / 1.9704e-9 m, in fF/um2
    assert fillcap.COX_NMOS == pytest.approx(15.4130, rel=1e-5)
    assert fillcap.COX_PMOS == pytest.approx(17.5250, rel=1e-5)


def test_hand_value_of_fill_x4():
    # one bank of 2 fingers, NMOS 0.74 um and PMOS 1.10 um wide, 0.13 um drawn,
    # channels 0.13 - 2 * 0.029423 um and 0.13 - 2 * 0.025254 um long
    area = 2 * 0.74 * 0.13 + 2 * 1.10 * 0.13
    capacitance = 2 * 0.74 * 0.071154 * 15.4130 + 2 * 1.10 * 0.079492 * 17.5250
    assert sum(fillcap.gate_areas("clatchet_fill_x4")) == pytest.approx(area)
    assert area == pytest.approx(0.4784)
    assert fillcap.hand_capacitance("clatchet_fill_x4") == pytest.approx(capacitance, rel=1e-5)
    assert capacitance == pytest.approx(4.6878, rel=1e-4)


def test_hand_value_of_fill_x16():
    # banks of 7 and 6 fingers of the same widths
    area = (7 + 6) * (0.74 + 1.10) * 0.13
    capacitance = (7 + 6) * (0.74 * 0.071154 * 15.4130 + 1.10 * 0.079492 * 17.5250)
    assert sum(fillcap.gate_areas("clatchet_fill_x16")) == pytest.approx(area)
    assert area == pytest.approx(3.1096)
    assert fillcap.hand_capacitance("clatchet_fill_x16") == pytest.approx(capacitance, rel=1e-5)
    assert capacitance == pytest.approx(30.471, rel=1e-4)


def test_decoupling_fills():
    assert fillcap.decap_cells() == ["clatchet_fill_x4", "clatchet_fill_x16"]


def test_fill_without_banks_has_no_hand_value():
    with pytest.raises(FillcapError, match="no capacitor banks"):
        fillcap.gate_areas("clatchet_fill_x1")


# Tolerance around the hand value

@pytest.mark.parametrize("capacitance, verdict", [
    (13.99, "pass"), (14.01, "fail"),
    (6.01, "pass"), (5.99, "fail"),
    (20.0, "fail"), (5.0, "fail"),
])
def test_tolerance(capacitance, verdict):
    assert fillcap.TOLERANCE == 0.40
    assert row(capacitance)["verdict"] == verdict


@pytest.mark.parametrize("capacitance, leakage, message", [
    (0.0, 50.0, "capacitance of 0 fF is not positive"),
    (-8.0, 50.0, "capacitance of -8 fF is not positive"),
    (10.0, 0.0, "leakage of 0 pA"),
    (10.0, -3.0, "leakage of -3 pA"),
])
def test_measurement_of_the_wrong_sign_fails(capacitance, leakage, message):
    with pytest.raises(FillcapError, match=message):
        row(capacitance, leakage=leakage)
    assert row(10.0, leakage=1e-6)["verdict"] == "pass"


@pytest.mark.parametrize("first, second, verdict", [
    (10.0, 10.0, "pass"),
    (10.0, 20.0, "fail"),
    (20.0, 10.0, "fail"),
])
def test_one_failing_fill_fails_the_run(first, second, verdict):
    assert fillcap.overall({"a": row(first), "b": row(second)}) == verdict


def test_no_fill_fails_the_run():
    assert fillcap.overall({}) == "fail"


# Netlists, decks and the report

def write_netlist(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "clatchet_fill_x4.spice"), "w") as handle:
        handle.write(text)


def test_missing_netlist_fails_naming_the_deck(tmp_path):
    with pytest.raises(FillcapError) as caught:
        fillcap.write_deck("clatchet_fill_x4", str(tmp_path / "extracted"), str(tmp_path / "out"))
    deck = str(tmp_path / "out" / "clatchet_fill_x4" / "clatchet_fill_x4.sp")
    assert str(caught.value).startswith(deck + ": ")
    assert "clatchet_fill_x4.spice is missing" in str(caught.value)


def test_missing_netlist_writes_no_report(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "report.toml").write_text('verdict = "pass"\n')
    status = fillcap.main(["--extracted", str(tmp_path / "extracted"), "--out", str(out)])
    assert status == 1
    assert "clatchet_fill_x4.sp: the extracted netlist" in capsys.readouterr().err
    assert not (out / "report.toml").exists()


@pytest.mark.parametrize("text, message", [
    (".subckt clatchet_fill_x16 VDD VSS\n.ends\n", "holds no .subckt clatchet_fill_x4"),
    (".subckt clatchet_fill_x4 VDD\n.ends\n", "has ports VDD, not VDD and VSS"),
    (".subckt clatchet_fill_x4 VDD VSS A\n.ends\n", "has ports VDD VSS A"),
])
def test_netlist_without_the_fill_fails(tmp_path, text, message):
    write_netlist(tmp_path, text)
    with pytest.raises(FillcapError, match=message):
        fillcap.netlist_ports(str(tmp_path / "clatchet_fill_x4.spice"), "clatchet_fill_x4", DECK)


def test_unknown_fill_fails(capsys):
    assert fillcap.main(["clatchet_inv_x1"]) == 1
    assert "clatchet_inv_x1 is not a decoupling fill" in capsys.readouterr().err


def test_kit_without_root_fails(tmp_path, monkeypatch):
    write_netlist(tmp_path / "extracted", ".subckt clatchet_fill_x4 VDD VSS\n.ends\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FillcapError, match="PDK_ROOT is not set"):
        fillcap.write_deck("clatchet_fill_x4", str(tmp_path / "extracted"), str(tmp_path / "out"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FillcapError, match="ngspice is not on the PATH"):
        fillcap.run_deck(str(tmp_path / "clatchet_fill_x4.sp"))


def test_deck_follows_the_port_order():
    deck = fillcap.deck_text("clatchet_fill_x4", "../../extracted/clatchet_fill_x4.spice", ["VSS", "VDD"])
    lines = deck.splitlines()
    assert "Xfill 0 vdd clatchet_fill_x4" in lines
    for line in (".lib cornerMOSlv.lib mos_tt", ".temp 25", "Vsupply vdd 0 dc 1.2 ac 1", "set num_threads=1"):
        assert line in lines


def test_report_reads_back():
    rows = {"clatchet_fill_x4": dict(row(7.0), deck=DECK, gate_area_um2=0.4784)}
    report = tomllib.loads(fillcap.report_text(rows))
    assert report["verdict"] == "pass"
    assert report["tolerance"] == 0.40
    assert report["clatchet_fill_x4"]["capacitance_ff"] == 7.0
    assert report["clatchet_fill_x4"]["deviation"] == pytest.approx(-0.3)
