import math
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "tests/cases/settling_mismatch"))

import runs  # noqa: E402
import settling_mismatch as study  # noqa: E402

CODE_0110, CODE_1111, *_ = study.POINTS
COUNT = study.SAMPLES

# 39 samples at 8 ns and one at 12 ns: mean 8.1 ns, variance (39 * 0.1^2 + 3.9^2) / 39 = 0.4 ns^2
ONE_SLOW = [8.0] * (COUNT - 1) + [12.0]
ONE_SLOW_3SIGMA = 3 * math.sqrt(0.4)

# 8 ns plus 0.05 ns for each sample number: the sample sigma of 1 to n is sqrt(n (n + 1) / 12)
RAMP = [8 + 0.05 * index for index in range(1, COUNT + 1)]
RAMP_MEAN = 8 + 0.05 * (COUNT + 1) / 2
RAMP_3SIGMA = 3 * 0.05 * math.sqrt(COUNT * (COUNT + 1) / 12)


def read(folder, values, output=None, point=CODE_1111):
    runs.write(folder, values)
    return study.read(folder, point, runs.output(values) if output is None else output)


def test_command_lines():
    folder = Path("/out/ss_code_1111")
    assert study.command(CODE_1111, folder) == [
        "signoff", "sim", "signoff/channel.toml", "step", "--schematic", "--samples", "40", "--corner", "ss",
        "--at", "temp=100", "--at", "vdd=1.32", "--at", "code=15", "-j", "3", "--out", "/out/ss_code_1111"]
    assert study.command(CODE_0110, folder)[7:14] == [
        "--corner", "ss_low_passives", "--at", "temp=20", "--at", "vdd=1.08", "-j"]
    assert [point.bits for point in study.POINTS] == ["0110", "1111", "0110", "1111"]
    assert len({point.folder for point in study.POINTS}) == len(study.POINTS)


def test_points_are_the_rows_of_the_configuration():
    own = tomllib.loads((ROOT / study.CONFIG).read_text())
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    corners = {corner["name"] for corner in own["corner"] + limits["corner"]}
    rows = {row["name"]: row for row in own["spec"] + limits["spec"]}
    for point in study.POINTS:
        assert point.corner in corners
        assert rows[point.row]["figure"] == f"{study.BENCH}.{study.FIGURE}"
        assert rows[point.row]["at"].get("code") == point.code


@pytest.mark.parametrize("values, mean, three_sigma, slowest", [
    (ONE_SLOW, 8.1, ONE_SLOW_3SIGMA, COUNT),
    (ONE_SLOW[::-1], 8.1, ONE_SLOW_3SIGMA, 1),
    (RAMP, RAMP_MEAN, RAMP_3SIGMA, COUNT),
    (RAMP[::-1], RAMP_MEAN, RAMP_3SIGMA, 1),
])
def test_read_gives_the_hand_figures(tmp_path, values, mean, three_sigma, slowest):
    nominal, found_mean, found_3sigma, found_slowest, figure = read(tmp_path, values)
    assert nominal == runs.NOMINAL
    assert found_mean == pytest.approx(mean, abs=1e-9)
    assert found_3sigma == pytest.approx(three_sigma, abs=1e-9)
    assert (found_slowest, figure) == (slowest, max(values))


def test_slowest_keeps_the_lower_of_equal_samples():
    values = dict(enumerate([8.0, 9.0, 8.5, 9.0], 1))
    assert study.spread(values)[2:] == (2, 9.0)


def test_spread_of_one_sample_fails():
    with pytest.raises(study.StudyError, match="at least two"):
        study.spread({1: 8.0})


def test_read_of_the_code_0110_point(tmp_path):
    where = "ss_low_passives temp=20.0 vdd=1.08"
    runs.write(tmp_path, RAMP, where=where, runs="ss_low_passives_temp_20.0_vdd_1.08")
    assert study.read(tmp_path, CODE_0110, runs.output(RAMP, where=where))[1] == pytest.approx(RAMP_MEAN)


def remove(name):
    def change(folder):
        shutil.rmtree(folder / "spec/step" / f"{runs.FOLDER}_{name}")
    return change


def add(name):
    def change(folder):
        shutil.copytree(folder / "spec/step" / f"{runs.FOLDER}_sample_1", folder / "spec/step" / name)
    return change


def garble(text, sample=17, name="post.log"):
    def change(folder):
        (folder / "spec/step" / f"{runs.FOLDER}_sample_{sample}" / name).write_text(text)
    return change


def delete(path):
    def change(folder):
        (folder / path).unlink()
    return change


@pytest.mark.parametrize("change, message", [
    (remove("sample_17"), r"39 samples, 1 to 40 expected; missing \[17\]"),
    (remove("sample_40"), r"missing \[40\]"),
    (add(f"{runs.FOLDER}_sample_41"), r"41 samples, 1 to 40 expected; missing none, extra \[41\]"),
    (add("ss_temp_100.0_vdd_1.32_sample_1"), "the samples of 2 points"),
    (delete(f"spec/step/{runs.FOLDER}_sample_3/post.log"), "cannot read .*sample_3/post.log"),
    (garble(runs.post_log("8.3.1")), r"settle_ns printed as '8.3.1', not a number"),
    (garble(runs.post_log("nan")), "not a finite number"),
    (garble(runs.post_log("inf")), "not a finite number"),
    (garble("gain = 3.9436\n"), "not printed: settle_ns"),
    (garble(runs.post_log("8.300") + "settle_ns = 8.300\n"), "printed more than once"),
    (garble("settle: the edge at 90.050 ns has not settled to ±1 % of 0.000250439 A\n"), "not printed: settle_ns"),
    (lambda folder: shutil.rmtree(folder / "spec/step"), "step does not exist"),
    (delete("spec/values.csv"), "cannot read .*values.csv"),
    (lambda folder: (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\r\n"),
     "0 values of row settling_code15"),
    (lambda folder: (folder / "spec/values.csv").write_text(
        f"row,where,value,unit,netlist\r\nsettling_code15,{runs.WHERE},10.0x,ns,schematic\r\n"),
     "'10.0x', not a number"),
    (lambda folder: (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\r\nsettling_code15,ss temp=100.0 vdd=1.32,10.03,ns,schematic\r\n"),
     "was run at 'ss temp=100.0 vdd=1.32'"),
])
def test_read_fails(tmp_path, change, message):
    runs.write(tmp_path, RAMP)
    change(tmp_path)
    with pytest.raises(study.StudyError, match=message):
        study.read(tmp_path, CODE_1111, runs.output(RAMP))


@pytest.mark.parametrize("output, message", [
    (runs.output(RAMP[1:] + [9.0]), "signoff printed 8.1 to 10 ns"),
    (runs.output(RAMP[:-1]), "signoff printed 8.05 to 9.95 ns"),
    (runs.output([value * 1.01 for value in RAMP]), "signoff printed"),
    (runs.output(RAMP, where="ss temp=100.0 vdd=1.32"), "run at 'ss temp=100.0 vdd=1.32', not at ss, 100 °C"),
    (runs.output(RAMP).replace("step ss code=15.0 temp=100.0 vdd=1.32 mismatch:", "step ss:"), "printed 0 mismatch"),
    (runs.output(RAMP) + runs.output(RAMP), "printed 2 mismatch lines"),
    ("step ss code=15.0 temp=100.0 vdd=1.32 mismatch: 2 of 40 runs failed: the post of bench step exited with 1",
     "no spread of settle_ns"),
    ("", "printed 0 mismatch"),
])
def test_read_fails_on_what_signoff_printed(tmp_path, output, message):
    with pytest.raises(study.StudyError, match=message):
        read(tmp_path, RAMP, output)


@pytest.mark.parametrize("spread, agrees", [
    ("settle_ns=8.05..10(sigma 0.585)", True),
    ("settle_ns=8.0504..10(sigma 0.585)", True),
    ("settle_ns=8.0506..10(sigma 0.585)", False),
    ("settle_ns=8.05..9.9994(sigma 0.585)", False),
    ("settle_ns=8.05..10(sigma 0.584)", False),
    ("settle_ns=8.05..10(sigma 0.5849)", True),
    ("settle_ns=8.05..10(sigma 0.586)", False),
])
def test_read_agrees_with_signoff_to_its_rounding(tmp_path, spread, agrees):
    output = runs.output(RAMP)
    assert "settle_ns=8.05..10(sigma 0.585)" in output
    output = output.replace("settle_ns=8.05..10(sigma 0.585)", spread)
    if agrees:
        assert read(tmp_path, RAMP, output)[1] == pytest.approx(RAMP_MEAN)
    else:
        with pytest.raises(study.StudyError, match="signoff printed"):
            read(tmp_path, RAMP, output)


def test_study_and_report(tmp_path):
    def simulate(point, folder):
        where = " ".join([point.corner, *(f"{name}={float(value)}" for name, value in sorted(point.settings.items()))])
        values = ONE_SLOW if point is CODE_0110 else RAMP[::-1]
        runs.write(folder, values, where=where)
        return runs.output(values, where=where), 100.0

    results = study.study(study.POINTS, tmp_path, simulate)
    text = study.report(results)
    assert "| ss_low_passives, 20 °C, 1.08 V | 0110 | 10.030 | 8.100 | 1.897 | 12.000 | 40 |" in text
    assert "| ss, 100 °C, 1.32 V | 1111 | 10.030 | 9.025 | 1.754 | 10.000 | 1 |" in text
    assert f"--at code=15 -j 3 --out {tmp_path / CODE_1111.folder}    # 100 s" in text


@pytest.mark.parametrize("printed, code", [
    ("step ss code=15.0 temp=100.0 vdd=1.32 mismatch: 2 of 40 runs failed", 1),
    ("SIGNOFF ERROR: nokit", 2),
])
def test_a_failed_signoff_run_fails(tmp_path, monkeypatch, printed, code):
    program = tmp_path / "bin/signoff"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:/usr/bin:/bin")
    with pytest.raises(study.StudyError, match=f"exited with {code}: {printed}"):
        study.simulate(CODE_1111, tmp_path / "out/ss_code_1111")
    assert (tmp_path / "out/ss_code_1111.log").read_text() == printed + "\n"


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="signoff is not on PATH"):
        study.simulate(CODE_1111, tmp_path / "out/ss_code_1111")
