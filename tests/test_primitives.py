import pytest

from reversebiascells import GuardRing, KitError, Mirror, expand
from reversebiascells.primitives import centred


def positions(order, label):
    return [index for index, item in enumerate(order) if item == label]


@pytest.mark.parametrize("ratio, row", [
    ("1:1", "ABBA"),
    ("1:2", "BAB"),
    ("2:1", "ABA"),
    ("1:4", "BBABB"),
    ("4:1", "AABAA"),
    ("1:3", "BBABBABB"),
])
def test_abba_rows(ratio, row):
    order = expand(ratio, "ABBA")
    assert "".join(order) == row
    a, b = (int(part) for part in ratio.split(":"))
    assert len(positions(order, "B")) * a == len(positions(order, "A")) * b
    assert centred(order)


def test_mirror_row_has_dummies_at_each_end():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", pattern="ABBA", dummies=1)
    assert "".join(mirror.order) == "DBBABBD"
    xs = [placed.x_nm for placed in mirror.geometry.units]
    assert xs == sorted(xs) and xs[0] == -xs[-1]


def test_interleaved_pattern_that_cannot_be_centred():
    with pytest.raises(ValueError, match="cannot be placed with coinciding centroids"):
        expand("1:1", "ABAB")
    with pytest.raises(ValueError, match="cannot be placed with coinciding centroids"):
        Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="3:2", pattern="ABAB")


def test_interleaved_pattern_that_can_be_centred():
    assert "".join(expand("1:2", "ABAB")) == "BAB"


def test_centred_sees_one_step_off():
    assert centred(list("ABBA"))
    assert not centred(list("ABAB"))
    assert centred(list("BAAB"))


@pytest.mark.parametrize("ratio", ["1:0", "0:4", "a:4", "1-4", "1:4:2", None])
def test_bad_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        expand(ratio, "ABBA")


def test_unknown_pattern():
    with pytest.raises(ValueError, match="pattern"):
        expand("1:4", "AABB")


def test_device_not_in_kit(tmp_path):
    with pytest.raises(KitError, match="'nokit' is not a MOS device of kit sky130A"):
        Mirror("nokit", w=2.0, l=0.5, ratio="1:4")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("w, l, message", [
    (0.41, 0.5, "w=0.41 um is under the kit minimum 0.42"),
    (2.0, 0.145, "l=0.145 um is under the kit minimum 0.15"),
])
def test_size_under_kit_minimum(w, l, message):
    with pytest.raises(ValueError, match=message):
        Mirror("nfet_01v8_lvt", w=w, l=l, ratio="1:4")


@pytest.mark.parametrize("w, l", [(2.005, 0.5), (2.0, 0.505)])
def test_size_of_an_odd_grid_count_fails_before_writing(tmp_path, w, l):
    with pytest.raises(ValueError, match="whole multiples of 10 nm"):
        Mirror("nfet_01v8_lvt", w=w, l=l, ratio="1:4").write_magic(tmp_path / "lay" / "odd.tcl")
    assert not any(tmp_path.iterdir())


def test_size_of_an_even_grid_count_writes(tmp_path):
    Mirror("nfet_01v8_lvt", w=2.01, l=0.51, ratio="1:4").write_magic(tmp_path / "even.tcl")


def test_sizes_at_kit_minimum_pass():
    Mirror("nfet_01v8_lvt", w=0.42, l=0.15, ratio="1:4")


def test_negative_dummies():
    with pytest.raises(ValueError, match="dummies"):
        Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", dummies=-1)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")


def test_wrong_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit sky130A is not under"):
        Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")


def test_bad_call_writes_nothing(tmp_path):
    target = tmp_path / "lay" / "bad.tcl"
    with pytest.raises(KitError):
        Mirror("nokit", w=2.0, l=0.5, ratio="1:4").write_magic(target)
    assert not target.parent.exists()


def test_only_ptap_and_ntap_rings():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")
    with pytest.raises(ValueError, match="tap 'dnwell' is not one of ptap, ntap"):
        GuardRing(around=[mirror], tap="dnwell")
    assert mirror.geometry.rings == []


def test_ring_encloses_every_unit():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4")
    GuardRing(around=[mirror], tap="ptap")
    left, bottom, right, top = mirror.geometry.rings[0].inner_nm
    for placed in mirror.geometry.units:
        assert left < placed.x_nm < right and bottom < placed.y_nm < top
