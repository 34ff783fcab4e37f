import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import model_library as study  # noqa: E402

FOLDER = ROOT / "build" / "tests" / "model_library"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech"
LIBRARY = KIT / "ngspice/sky130.lib.spice"


def header():
    """The cards that signoff wrote ahead of the step bench at ss_low_passives, 20 C and 1.08 V."""
    return (ROOT / "tests/cases/model_library/header.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def step_deck():
    return header() + "".join(f"{line}\n" for line in (ROOT / "benches/step.sp").read_text().split("\n")[1:])


def included(cards):
    return [card.split('"')[1] for card in cards if card.startswith(".include ")]


def test_corner_of_signoff_deck():
    assert study.corner(header()) == ("ss", "res_low__cap_low")


def test_corner_reads_nom_as_typical():
    deck = header().replace("parameters_res_low", "parameters_res_nom")
    deck = deck.replace("parameters_cap_low", "parameters_cap_nom")
    deck = deck.replace("rescap/res_low__cap_low", "rescap/res_typical__cap_typical")
    assert study.corner(deck) == ("ss", "res_typical__cap_typical")


@pytest.mark.parametrize("change, message", [
    (lambda deck: "".join(line for line in deck.splitlines(True) if "libs.tech/combined" not in line),
     "includes no file of the combined"),
    (lambda deck: deck.replace("parameters_fet_ss", "parameters_fet_ff"), "2 processes (ff, ss)"),
    (lambda deck: deck.replace("corners/ss.spice", "corners/ff.spice"), "2 processes (ff, ss)"),
    (lambda deck: deck.replace("rescap/res_low__cap_low.spice", "rescap/res_high__cap_high.spice"),
     "2 passive corners"),
    (lambda deck: deck.replace("parameters_res_low", "parameters_res_high"),
     "parameters select res_high__cap_low, its rescap files res_low__cap_low"),
    (lambda deck: deck.replace("parameters_cap_low", "parameters_cap_high"),
     "parameters select res_low__cap_high, its rescap files res_low__cap_low"),
    (lambda deck: "".join(line for line in deck.splitlines(True) if "parameters_cap" not in line),
     "0 capacitor corners"),
])
def test_corner_fails(change, message):
    with pytest.raises(study.StudyError, match=message.replace("(", r"\(").replace(")", r"\)")):
        study.corner(change(header()))


def test_section_exchanges_typical_passives():
    cards = study.section(LIBRARY, "ss", "res_low__cap_low")
    assert included(cards) == [str(KIT / "ngspice" / name) for name in (
        "corners/ss.spice", "r+c/res_low__cap_low.spice", "r+c/res_low__cap_low__lin.spice",
        "corners/ss/specialized_cells.spice")]
    assert ".param mc_mm_switch=0" in cards


def test_section_of_another_process():
    assert str(KIT / "ngspice/corners/ff.spice") in included(study.section(LIBRARY, "ff", "res_high__cap_high"))


@pytest.mark.parametrize("process, passives, message", [
    ("nokit", "res_low__cap_low", "has no section nokit"),
    ("ss", "res_nokit__cap_nokit", r"r\+c/res_nokit__cap_nokit.spice, named by section ss"),
])
def test_section_fails(process, passives, message):
    with pytest.raises(study.StudyError, match=message):
        study.section(LIBRARY, process, passives)


def test_section_of_missing_library_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.section(tmp_path / "sky130.lib.spice", "ss", "res_low__cap_low")


@pytest.mark.parametrize("body, message", [
    ('.include "corners/ss.spice"\n', "0 files of typical passives, two expected"),
    ('.include "corners/ss.spice"\n.include "r+c/res_typical__cap_typical.spice"\n', "1 files of typical passives"),
    ('.include "corners/ss.spice"\n.option scale=1\n', "neither .param nor .include"),
])
def test_garbled_section_fails(tmp_path, body, message):
    for name in ("corners/ss.spice", "r+c/res_low__cap_low.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "sky130.lib.spice").write_text(f".lib ss\n{body}.endl ss\n")
    with pytest.raises(study.StudyError, match=message):
        study.section(tmp_path / "sky130.lib.spice", "ss", "res_low__cap_low")


def test_rebuild_keeps_every_other_line():
    deck = header()
    cards = study.section(LIBRARY, "ss", "res_low__cap_low")
    lines = study.rebuild(deck, cards).split("\n")
    assert not [line for line in lines if "libs.tech/combined" in line]
    first = next(index for index, line in enumerate(deck.split("\n")) if "libs.tech/combined" in line)
    assert lines[first:first + len(cards)] == cards
    assert lines[:first] + lines[first + len(cards):] == [
        line for line in deck.split("\n") if "libs.tech/combined" not in line]


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice", "folder"])
def test_prepare_fails_without_input(tmp_path, missing):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(header())
    (run / "cells.spice").write_text("* cells\n")
    if missing == "folder":
        shutil.rmtree(run)
    else:
        (run / missing).unlink()
    with pytest.raises(study.StudyError, match="cannot read signoff's run folder"):
        study.prepare(run, tmp_path / "work", LIBRARY)


def test_study_refuses_runs_of_the_same_name(tmp_path):
    with pytest.raises(study.StudyError, match="of the same name: point"):
        study.study([tmp_path / "a/point", tmp_path / "b/point"], tmp_path / "work", LIBRARY)


@pytest.mark.parametrize("deck, message", [
    ("broken\nX1 a 0 nokit_device\n.end\n", "failed"),
    ("no data\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n.endc\n.end\n", "cannot read .*step.txt"),
    ("other message\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\necho Warning: nokit\n.endc\n.end\n",
     r"failed: \['Warning: nokit'\]"),
    (f"kit message\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\necho {study.KIT_WARNING}\n.endc\n.end\n",
     "cannot read .*step.txt"),
])
def test_simulate_fails(tmp_path, deck, message):
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(study.StudyError, match=message):
        study.simulate(tmp_path)


def test_step_with_both_libraries(capsys):
    """The step bench at ss_low_passives, 20 C and 1.08 V on the committed netlist, with both libraries."""
    shutil.rmtree(FOLDER, ignore_errors=True)
    run = FOLDER / "signoff" / "ss_low_passives_temp_20_vdd_1.08"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(step_deck())
    shutil.copy(ROOT / "netlist/rx_channel.spice", run / "cells.spice")

    assert study.main([str(run), "--work", str(FOLDER / "work")]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("ss_low_passives_temp_20_vdd_1.08: ss with res_low__cap_low\n")

    rebuilt = (FOLDER / "work" / run.name / "ngspice" / "run.sp").read_text()
    assert "libs.tech/combined" not in rebuilt and "libs.tech/ngspice/r+c/res_low__cap_low.spice" in rebuilt
    figures = {}
    for name in study.LIBRARIES:
        gain, settling = study.settle.measure(FOLDER / "work" / run.name / name / "step.txt")
        assert 3.8 < gain < 4.2 and 0 < settling < 15e-9
        assert f"  {name:9s} settle_ns = {settling * 1e9:.3f}  gain = {gain:.4f}" in printed
        figures[name] = settling
    assert figures["ngspice"] != figures["combined"]
