import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/channel.toml"
FOLDER = ROOT / "build/tests/test_crossings"
sys.path.insert(0, str(ROOT / "benches"))

import benchrun  # noqa: E402
import headroom  # noqa: E402
from printed import printed  # noqa: E402

# process, temperature in C, supply in V and passives of each crossing of the specification's ranges
# that the locked corners leave out
CROSSINGS = [
    ("ss", 20, 1.32, "high"),
    ("ff", 100, 1.08, "low"),
    ("ss", 20, 1.08, "low"),
    ("ss", 100, 1.08, "low"),
    ("ff", 100, 1.32, "high"),
]


def configuration():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits


def crossings():
    """The configuration's own corners, by name. The locked corners come from the included limits file."""
    config, _ = configuration()
    return {corner["name"]: corner for corner in config["corner"]}


def passives(corner):
    assert corner.get("res") == corner.get("cap"), f"{corner['name']}: res and cap differ"
    return corner.get("res", "typical")


def test_configuration_holds_the_five_crossings():
    _, limits = configuration()
    found = crossings()
    assert len(found) == len(CROSSINGS)
    assert sorted((corner["process"], corner["temp"], corner["vdd"], passives(corner))
                  for corner in found.values()) == sorted(CROSSINGS)
    assert not set(found) & {corner["name"] for corner in limits["corner"]}


def test_crossings_at_the_locked_corners_passives():
    _, limits = configuration()
    locked = {corner["name"]: corner for corner in limits["corner"]}
    found = crossings()
    assert passives(found["ss_high_vdd"]) == passives(locked["ss"]) == "high"
    assert passives(found["ff_low_vdd"]) == passives(locked["ff"]) == "low"


def test_crossing_rows_repeat_their_rows_at_the_crossings():
    config, limits = configuration()
    rows = config["spec"] + limits["spec"]
    repeated = [row for row in rows if row["name"].endswith("_crossing")]
    assert "headroom_in_crossing" in [row["name"] for row in repeated]

    for row in repeated:
        named = [other for other in rows if other["name"] == row["name"].removesuffix("_crossing")]
        assert len(named) == 1, f"{row['name']}: {len(named)} rows are named after it"
        for key in ("figure", "cell", "min", "max", "unit"):
            assert row.get(key) == named[0].get(key), f"{row['name']}: {key}"
        assert sorted(row["corners"]) == sorted(crossings()), row["name"]

        # "at" would sweep temp and vdd in place of each crossing's own
        assert "at" not in row, row["name"]


@pytest.fixture(scope="module")
def runs():
    # all five at once, one thread each
    started = {}
    for name, corner in crossings().items():
        folder = FOLDER / name
        folder.mkdir(parents=True, exist_ok=True)
        started[name] = folder, benchrun.start("headroom", "rx_channel", folder, section=corner["process"],
                                               passives=passives(corner), temp=corner["temp"], vdd=corner["vdd"])
    outputs = {}
    for name, (folder, process) in started.items():
        output = benchrun.finish(process, f"headroom, {name}")
        (folder / "run.log").write_text(output)
        outputs[name] = folder, output
    return outputs


def test_headroom_in_at_each_crossing(runs):
    figures = {}
    for name, (folder, output) in runs.items():
        corner = crossings()[name]
        deck = (folder / "run.sp").read_text().split("\n")
        assert f".temp {corner['temp']}" in deck
        cards = "\n".join(line for line in deck if line.startswith(".include "))
        assert f"parameters_fet_{corner['process']}.spice" in cards
        assert f"parameters_res_{passives(corner)}.spice" in cards
        assert f"rescap/res_{passives(corner)}__cap_{passives(corner)}.spice" in cards

        # the supply that the circuit saw
        supplies = printed(output, [f"vdd_{point}" for point in headroom.POINTS])
        assert all(value == pytest.approx(corner["vdd"]) for values in supplies.values() for value in values)

        figures[name] = headroom.measure(output)["in_mv"][0]

    for name, value in figures.items():
        print(f"headroom_in at {name}: {value:.2f} mV")
    assert all(math.isfinite(value) for value in figures.values()), figures


def test_cards_as_signoff_includes_them():
    # model cards of signoff's own run deck at ss_low_passives
    lines = (ROOT / "tests/fixtures/ss_low_passives.cards").read_text().split("\n")
    expected = [line for line in lines if line.startswith(".")]
    combined = Path(os.environ["PDK_ROOT"]) / benchrun.LIBRARY
    cards = [line.replace(f'"{combined.parent}/', "").replace('"', "") for line in benchrun.models("ss", "low")]
    assert cards == expected


@pytest.mark.parametrize("passive, section", [("low", "ll"), ("high", "hh")])
def test_passives_as_the_kit_pairs_them_with_tt(passive, section):
    assert benchrun.models("tt", passive) == benchrun.models(section)


def test_typical_passives_by_default():
    assert benchrun.models("ff") == benchrun.models("ff", "typical")
    assert "parameters_res_nom.spice" in "\n".join(benchrun.models("ff"))


@pytest.mark.parametrize("passive", ["nominal", "nokit", "", "Low"])
def test_unknown_passives(passive):
    with pytest.raises(ValueError, match="is not one of"):
        benchrun.models("ss", passive)


def test_section_with_its_own_passives():
    with pytest.raises(ValueError, match="does not include all of the typical passives cards"):
        benchrun.models("ll", "high")


def test_missing_card(tmp_path, monkeypatch):
    # a copy of the kit's library whose rescap folder holds only the typical cards
    kit = Path(os.environ["PDK_ROOT"]) / benchrun.LIBRARY
    combined = tmp_path / benchrun.LIBRARY
    (combined.parent / "rescap").mkdir(parents=True)
    combined.write_text(kit.read_text())
    for folder in ("continuous", "corners"):
        (combined.parent / folder).symlink_to(kit.parent / folder)
    for name in benchrun.PASSIVES["typical"][2:]:
        (combined.parent / name).symlink_to(kit.parent / name)
    typical = benchrun.models("ss")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    assert benchrun.models("ss") == [line.replace(str(kit.parent), str(combined.parent)) for line in typical]
    with pytest.raises(FileNotFoundError, match="res_high__cap_high.spice does not exist"):
        benchrun.models("ss", "high")


def printing(text):
    return subprocess.Popen([sys.executable, "-c", f"import sys; sys.stderr.write({text!r})"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_kit_parameter_warnings_pass():
    text = "Warning: Eta0 = -8.3118e-06 is negative.\nWarning: Pdibl2 = -0.000775255 is negative.\n"
    assert benchrun.finish(printing(text), "kit warnings") == ""


@pytest.mark.parametrize("text", [
    "Warning: Vth0 = -0.1 is negative.\n",
    "Warning: Eta0 = 8.3118e-06 is negative.\n",
    "Warning: Eta0 = -8.3118e-06 is negative. Warning: singular matrix\n",
    "Error: no such vector vdd\n",
])
def test_other_warnings_fail(text):
    with pytest.raises(AssertionError):
        benchrun.finish(printing(text), "other warning")
