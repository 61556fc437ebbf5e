import pytest

from redtankvco import extract

HEAD = ".subckt core tp tn tail vss\n"
END = ".ends core\n"


def devices(lines):
    return [line.split() for line in lines if extract.is_transistor(line)]


def params(device):
    return {key: float(value) for key, value in (field.split("=") for field in device[6:])}


def test_fingers_either_way_round_merge_into_one_finger_with_m():
    lines = [HEAD,
             "X0 tp g tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4 w=5 l=0.15\n",
             "X3 tail g tp vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.7 ps=5.28 w=5 l=0.15\n",
             "X4 tp g tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4 w=5 l=0.15\n",
             "Cw1 tp vss 1e-15\n", END]
    merged = extract.merge(lines)
    (device,) = devices(merged)
    values = params(device)
    assert device[:5] == ["X0", "tail", "g", "tp", "vss"]
    assert values["m"] == 3 and values["mult"] == 3
    # one finger's own sizes, tail being the drain once sorted
    assert values["w"] == 5 and values["l"] == 0.15
    assert values["ad"] == pytest.approx(0.5) and values["as"] == pytest.approx(0.7)
    assert values["pd"] == pytest.approx(4) and values["ps"] == pytest.approx(5.28)
    assert "Cw1 tp vss 1e-15\n" in merged


def test_resistance_and_stress_parameters_turn_with_the_finger():
    lines = [HEAD,
             "X0 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=2 ps=2 w=5 l=0.15 "
             "nrd=0.1 nrs=0.3 sa=1.5 sb=0.5 sd=0.25\n", END]
    values = params(devices(extract.merge(lines))[0])
    assert values["nrd"] == pytest.approx(0.3) and values["nrs"] == pytest.approx(0.1)
    assert values["sa"] == pytest.approx(0.5) and values["sb"] == pytest.approx(1.5)
    assert values["sd"] == pytest.approx(0.25)


def test_fingers_that_differ_in_anything_stay_apart():
    lines = [HEAD,
             "X0 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n",
             "X1 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5\n",
             "X2 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n",
             "X4 tp h tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n",
             "X5 tp g tail vss sky130_fd_pr__nfet_01v8 ad=96 pd=728 as=1 ps=1 w=5 l=0.15\n",
             "X6 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 nrd=0.1\n",
             "X7 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n", END]
    merged = devices(extract.merge(lines))
    assert [device[0] for device in merged] == ["X0", "X1", "X2", "X4", "X5", "X6"]
    assert [params(device)["m"] for device in merged] == [2, 1, 1, 1, 1, 1]


def test_suffixes_are_read():
    assert extract.number("1.22636k") == pytest.approx(1226.36)
    assert extract.number("2.5meg") == pytest.approx(2.5e6)
    assert extract.number("3u") == pytest.approx(3e-6)


def test_garbled_missing_or_merged_input_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"])
    with pytest.raises(extract.ExtractError):
        extract.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=5 l=0.15 0.3\n"])
    with pytest.raises(extract.ExtractError):
        extract.number("5um")
    once = extract.merge([HEAD, "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=5 l=0.15\n",
                          "X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=5 l=0.15\n", END])
    with pytest.raises(extract.ExtractError, match="already merged"):
        extract.merge(once)
    assert extract.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert extract.main([str(empty), str(tmp_path / "out.spice")]) == 1
    continued = tmp_path / "continued.spice"
    continued.write_text(HEAD + "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1\n+ pd=1 ps=1 w=5 l=0.15\n" + END)
    assert extract.main([str(continued), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
