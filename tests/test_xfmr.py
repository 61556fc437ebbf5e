import math

import numpy as np
import pytest
import skrf

from redtankvco import xfmr

FREQ = 2.45e9
OMEGA = 2 * math.pi * FREQ
L1, L2, K = 1.5e-9, 0.8e-9, 0.75
R1, R2 = OMEGA * L1 / 12.0, OMEGA * L2 / 10.0
M = K * math.sqrt(L1 * L2)


# ANALYTIC TRANSFORMER

def half_windings(l1, l2, r1, r2, m, k_halves=0.2, near_share=0.8):
    """Resistance and inductance matrices of the half windings pa, pb, sa, sb."""
    l1h, l2h = l1 / (2 * (1 + k_halves)), l2 / (2 * (1 + k_halves))
    near, far = near_share * m / 2, (1 - near_share) * m / 2
    inductance = np.array([
        [l1h, k_halves * l1h, near, far],
        [k_halves * l1h, l1h, far, near],
        [near, far, l2h, k_halves * l2h],
        [far, near, k_halves * l2h, l2h],
    ])
    resistance = np.diag([r1 / 2, r1 / 2, r2 / 2, r2 / 2])
    return resistance, inductance


def pair_network(l1=L1, l2=L2, r1=R1, r2=R2, m=M, order=(0, 1, 2, 3), freqs=None):
    """4-port Z of two centre-tapped windings, taps grounded, ports p1 p2 s1 s2."""
    freqs = np.linspace(1e9, 5e9, 401) if freqs is None else np.asarray(freqs)
    resistance, inductance = half_windings(l1, l2, r1, r2, m)
    sign = np.diag([1.0, -1.0, 1.0, -1.0])         # p2 and s2 currents enter the far end
    z = np.array([sign @ (resistance + 2j * np.pi * f * inductance) @ sign for f in freqs])
    z = z[:, order][:, :, order]
    return skrf.Network.from_z(z, frequency=skrf.Frequency.from_f(freqs, unit="Hz"))


def saved(network, tmp_path, name="xfmr_pair.s4p"):
    return xfmr.read_network(xfmr.write_network(network, tmp_path / name))


def test_pair_recovers_l_q_k(tmp_path):
    values = xfmr.figures(saved(pair_network(), tmp_path))
    assert values["ld_nh"] == pytest.approx(1.5, rel=0.01)
    assert values["lp_nh"] == pytest.approx(1.5, rel=0.01)
    assert values["qd"] == pytest.approx(12.0, rel=0.01)
    assert values["qp"] == pytest.approx(12.0, rel=0.01)
    assert values["lsd_nh"] == pytest.approx(0.8, rel=0.01)
    assert values["ls_nh"] == pytest.approx(0.8, rel=0.01)
    assert values["qsd"] == pytest.approx(10.0, rel=0.01)
    assert values["qs"] == pytest.approx(10.0, rel=0.01)
    assert values["k"] == pytest.approx(0.75, rel=0.01)


def test_pair_other_values():
    values = xfmr.figures(pair_network(l1=2e-9, l2=1e-9, r1=0.5, r2=2.0, m=0.3e-9))
    assert values["ld_nh"] == pytest.approx(2.0, rel=0.01)
    assert values["qd"] == pytest.approx(OMEGA * 2e-9 / 0.5, rel=0.01)
    assert values["qsd"] == pytest.approx(OMEGA * 1e-9 / 2.0, rel=0.01)
    assert values["k"] == pytest.approx(0.3 / math.sqrt(2.0), rel=0.01)


def test_insertion_loss():
    x = R1 * R2 / (OMEGA * M) ** 2
    expected = 10 * math.log10(1 + 2 * x + 2 * math.sqrt(x * x + x))
    values = xfmr.figures(pair_network())
    assert values["ilmin_db"] == pytest.approx(expected, rel=0.01)

    diff = skrf.Network.from_z(
        np.array([[[R1 + 1j * OMEGA * L1, 1j * OMEGA * M], [1j * OMEGA * M, R2 + 1j * OMEGA * L2]]]),
        frequency=skrf.Frequency.from_f([FREQ], unit="Hz"))
    assert values["ilmin_db"] == pytest.approx(-10 * math.log10(diff.max_gain[0]), rel=0.01)


def test_insertion_loss_bounds():
    lossless = np.array([[1j * OMEGA * L1, 1j * OMEGA * M], [1j * OMEGA * M, 1j * OMEGA * L2]])
    assert xfmr.insertion_loss_db(lossless) == pytest.approx(0.0, abs=1e-9)
    lossy = lossless + np.diag([R1, R2])
    lossier = lossless + np.diag([2 * R1, 2 * R2])
    assert 0.5 < xfmr.insertion_loss_db(lossy) < xfmr.insertion_loss_db(lossier)


# SWAPPED PORTS

def test_reversed_secondary_gives_negative_k():
    values = xfmr.figures(pair_network(order=(0, 1, 3, 2)))
    assert values["k"] == pytest.approx(-0.75, rel=0.01)
    assert values["ld_nh"] == pytest.approx(1.5, rel=0.01)


def test_reversed_primary_gives_negative_k():
    assert xfmr.figures(pair_network(order=(1, 0, 2, 3)))["k"] == pytest.approx(-0.75, rel=0.01)


def test_exchanged_windings():
    values = xfmr.figures(pair_network(order=(2, 3, 0, 1)))
    assert values["ld_nh"] == pytest.approx(0.8, rel=0.01)
    assert values["qd"] == pytest.approx(10.0, rel=0.01)
    assert values["lsd_nh"] == pytest.approx(1.5, rel=0.01)
    assert values["qsd"] == pytest.approx(12.0, rel=0.01)
    assert values["k"] == pytest.approx(0.75, rel=0.01)


# SIMULATOR OUTPUT

def write_waves(path, freqs, z_of_f):
    """Port voltages as the deck writes them: copy j drives port j through Z0."""
    count = len(xfmr.PORTS)
    header = ["frequency"] + [f"v(c{copy}_{port})" for copy in range(1, count + 1)
                              for port in xfmr.PORTS for _ in (0, 1)]
    rows = []
    for f in freqs:
        z = z_of_f(f)
        volts = np.linalg.solve(z + xfmr.Z0 * np.eye(count), z)     # column j: copy j
        row = [f]
        for copy in range(count):
            for port in range(count):
                row += [volts[port, copy].real, volts[port, copy].imag]
        rows.append(row)
    np.savetxt(path, np.array(rows), header=" ".join(header), comments=" ")


def test_read_waves_recovers_z(tmp_path):
    # Unequal Z12 and Z21 show whether driven and sensed ports are kept apart
    base = np.array([[20, 3, 5, 1], [1, 22, 2, 4], [6, 2, 15, 1], [2, 7, 3, 17]], dtype=complex)
    freqs = [1e9, 2.45e9, 5e9]
    path = tmp_path / "xfmr_ports.txt"
    write_waves(path, freqs, lambda f: base * (1 + 1j * f / 1e9))
    network = xfmr.read_waves(path)
    np.testing.assert_allclose(network.z[1], base * (1 + 2.45j), rtol=1e-6)


def test_read_waves_rejects_bad_output(tmp_path):
    path = tmp_path / "xfmr_ports.txt"
    path.write_text(" frequency v(c1_p1) v(c1_p1)\n 1e9 0.1 0.2\n 2e9 0.1 0.2\n")
    with pytest.raises(xfmr.XfmrError, match="columns"):
        xfmr.read_waves(path)
    with pytest.raises(xfmr.XfmrError, match="unreadable"):
        xfmr.read_waves(tmp_path / "absent.txt")


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(xfmr.XfmrError, match="does not exist"):
        xfmr.read_network(tmp_path / "absent.s4p")


@pytest.mark.parametrize("text", [
    "# Hz S RI R 50\n1e9 0.1 0.2 garbage\n",
    "this is not a touchstone file\n",
    "# Hz S RI R 50\n1e9 0.1 0.2 0.3\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "xfmr_garbled.s4p"
    path.write_text(text)
    with pytest.raises(xfmr.XfmrError, match="not a readable Touchstone"):
        xfmr.read_network(path)


def test_two_port_file(tmp_path):
    two = pair_network()
    two = skrf.Network.from_z(two.z[:, :2, :2], frequency=two.frequency)
    path = xfmr.write_network(two, tmp_path / "xfmr_two.s2p")
    with pytest.raises(xfmr.XfmrError, match="2 ports"):
        xfmr.read_network(path)


def test_missing_frequency():
    with pytest.raises(xfmr.XfmrError, match="no point at 2.45 GHz"):
        xfmr.figures(pair_network(freqs=[1e9, 2.4e9, 2.5e9]))


def test_non_finite_value():
    network = pair_network()
    z = network.z
    z[np.argmin(abs(network.f - FREQ)), 0, 0] = np.nan
    with pytest.raises(xfmr.XfmrError, match="non-finite"):
        xfmr.figures(skrf.Network.from_z(z, frequency=network.frequency))


def test_capacitive_port_rejected():
    with pytest.raises(xfmr.XfmrError, match="not inductive"):
        xfmr.figures(pair_network(l1=-1.5e-9))


def test_command_line(tmp_path, capsys):
    path = xfmr.write_network(pair_network(), tmp_path / "xfmr_pair.s4p")
    assert xfmr.main(["file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"ld_nh", "qd", "k", "lp_nh", "qp", "ls_nh", "qs",
                            "lsd_nh", "qsd", "ilmin_db"}
    assert float(printed["k"]) == pytest.approx(0.75, rel=0.01)
    assert xfmr.main(["file", str(tmp_path / "absent.s4p")]) == 1
    assert "does not exist" in capsys.readouterr().err


# MODEL IN NGSPICE

@pytest.fixture
def no_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


def test_model_meets_targets(tmp_path, no_signoff):
    values = xfmr.figures(xfmr.run_ngspice(tmp_path))
    assert 1.47 <= values["ld_nh"] <= 1.53
    assert 11.5 <= values["qd"] <= 12.5
    assert 0.74 <= values["k"] <= 0.76
    assert values["lsd_nh"] == pytest.approx(0.8, rel=0.05)
    assert values["qsd"] == pytest.approx(10.0, rel=0.1)


def test_model_winding_tempco(tmp_path, no_signoff):
    hot = xfmr.figures(xfmr.run_ngspice(tmp_path / "hot", temp=85))
    cold = xfmr.figures(xfmr.run_ngspice(tmp_path / "cold", temp=-40))
    assert hot["qd"] < 11.0 < 12.5 < cold["qd"]
    assert hot["ld_nh"] == pytest.approx(cold["ld_nh"], rel=0.01)


def test_ngspice_failure(tmp_path, no_signoff, monkeypatch):
    netlist = tmp_path / "xfmr_broken.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(xfmr.XfmrError, match="ngspice failed"):
        xfmr.run_ngspice(tmp_path / "run")
    assert xfmr.main(["bench", "--dir", str(tmp_path / "cli")]) == 1
