import pytest

from redtankvco import extract

HEAD = ".subckt core tp tn tail vss\n"
END = ".ends core\n"


def devices(lines):
    return [line.split() for line in lines if extract.is_transistor(line)]


def test_fingers_either_way_round_merge_into_one_device():
    lines = [HEAD,
             "X0 tp g tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4 w=5 l=0.15\n",
             "X3 tail g tp vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.8 ps=6 w=5 l=0.15\n",
             "Cw1 tp vss 1e-15\n", END]
    merged = extract.merge(lines)
    (device,) = devices(merged)
    params = dict(field.split("=") for field in device[6:])
    assert device[1:5] == ["tail", "g", "tp", "vss"]
    assert float(params["w"]) == 10 and params["nf"] == "2"
    # tail is the drain once sorted: X0's source side and X3's drain side
    assert float(params["ad"]) == pytest.approx(0.5 + 0.6)
    assert float(params["as"]) == pytest.approx(0.7 + 0.8)
    assert float(params["pd"]) == pytest.approx(4 + 5)
    assert "Cw1 tp vss 1e-15\n" in merged


def test_other_length_width_or_gate_stays_apart():
    lines = [HEAD,
             "X0 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n",
             "X1 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5\n",
             "X2 tp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n",
             "X4 tp h tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n", END]
    assert len(devices(extract.merge(lines))) == 4


def test_suffixes_are_read():
    assert extract.number("1.22636k") == pytest.approx(1226.36)
    assert extract.number("2.5meg") == pytest.approx(2.5e6)
    assert extract.number("3u") == pytest.approx(3e-6)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"])
    with pytest.raises(extract.ExtractError):
        extract.number("5um")
    assert extract.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert extract.main([str(empty), str(tmp_path / "out.spice")]) == 1
