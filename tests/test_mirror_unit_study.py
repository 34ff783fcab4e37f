import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import run_mirror_unit as study  # noqa: E402

FOLDER = ROOT / "build" / "tests" / "mirror_unit_study"
SAMPLES = 20
CURRENT, DRAIN = study.ENDS["tt"][0]

# current step of the finite-difference ratio, in parts of the A current
STEP = 0.02


def log(samples):
    """Output as the deck prints it, with every B unit at the input current, for the parser's tests."""
    names = [f"v.xmirror{index}.vb{b}#branch" for index in range(samples) for b in range(1, 5)]
    operating = {"a_vgs": 0.6, "a_vds": DRAIN, "a_vth": 0.5, "a_vdsat": 0.1, "a_gm": 4e-3}
    lines = [f"{name} = {CURRENT:.10e}" for name in names]
    lines += ["xmirror0.gate = 6.0e-01", "e.xmirror0.egate#branch = 0.0e+00"]
    lines += [f"{name} = {value:.10e}" for name, value in operating.items()]
    lines += [f"{name} = {1:.10e},1.0e-09" for name in names]
    lines += ["xmirror0.gate = 2.7e+02,4.0e-05", "e.xmirror0.egate#branch = 2.9e-13,-2.0e-06"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs():
    """The nominal mirror, and SAMPLES mirrors with mismatch at the current and a step either side."""
    shutil.rmtree(FOLDER, ignore_errors=True)
    unit = study.PRESENT
    with ThreadPoolExecutor(4) as pool:
        nominal = pool.submit(study.nominal, FOLDER / "nominal", unit, "tt", CURRENT, DRAIN)
        spread = pool.submit(study.mismatch, FOLDER / "mismatch", unit, "tt", CURRENT, DRAIN, SAMPLES)
        steps = [pool.submit(study.run, FOLDER / name, unit, "tt", CURRENT * (1 + sign * STEP), DRAIN, SAMPLES,
                             mismatch=True) for name, sign in (("below", -1), ("above", 1))]
        return nominal.result(), spread.result(), [step.result() for step in steps]


def test_nominal_ratio_is_four(runs):
    nominal, _, _ = runs
    assert nominal["ratio"] == pytest.approx(4, rel=0.01)
    assert nominal["ratio_dc"] == pytest.approx(4, rel=0.01)
    assert nominal["gate_capacitance"] > 0


def test_samples_are_independent(runs):
    _, spread, _ = runs
    ratios = spread["ratios"]
    assert len(ratios) == SAMPLES
    assert len(set(ratios)) == SAMPLES
    assert spread["unit_sigma"] > 0 and spread["ratio_sigma"] > 0
    assert spread["ratio_mean"] == pytest.approx(4, rel=0.01)

    # each B unit draws its own term, so the four units of one mirror differ
    below, _ = runs[2]
    assert all(len(set(mirror)) == 4 for mirror in below["dc"])


def test_incremental_ratio_matches_the_finite_difference(runs):
    _, spread, (below, above) = runs
    step = 2 * STEP * CURRENT
    differences = [(sum(high) - sum(low)) / step for low, high in zip(below["dc"], above["dc"])]

    # The secant over 4 % of the current differs from the slope by the ratio's curvature, a few parts in a
    # million here, against a spread of the ratio of about 0.04.
    assert differences == pytest.approx(spread["ratios"], abs=2e-5)


def test_ratio_sigma_reads_one_run(runs, monkeypatch):
    _, spread, _ = runs
    output = (FOLDER / "mismatch" / "run.log").read_text()
    monkeypatch.setattr(study, "simulate", lambda folder: output)
    figure = study.ratio_sigma(study.PRESENT, "tt", CURRENT, DRAIN, FOLDER / "replay", SAMPLES)
    assert figure == spread["ratio_sigma"]
    assert figure == pytest.approx(100 * math.sqrt(sum((r - spread["ratio_mean"]) ** 2 for r in spread["ratios"])
                                               / (SAMPLES - 1)) / spread["ratio_mean"])


def test_parser_reads_the_printed_values():
    values = study.parse(log(3), 3)
    assert values["dc"] == [[CURRENT] * 4] * 3
    assert values["ac"] == [[1.0] * 4] * 3
    assert values["gate_ac"] == complex(270, 4e-5)


DC_LINE = f"v.xmirror1.vb4#branch = {CURRENT:.10e}"
AC_LINE = "v.xmirror2.vb3#branch = 1.0000000000e+00,1.0e-09"
VDS_LINE = f"a_vds = {DRAIN:.10e}"


@pytest.mark.parametrize("old, new", [
    (AC_LINE, ""),
    (DC_LINE, ""),
    ("a_gm = 4.0000000000e-03", ""),
    ("e.xmirror0.egate#branch = 2.9e-13,-2.0e-06", ""),
    (AC_LINE, "v.xmirror2.vb3#branch = 1.00000000x0e+00,1.0e-09"),
    (AC_LINE, "v.xmirror2.vb3#branch = 1.0000000000e+00,"),
    (AC_LINE, "v.xmirror2.vb3#branch = 1.0000000000e+00"),
    (AC_LINE, "v.xmirror2.vb3#branch = 1.0e+00,1.0e-09,0"),
    (DC_LINE, "v.xmirror1.vb4#branch = nan"),
    (DC_LINE, "v.xmirror1.vb4#branch = inf"),
    (VDS_LINE, f"{VDS_LINE}\n{VDS_LINE}"),
], ids=["ac line missing", "op line missing", "operating point missing", "gate loop missing", "garbled number",
        "imaginary part cut", "ac line without its imaginary part", "three parts", "nan", "inf", "printed twice"])
def test_parser_fails_on_a_garbled_or_missing_line(old, new):
    text = log(3)
    assert old in text
    with pytest.raises(study.RunFailed):
        study.parse(text.replace(old, new, 1), 3)


def test_parser_fails_on_an_empty_output():
    with pytest.raises(study.RunFailed):
        study.parse("", 3)


def test_parser_fails_on_more_mirrors_than_written():
    with pytest.raises(study.RunFailed, match=r"mirrors \[3\] printed"):
        study.parse(log(4), 3)


def test_only_the_kits_eta0_warning_passes():
    assert study.failures("Warning: Eta0 = -0.00010764 is negative.\nNo. of Data Rows : 1\n") == []
    assert study.failures("Warning: Eta0 = 0.00010764 is negative.") != []
    assert study.failures("Warning: vds too large") != []
    assert study.failures("Error: unknown subckt: unit") != []
    assert study.failures("doAnalyses: TRAN:  Timestep too small; fatal") != []


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(FOLDER / "nokit"))
    with pytest.raises(study.RunFailed, match="kit models not found"):
        study.library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(study.RunFailed, match="set PDK_ROOT"):
        study.library()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.RunFailed, match="ngspice is not on PATH"):
        study.simulate(tmp_path)


def fake_run(monkeypatch, **changes):
    """Replaces the simulation by the values of log(), with changes applied."""
    def run(folder, unit, corner, current, drain, samples, mismatch):
        values = study.parse(log(samples), samples)
        return values | changes
    monkeypatch.setattr(study, "run", run)


@pytest.mark.parametrize("offset, held", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
def test_nominal_run_fails_when_the_gate_loop_lets_the_drain_go(monkeypatch, offset, held):
    fake_run(monkeypatch, a_vds=DRAIN + offset)
    if held:
        assert study.nominal(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN)["ratio"] == 4
    else:
        with pytest.raises(study.RunFailed, match="did not hold the A drain"):
            study.nominal(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN)


@pytest.mark.parametrize("loop", [complex(0, 2e-6), 0])
def test_nominal_run_fails_on_a_gate_capacitance_that_is_not_positive(monkeypatch, loop):
    fake_run(monkeypatch, loop_ac=loop)
    with pytest.raises(study.RunFailed, match="gate capacitance"):
        study.nominal(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN)


def test_gate_capacitance_from_the_loop_current(monkeypatch):
    fake_run(monkeypatch, loop_ac=complex(0, -2 * math.pi * study.FREQUENCY * 1e-12 * 300), gate_ac=300)
    assert study.nominal(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN)["gate_capacitance"] == pytest.approx(1e-12)


@pytest.mark.parametrize("distinct, independent", [(SAMPLES, True), (SAMPLES - 1, False), (1, False)])
def test_mismatch_run_fails_when_samples_repeat(monkeypatch, distinct, independent):
    ac = [[1 + 1e-3 * min(index, distinct - 1), 1, 1, 1] for index in range(SAMPLES)]
    fake_run(monkeypatch, ac=ac)
    if independent:
        assert study.mismatch(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN, SAMPLES)["ratio_sigma"] > 0
    else:
        with pytest.raises(study.RunFailed, match="distinct ratios"):
            study.mismatch(FOLDER, study.PRESENT, "tt", CURRENT, DRAIN, SAMPLES)


def test_unit_sigma_from_the_spread_within_each_mirror():
    assert study.within([[1, 1, 1, 1], [2, 2, 2, 2]]) == 0
    assert study.within([[1.01, 0.99, 1.01, 0.99]]) == pytest.approx(100 * math.sqrt(4e-4 / 3))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_tightest_pick_by_value_in_either_order(order):
    rows = [{"pair_3sigma": 2.31, "pair_3sigma_unit": 2.28, "saturation": 0.049},
            {"pair_3sigma": 2.29, "pair_3sigma_unit": 2.32, "saturation": 0.051}][::order]
    assert study.worst(rows)["pair_3sigma"] == 2.31
    assert study.worst(rows, "pair_3sigma_unit")["pair_3sigma_unit"] == 2.32
    assert study.tightest(rows)["saturation"] == 0.049


def test_worst_and_tightest_fail_on_no_rows():
    with pytest.raises(study.RunFailed):
        study.worst([])
    with pytest.raises(study.RunFailed):
        study.tightest([])


def test_kit_coefficient_is_read_from_the_kit():
    assert study.kit_coefficient() == pytest.approx(5.456e-3)


def kit_tree(root, models_global):
    """A kit folder that holds the combined library and, unless None, the given models_global.spice."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* library\n")
    if models_global is not None:
        (combined / "continuous" / "models_global.spice").write_text(models_global)
    return root


@pytest.mark.parametrize("models_global", [
    None,
    ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n",
    ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x6e-03\n",
    ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4e-03\n",
], ids=["file missing", "coefficient missing", "garbled", "given twice"])
def test_kit_coefficient_fails_on_a_missing_or_garbled_kit(monkeypatch, tmp_path, models_global):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path / "nokit", models_global)))
    with pytest.raises(study.RunFailed):
        study.kit_coefficient()


def test_pair_3sigma_at_the_kit_sigma_vth():
    # 1 % of Id at gm/Id of 10 per volt is 1 mV drawn; the kit gives 2 mV at 4 um2
    row = {"unit_dc_sigma": 1.0, "gm": 4e-3, "current": 4e-4, "pair_3sigma_unit": 2.0}
    figures = study.at_kit_sigma(row, study.Unit(4, 1, 1), 4e-3)
    assert figures["sigma_vth_drawn"] == pytest.approx(1e-3)
    assert figures["sigma_vth_kit"] == pytest.approx(2e-3)
    assert figures["pair_3sigma_kit"] == pytest.approx(4.0)
