import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "extracted_cost"))

import cost  # noqa: E402
import extract  # noqa: E402

WIRED = """* NGSPICE file created from rx_channel.ext - technology: sky130A

.subckt rx_channel G1 VDD VSS IN OUT IREF X0 X1 X2
+ X3 C0 C1 C2
X0 G1.t2 IN.t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.15
X1 OUT G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X2 IREF X0 X1 X2 sky130_fd_pr__nfet_01v8 w=1 l=1
X3 X3 C0 C1 C2 sky130_fd_pr__nfet_01v8 w=1 l=1
R0 G1.t2 G1.n1 12.5
R1 G1.n1 G1 0.0004
R2 IN.t0 IN.n0 3.25
C0 G1.n1 VSS 2f
.ends
"""

LUMPED = """.subckt rx_channel G1 VDD VSS IN OUT IREF X0 X1 X2 X3 C0 C1 C2
X0 G1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.15
C0 IN G1 1.5f
C1 G1 IN 0.5f
C2 VSS G1 3f
C3 FLOAT VSS 1f
C4 IN VSS 0
.ends
"""


def folder_with(tmp_path, wired=WIRED, lumped=LUMPED):
    (tmp_path / "wired.spice").write_text(wired)
    (tmp_path / "lumped.spice").write_text(lumped)
    return tmp_path


def lines_of(path):
    return path.read_text().split("\n")


def test_combine_keeps_resistors_and_lumps_capacitors(tmp_path):
    netlist, devices, resistors, capacitors, farads = extract.combine(folder_with(tmp_path))
    lines = lines_of(netlist)
    assert lines[1] == ".subckt rx_channel VDD VSS IN OUT IREF X0 X1 X2 X3 C0 C1 C2"
    assert (devices, resistors, capacitors) == (4, 3, 3)
    assert farads == pytest.approx(6e-15)
    assert "X0 G1__t2 IN__t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.15" in lines
    assert "Rw1 G1__n1 G1 0.001" in lines
    # IN has no piece of its own name, so its first piece in sorted order takes it
    assert "Rw2 IN__t0 IN 3.25" in lines
    assert "Cw0 FLOAT VSS 1e-15" in lines
    assert "Cw1 G1 IN 2e-15" in lines
    assert "Cw2 G1 VSS 3e-15" in lines
    assert "Rfloat0 FLOAT 0 1e15" in lines
    assert not any(line.startswith("C0 ") for line in lines)


def test_combine_fails_without_a_port(tmp_path):
    wired = WIRED.replace("X3 X3 C0", "X3 X4 C0")
    with pytest.raises(extract.ExtractionError, match="port names X3"):
        extract.combine(folder_with(tmp_path, wired=wired))


def test_combine_fails_on_an_unread_line(tmp_path):
    wired = WIRED.replace("R2 IN.t0", "L2 IN.t0")
    with pytest.raises(extract.ExtractionError, match="unread line 'L2"):
        extract.combine(folder_with(tmp_path, wired=wired))


def test_combine_fails_on_a_garbled_value(tmp_path):
    with pytest.raises(extract.ExtractionError, match="no number"):
        extract.combine(folder_with(tmp_path, wired=WIRED.replace("3.25", "3.25x")))


def test_combine_fails_on_an_empty_netlist(tmp_path):
    with pytest.raises(extract.ExtractionError, match="holds no element"):
        extract.combine(folder_with(tmp_path, lumped=".subckt rx_channel VDD\n.ends\n"))


def test_values_with_their_prefixes():
    assert extract.value("2f") == pytest.approx(2e-15)
    assert extract.value("1.5e-3") == pytest.approx(1.5e-3)
    assert extract.value("4meg") == pytest.approx(4e6)
    with pytest.raises(extract.ExtractionError):
        extract.value("")


def stamped(path, text, seconds):
    """A log written SECONDS after it was made. A file's birth time can't be set, so its last write is moved."""
    path.write_text(text)
    born = float(os.popen(f"stat -c %.3W {path}").read())
    os.utime(path, (born + seconds, born + seconds))
    return path


def run_folder(tmp_path, bench, seconds, text, post=None):
    folder = tmp_path / "spec" / bench / "tt_temp_20.0_vdd_1.2"
    folder.mkdir(parents=True)
    stamped(folder / "run.log", text, seconds)
    if post is not None:
        stamped(folder / "post.log", post, 1)
    return tmp_path


FINISHED = "gain_1mhz = 3.9\ngain_1mhz = 4.1\ngain = 3.98573\nNote: Simulation executed from .control section\n"


def test_bench_record_reads_seconds_and_figures(tmp_path):
    [one] = cost.bench_record(run_folder(tmp_path, "ac", 35, FINISHED, post="settle_ns = 6.85\n"), "ac")
    assert one["ngspice_s"] == pytest.approx(35, abs=0.01)
    assert one["post_s"] == pytest.approx(1, abs=0.01)
    assert one["figures"] == {"gain_1mhz": [3.9, 4.1], "gain": [3.98573], "settle_ns": [6.85]}
    assert one["finished"] and not one["timed_out"]


STOPPED_LINE = ("dac tt temp=20.0 vdd=1.2: ngspice had not finished after 20 minutes (patience = 3 triples every "
                "time-out); see {folder}/spec/dac/tt_temp_20.0_vdd_1.2/run.log\n")


def test_a_run_that_signoff_stopped_is_over_the_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(cost, "OUT", tmp_path)
    monkeypatch.setattr(cost, "ROOT", tmp_path)
    run_folder(tmp_path / "default", "dac", 1100, "iout_ref = 1e-3\n")
    (tmp_path / "default.out").write_text(STOPPED_LINE.format(folder="default"))
    [one] = cost.collect("default", ["dac"], {})["benches"]["dac"]
    assert one["timed_out"] and not one["finished"]


def test_an_unfinished_run_that_signoff_did_not_stop_is_not_over_the_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(cost, "OUT", tmp_path)
    monkeypatch.setattr(cost, "ROOT", tmp_path)
    run_folder(tmp_path / "default", "dac", cost.LIMIT_SECONDS, "iout_ref = 1e-3\n")
    (tmp_path / "default.out").write_text(STOPPED_LINE.format(folder="other"))
    [one] = cost.collect("default", ["dac"], {})["benches"]["dac"]
    assert not one["timed_out"] and not one["finished"]


def test_a_call_without_its_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cost, "OUT", tmp_path)
    run_folder(tmp_path / "default", "ac", 1, FINISHED)
    with pytest.raises(cost.StudyError, match="signoff's output, is missing"):
        cost.collect("default", ["ac"], {})


def test_a_bench_without_a_run_fails(tmp_path):
    with pytest.raises(cost.StudyError, match="no run of bench step"):
        cost.bench_record(run_folder(tmp_path, "ac", 1, FINISHED), "step")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(cost.StudyError, match="is missing"):
        cost.seconds(tmp_path / "run.log")


def test_command_line():
    assert cost.command("build/extracted_cost/channel_klu.toml", ["ac", "step"], Path("/out/klu")) == [
        "signoff", "sim", "build/extracted_cost/channel_klu.toml", "ac", "step", "--corner", "tt", "--at", "temp=20",
        "--at", "vdd=1.2", "--samples", "0", "-j", "1", "--out", "/out/klu"]
    assert cost.command("c.toml", ["pair"], Path("/o"), schematic=True, samples=2)[10:14] == [
        "--schematic", "--samples", "2", "-j"]


def record_of(*runs):
    return {"benches": {"step": [{"timed_out": False, "finished": True, "post_s": 0.5, **run} for run in runs]}}


def test_per_run_is_the_mean_of_the_finished_runs():
    assert cost.per_run(record_of({"ngspice_s": 130}, {"ngspice_s": 134}), "step") == (132.5, False)
    assert cost.per_run(record_of({"ngspice_s": 130, "finished": False}), "step") == (None, False)
    assert cost.per_run(record_of({"ngspice_s": 1200, "timed_out": True}, {"ngspice_s": 130}), "step") == (None, True)
    assert cost.per_run(record_of(), "ac") == (None, False)


@pytest.mark.parametrize("order", [1, -1])
def test_differences_take_the_largest_in_either_order(order):
    figures = [("gain", 3.98573, 3.98574), ("settle_ns", 3.881, 3.9)][::order]
    first = {"benches": {"step": [{"figures": {name: [a] for name, a, _ in figures}}]}}
    second = {"benches": {"step": [{"figures": {name: [b] for name, _, b in figures}}]}}
    name, difference = cost.differences(first, second)["step"]
    assert name == "settle_ns"
    assert difference == pytest.approx(0.019 / 3.9)
    assert cost.differences(second, first)["step"] == (name, difference)


def test_differences_of_records_without_common_figures_are_none():
    first = {"benches": {"ac": [{"figures": {"gain": [4.0]}}]}}
    assert cost.differences(first, {"benches": {}})["ac"] == ("", 0.0)


def test_merged_fingers_keep_unequal_ones_apart():
    devices = ["X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1", "X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1",
               "X2 D G S B sky130_fd_pr__nfet_01v8 ad=2 w=8 l=1", "X3 S G D B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1"]
    assert extract.merged(devices) == ["X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1 m=2",
                                       "X2 D G S B sky130_fd_pr__nfet_01v8 ad=2 w=8 l=1",
                                       "X3 S G D B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1"]
    assert extract.merged(devices[::-1])[0] == "X3 S G D B sky130_fd_pr__nfet_01v8 ad=1 w=8 l=1"


def test_merging_a_device_that_has_an_m_fails():
    with pytest.raises(extract.ExtractionError, match="X0 already has an m"):
        extract.merged(["X0 D G S B sky130_fd_pr__nfet_01v8 w=8 l=1 m=2"])


import configs  # noqa: E402

PROJECT = (configs.ROOT / "signoff/channel.toml").read_text()


def test_configurations_of_the_project():
    found = configs.configurations(PROJECT)
    assert sorted(found) == sorted(["channel.toml", "channel_klu.toml", *(f"own_{name}.toml" for name in configs.OWN)])
    assert found["channel.toml"].count("minutes = 20\n") == 7
    assert '[spice]\noptions = "klu"\n' in found["channel_klu.toml"]
    assert '[spice]' not in found["channel.toml"]
    assert 'extracted = "build/extracted_cost/own/merged/rx_channel.spice"\n' in found["own_merged.toml"]
    assert 'name = "own_merged"\n' in found["own_merged.toml"]


def test_a_configuration_with_the_channel_drawn_already_fails():
    with pytest.raises(configs.ConfigError, match="0 copies"):
        configs.configurations(PROJECT.replace('layout = ""\n', 'layout = "build/gds/rx_channel.gds"\n'))


def test_a_configuration_with_another_bench_fails():
    extra = '\n[[bench]]\nname = "noise"\ndeck = "benches/noise.sp"\n'
    with pytest.raises(configs.ConfigError, match="8 benches"):
        configs.configurations(PROJECT + extra)
