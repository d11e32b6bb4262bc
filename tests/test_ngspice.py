import pytest

from ilmrefbuffer.ngspice import SimulationError, read_operating_point

RAW = """Title: ilmrefbuffer stability
Date: Wed Dec 23 07:28:30  2026
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xv.xdut.xcore.xa1_gn)\tvoltage
\t2\tv(n.xv.xdut.xbias.xm1a.nsg13_hv_nmos#di)\tvoltage
\t3\ti(v.xi.vbreaka)\tcurrent
\t4\tv(xv.out)\tvoltage
Values:
 0\t3.300000000000000e+00
\t6.123456789012345e-01
\t1.000000000000000e-03
\t-2.500000000000000e-06
\t3.000000000000000e-01
"""


def write(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    return path


def test_operating_point_keeps_circuit_nodes_alone(tmp_path):
    voltages = read_operating_point(write(tmp_path, RAW))
    assert voltages == {"vdd": 3.3, "xv.xdut.xcore.xa1_gn": pytest.approx(0.6123456789012345),
                        "xv.out": 0.3}


def test_operating_point_of_a_sweep_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="2 points"):
        read_operating_point(write(tmp_path, RAW.replace("No. Points: 1", "No. Points: 2")))


def test_operating_point_with_a_missing_value_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        read_operating_point(write(tmp_path, RAW.rsplit("\t", 1)[0] + "\n"))


def test_operating_point_with_a_garbled_value_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="not an ASCII raw file"):
        read_operating_point(write(tmp_path, RAW.replace("6.123456789012345e-01", "6.12x")))


def test_missing_operating_point_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        read_operating_point(tmp_path / "none.raw")
