import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import capbank_study as study  # noqa: E402
from test_settle import single_pole  # noqa: E402

FOLDER = ROOT / "build/tests/capbank_study"
TT = study.Point("tt", "tt", "typical", 20.0, 1.2)
SS = study.Point("ss", "ss", "high", 100.0, 1.08)
FF = study.Point("ff", "ff", "low", 100.0, 1.32)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 20

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 20
res = "high"
cap = "high"

[[spec]]
name = "settling"
max = 15
at = {temp = [20, 100], vdd = [1.08, 1.32]}
"""

OWN = """
include = "limits.toml"

[[corner]]
name = "ss_low_passives"
process = "ss"
vdd = 1.08
temp = 100
res = "low"
cap = "low"
"""


def test_configuration_of_the_project():
    points, crossings, limit = study.configuration()
    assert len(points) == 18 and limit == 15
    assert {(where.corner, where.passives) for where in points} == {("tt", "typical"), ("ss", "high"), ("ff", "low")}
    grid = {(temp, vdd) for temp in (20, 100) for vdd in (1.08, 1.2, 1.32)}
    assert {(where.temp, where.vdd) for where in points} == grid
    assert [(where.corner, where.process, where.passives, where.temp, where.vdd) for where in crossings] == [
        ("ss_high_vdd", "ss", "high", 20, 1.32),
        ("ff_low_vdd", "ff", "low", 100, 1.08),
        ("ss_low_passives", "ss", "low", 20, 1.08),
        ("ss_low_passives_hot", "ss", "low", 100, 1.08),
        ("ff_high_passives", "ff", "high", 100, 1.32),
    ]


def configure(folder, own=OWN, limits=LIMITS):
    (folder / "own.toml").write_text(own)
    (folder / "limits.toml").write_text(limits)
    return study.configuration(folder / "own.toml", folder)


def test_configuration_of_small_files(tmp_path):
    points, crossings, limit = configure(tmp_path)
    assert [str(where) for where in points] == [
        "tt, 20 °C, 1.08 V", "tt, 20 °C, 1.32 V", "tt, 100 °C, 1.08 V", "tt, 100 °C, 1.32 V",
        "ss, 20 °C, 1.08 V", "ss, 20 °C, 1.32 V", "ss, 100 °C, 1.08 V", "ss, 100 °C, 1.32 V"]
    assert crossings == [study.Point("ss_low_passives", "ss", "low", 100.0, 1.08)] and limit == 15


@pytest.mark.parametrize("own, limits, message", [
    (OWN.replace('include = "limits.toml"', ""), LIMITS, "includes no limits file"),
    (OWN.replace("limits.toml", "nokit.toml"), LIMITS, "cannot read .*nokit.toml"),
    (OWN + "[[corner\n", LIMITS, "cannot read .*own.toml"),
    (OWN, LIMITS.replace('name = "settling"', 'name = "settling_code15"'), "0 rows named settling"),
    (OWN, LIMITS + '[[spec]]\nname = "settling"\n', "2 rows named settling"),
    (OWN, LIMITS.replace("max = 15", ""), "lacks its temp, vdd or max"),
    (OWN, LIMITS.replace("vdd = [1.08, 1.32]", "vdd = []"), "lacks its temp, vdd or max"),
    (OWN.replace('res = "low"', 'res = "high"'), LIMITS, "pairs res high with cap low"),
    (OWN.replace('"low"', '"nokit"'), LIMITS, "passives nokit"),
    (OWN.replace("vdd = 1.08", ""), LIMITS, "corner ss_low_passives lacks its process, temp or vdd"),
    (OWN.split("[[corner]]")[0], LIMITS, "2 locked corners and 0 crossings"),
])
def test_configuration_fails(tmp_path, own, limits, message):
    with pytest.raises(study.StudyError, match=message):
        configure(tmp_path, own, limits)


def test_deck_sets_the_run_after_the_body():
    text = study.deck(study.Run(0.8, 5, SS))
    lines = text.split("\n")
    assert lines[0] == study.BENCH.read_text().split("\n")[0]
    assert "continuous/parameters_fet_ss.spice" in text and "rescap/res_high__cap_high.spice" in text
    assert ".temp 100" in lines and f'.include "{study.NETLIST}"' in lines
    parameters = lines.index(".param vdd=1.08 code=6 capbank=5 cdiode=0.8p")
    assert parameters > lines.index(".param cdiode = 1p") and parameters > lines.index(".param capbank = 0")
    assert lines[-2:] == [".end", ""] and lines.count(".end") == 1


@pytest.mark.parametrize("case, message", [
    ("bench", "cannot read"),
    ("end", "does not end with .end"),
    ("netlist", "does not exist"),
    ("process", "kit cards of nokit"),
])
def test_deck_fails(tmp_path, case, message):
    bench = tmp_path / "step.sp"
    bench.write_text(study.BENCH.read_text().replace(".end\n", "") if case == "end" else study.BENCH.read_text())
    if case == "bench":
        bench.unlink()
    netlist = tmp_path / "nokit.spice" if case == "netlist" else study.NETLIST
    where = study.Point("nokit", "nokit", "typical", 20.0, 1.2) if case == "process" else TT
    with pytest.raises(study.StudyError, match=message):
        study.deck(study.Run(1.0, 0, where), bench, netlist)


RUN = study.Run(1.2, 3, SS)
LOG = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
iphoff_ua = 1.4312345e+02
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
study_vdd = 1.0800000000e+00
study_code = 6.0000000000e+00
study_capbank = 3.0000000000e+00
study_cdiode_pf = 1.2000000000e+00
"""


def finished(folder, log=LOG, tau=1e-9):
    (folder / "run.log").write_text(log)
    return single_pole(folder / "step.txt", tau, tau)[1]


def test_read(tmp_path):
    worst = finished(tmp_path)
    gain, settling = study.read(tmp_path, RUN)
    assert gain == pytest.approx(4.0, abs=1e-4)
    assert settling == round(worst * 1e9, 3)


def test_read_passes_the_kit_warning(tmp_path):
    finished(tmp_path, "Warning: Eta0 = -1.2e-03 is negative.\n" + LOG)
    study.read(tmp_path, RUN)


def test_read_within_tolerance(tmp_path):
    finished(tmp_path, LOG.replace("3.0000000000e+00", "3.0000015000e+00"))
    study.read(tmp_path, RUN)


@pytest.mark.parametrize("log, message", [
    (LOG + "Error: no such vector nokit\n", "Error: no such vector nokit"),
    (LOG + "Warning: nokit\n", "Warning: nokit"),
    (LOG.replace("study_cdiode_pf = 1.2000000000e+00\n", ""), "not printed: study_cdiode_pf"),
    (LOG + "study_capbank = 3.0000000000e+00\n", "printed more than once: study_capbank"),
    (LOG.replace("study_capbank = 3.0000000000e+00", "study_capbank = nokit"), "not a number"),
    (LOG.replace("3.0000000000e+00", "3.0000040000e+00"), "study_capbank = 3.000004, not 3"),
    (LOG.replace("1.2000000000e+00", "1.0000000000e+00"), "study_cdiode_pf = 1, not 1.2"),
    (LOG.replace("6.0000000000e+00", "1.5000000000e+01"), "study_code = 15, not 6"),
    (LOG.replace("1.0800000000e+00", "1.2000000000e+00"), "study_vdd = 1.2, not 1.08"),
    (LOG.replace("TEMP = 100.000000", "TEMP = 20.000000", 1), r"analyses at \[20.0, 100.0\] °C, not 100 °C"),
    (LOG.replace("Doing analysis", "Done"), r"analyses at no °C"),
])
def test_read_fails_on_the_log(tmp_path, log, message):
    finished(tmp_path, log)
    with pytest.raises(study.StudyError, match=message):
        study.read(tmp_path, RUN)


def test_read_fails_on_the_return_code(tmp_path):
    finished(tmp_path)
    with pytest.raises(study.StudyError, match="ngspice returned 1"):
        study.read(tmp_path, RUN, returncode=1)


@pytest.mark.parametrize("case, message", [
    ("no log", "cannot read the log"),
    ("no data", "cannot read .*step.txt"),
    ("garbled data", "not three numbers"),
    ("not settled", "not settled"),
])
def test_read_fails_on_missing_or_garbled_files(tmp_path, case, message):
    finished(tmp_path, tau=30e-9 if case == "not settled" else 1e-9)
    if case == "no log":
        (tmp_path / "run.log").unlink()
    elif case == "no data":
        (tmp_path / "step.txt").unlink()
    elif case == "garbled data":
        with (tmp_path / "step.txt").open("a") as file:
            file.write("time iout iin\n")
    with pytest.raises(study.StudyError, match=message):
        study.read(tmp_path, RUN)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_slowest_point(order):
    figures = [(TT, 7.5), (SS, 9.25), (FF, 6.0)][::order]
    assert study.worst(figures) == (SS, 9.25)


def test_worst_keeps_the_first_of_equal_figures():
    assert study.worst([(FF, 9.0), (SS, 9.0)]) == (FF, 9.0)
    assert study.worst([(SS, 9.0), (FF, 9.0)]) == (SS, 9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_least_worst(order):
    worsts = dict([(0, (SS, 9.5)), (1, (SS, 8.75)), (2, (FF, 10.0))][::order])
    assert study.best(worsts) == 1


def test_best_keeps_the_lower_of_equal_codes():
    assert study.best({3: (SS, 8.0), 1: (TT, 8.0)}) == 1


def test_worst_and_best_of_nothing_fail():
    with pytest.raises(study.StudyError):
        study.worst([])
    with pytest.raises(study.StudyError):
        study.best({})


@pytest.mark.parametrize("settling, expected", [
    (15.0, "met"),
    (15.001, "missed by 0.001 ns"),
    (14.999, "met"),
])
def test_verdict_at_the_limit(settling, expected):
    assert study.verdict(settling, 15.0) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_summary(order):
    figures = {
        study.Run(0.8, 0, TT): (4.0, 7.0, 1.0), study.Run(0.8, 0, SS): (4.0, 9.0, 1.0),
        study.Run(0.8, 1, TT): (4.0, 8.5, 1.0), study.Run(0.8, 1, SS): (4.0, 8.0, 1.0),
        study.Run(1.2, 0, TT): (4.0, 16.0, 1.0), study.Run(1.2, 0, SS): (4.0, 15.5, 1.0),
        study.Run(1.2, 1, TT): (4.0, 15.001, 1.0), study.Run(1.2, 1, SS): (4.0, 12.0, 1.0),
    }
    figures = dict(list(figures.items())[::order])
    chosen, worsts, lines = study.summary(figures, (0.8, 1.2), (0, 1), 15.0)
    assert chosen == {0.8: 1, 1.2: 1}
    assert worsts[0.8, 0] == (SS, 9.0) and worsts[1.2, 0] == (TT, 16.0) and worsts[1.2, 1] == (TT, 15.001)
    assert lines[0] == "settle_ns of the code-0110 step, worst over 2 points, limit 15 ns"
    assert "best code at 0.8 pF: 1 (C0 C1 C2 = 1 0 0), 8.500 ns at tt, 20 °C, 1.2 V, met" in lines
    assert "best code at 1.2 pF: 1 (C0 C1 C2 = 1 0 0), 15.001 ns at tt, 20 °C, 1.2 V, missed by 0.001 ns" in lines
    assert [line for line in lines if line.endswith("best")] == [
        f"0.8 pF    1     1 0 0         8.500  {'tt, 20 °C, 1.2 V':36s}  met, best",
        f"1.2 pF    1     1 0 0        15.001  {'tt, 20 °C, 1.2 V':36s}  missed by 0.001 ns, best"]


CROSSING = study.Point("ss_low_passives", "ss", "low", 20.0, 1.08)
HOT = study.Point("ss_low_passives_hot", "ss", "low", 100.0, 1.08)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_table(order):
    crossed = [(study.Run(0.8, 1, CROSSING), (4.0, 8.25, 1.0)), (study.Run(0.8, 1, HOT), (4.0, 9.5, 1.0))]
    crossed = dict(crossed[::order])
    lines = study.crossing_table(crossed, {0.8: 1}, 15.0)
    assert lines[-1] == "worst crossing at 0.8 pF with code 1: 9.500 ns at ss_low_passives_hot, 100 °C, 1.08 V"
    assert f"0.8 pF    1     {'ss_low_passives, 20 °C, 1.08 V':36s}      8.250  met" in lines


@pytest.mark.parametrize("point_figure, crossing_figure, expected", [
    (15.0, 15.0, []),
    (15.001, 15.0, ["1.2 pF"]),
    (15.0, 15.001, ["1.2 pF at ss_low_passives, 20 °C, 1.08 V"]),
])
def test_misses_just_past_the_limit(point_figure, crossing_figure, expected):
    worsts = {(0.8, 0): (TT, 9.0), (1.2, 3): (SS, point_figure)}
    crossed = {study.Run(0.8, 0, CROSSING): (4.0, 9.0, 1.0), study.Run(1.2, 3, CROSSING): (4.0, crossing_figure, 1.0)}
    assert study.misses({0.8: 0, 1.2: 3}, worsts, crossed, 15.0) == expected


def test_bits_are_c0_first():
    assert [study.bits(code) for code in (0, 1, 2, 4, 6, 7)] == ["0 0 0", "1 0 0", "0 1 0", "0 0 1", "0 1 1", "1 1 1"]


def fake(failing=(), other=()):
    def simulate(run, out):
        if run in failing:
            raise study.StudyError(f"{run.folder}: nokit")
        if run in other:
            raise RuntimeError("a fault of the study itself")
        return 4.0, run.capbank + run.cdiode_pf, 0.0
    return simulate


RUNS = [study.Run(cdiode, code, TT) for cdiode in (0.8, 1.2) for code in range(3)]


def test_study_returns_every_run(tmp_path):
    figures = study.study(RUNS, tmp_path, 2, fake())
    assert list(figures) == RUNS and figures[RUNS[-1]] == (4.0, 3.2, 0.0)


@pytest.mark.parametrize("jobs", [0, 6])
def test_study_refuses_the_job_count(tmp_path, jobs):
    with pytest.raises(study.StudyError, match=f"{jobs} jobs asked for, from 1 to 5"):
        study.study(RUNS, tmp_path, jobs, fake())


def test_study_of_no_runs_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no runs"):
        study.study([], tmp_path, 1, fake())


@pytest.mark.parametrize("failing", [RUNS[:1], RUNS[-1:], RUNS[1:3]])
def test_a_failed_run_fails_the_study(tmp_path, failing):
    with pytest.raises(study.StudyError, match=f"{failing[0].folder}: nokit"):
        study.study(RUNS, tmp_path, 1, fake(failing))


def test_a_fault_of_the_study_is_raised(tmp_path):
    with pytest.raises(RuntimeError, match="a fault of the study itself"):
        study.study(RUNS, tmp_path, 2, fake(other=RUNS[2:3]))


@pytest.mark.parametrize("jobs", ["0", "6"])
def test_main_refuses_the_job_count(tmp_path, capsys, jobs):
    assert study.main(["-j", jobs, "--out", str(tmp_path / "out")]) == 1
    assert f"{jobs} jobs asked for" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("out", [ROOT, ROOT.parent])
def test_main_keeps_the_project(capsys, monkeypatch, out):
    # should the guard fail, the folder is not emptied in this test
    monkeypatch.setattr(study.shutil, "rmtree", lambda path, **_: pytest.fail(f"{path} emptied"))
    assert study.main(["-j", "1", "--out", str(out)]) == 1
    assert "holds the project" in capsys.readouterr().err
    assert (ROOT / "benches/step.sp").is_file()


def test_one_run_of_the_channel():
    """One step run at 0.8 pF and code 101, whose log must report both values back."""
    run = study.Run(0.8, 5, TT)
    gain, settling, seconds = study.simulate(run, FOLDER)
    assert 3.8 < gain < 4.2 and 0 < settling < 15 and seconds > 0
    log = (FOLDER / run.folder / "run.log").read_text()
    assert "study_capbank = 5.0000000000e+00" in log and "study_cdiode_pf = 8.0000000000e-01" in log
