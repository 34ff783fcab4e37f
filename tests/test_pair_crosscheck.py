import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from channel.rx_channel import MIRROR_FINGER, MIRROR_FINGERS

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/tests/test_pair_crosscheck"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import benchrun  # noqa: E402
import pair  # noqa: E402
import run_mirror_unit as study  # noqa: E402
from printed import printed  # noqa: E402

# the locked row's 40 samples with signoff's seeds, four runs at a time
SEEDS = range(1, 41)
PARALLEL = 4
UNIT_SAMPLES = 100

# A pair bench off by a factor of 2 either way falls outside these bounds. The pair also carries the
# mismatch of the channel's other devices, so it reads somewhat above the mirror's hand figure.
LEAST_RATIO = 0.7
GREATEST_RATIO = 1.8


def pair_mismatch(seed):
    folder = FOLDER / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    return pair.measure(benchrun.run("pair", "rx_channel", folder, section="tt_mm", extra=[f".option seed={seed}"]))


def mirror_middle():
    """A unit's current and drain voltage at Ipheff 0, halfway between the headroom bench's ends at tt."""
    folder = FOLDER / "headroom"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["id_mirror_m150_c6", "id_mirror_p150_c6", "vna_m150_c6", "vna_p150_c6"]
    found = printed(benchrun.run("headroom", "rx_channel", folder), names)
    value = {name: found[name][0] for name in names}
    return ((value["id_mirror_m150_c6"] + value["id_mirror_p150_c6"]) / 2,
            (value["vna_m150_c6"] + value["vna_p150_c6"]) / 2)


@pytest.fixture(scope="module")
def figures():
    with ThreadPoolExecutor(PARALLEL) as pool:
        values = list(pool.map(pair_mismatch, SEEDS))
    bench = 3 * statistics.stdev(values)

    # hand figure 1.12 sigma_unit sqrt(2) 3 from the unit's Monte Carlo at the same point
    current, drain = mirror_middle()
    unit = study.Unit(MIRROR_FINGER["w"] * MIRROR_FINGERS, MIRROR_FINGER["l"], MIRROR_FINGERS)
    spread = study.mismatch(FOLDER / "unit", unit, "tt", current, drain, UNIT_SAMPLES)
    hand = 1.12 * spread["unit_sigma"] * math.sqrt(2) * 3
    return bench, hand


def test_pair_three_sigma_against_the_unit_monte_carlo(figures):
    bench, hand = figures
    print(f"pair bench 3 sigma {bench:.3f} %, hand figure {hand:.3f} %, ratio {bench / hand:.3f}")
    assert LEAST_RATIO < bench / hand < GREATEST_RATIO


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_bounds_fail_a_factor_of_two(figures, factor):
    bench, hand = figures
    assert not LEAST_RATIO < factor * bench / hand < GREATEST_RATIO
