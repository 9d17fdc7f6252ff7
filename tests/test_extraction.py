import pytest

from oraassistram import MeasureError
from oraassistram.extraction import junctions, node_load, number, read_netlist, wiring

NETLIST = """* column, extracted by Magic
.subckt column WBL WBLB VSS
X0 nbl gate wbl VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1u l=0.13u
X1 wblb gate2 nbl VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.3p ps=3.2u w=1u l=0.13u
X2 nbl KICKA cap_cmim l=1.9u w=1.9u
Cw0 nbl VSS 2e-15
Cw1 VSS nbl 1f
Cw2 nbl wbl 0.5f
Cw3 wbl VSS 4e-15
Cw4 wblb VSS 6e-15
Cw5 nbl nbl 9f
.ends column

* other
.subckt other A
C0 nbl VSS 100f
.ends other
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST)
    return path


def test_number_reads_suffixes_and_exponents():
    assert number("0.228p") == pytest.approx(0.228e-12)
    assert number("55.5f") == pytest.approx(55.5e-15)
    assert number("6.15e-17") == pytest.approx(6.15e-17)


def test_wiring_sums_both_orders_and_skips_self_and_other_cells(netlist):
    capacitors, _ = read_netlist(netlist)
    loads = wiring(capacitors, "nbl")
    assert loads["VSS"] == pytest.approx(3e-15)
    assert loads["wbl"] == pytest.approx(0.5e-15)
    assert "nbl" not in loads


def test_junctions_use_the_kit_unit_capacitances(netlist):
    _, devices = read_netlist(netlist)
    loads = junctions(devices, "nbl")
    first = 0.2e-12 * 0.97636e-3 + (2.2e-6 - 1e-6) * 2.5279e-11 + 1e-6 * 3e-11
    second = 0.3e-12 * 0.97636e-3 + (3.2e-6 - 1e-6) * 2.5279e-11 + 1e-6 * 3e-11
    assert loads["X0"] == pytest.approx(first)
    assert loads["X1"] == pytest.approx(second)


def test_node_load_takes_the_heavier_bitline(netlist):
    load = node_load(netlist, "nbl", ("wbl", "wblb"))
    assert load["bitline"] == "wblb"
    assert load["parts"]["nbl wiring"] == pytest.approx(3.5e-15)
    assert load["parts"]["wblb wiring"] == pytest.approx(6e-15)
    assert load["total"] == pytest.approx(sum(load["parts"].values()))


def test_missing_cell_fails(netlist):
    with pytest.raises(MeasureError, match="no subcircuit"):
        read_netlist(netlist, cell="driver")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST.replace("0.5f", "half"))
    with pytest.raises(MeasureError, match="not a SPICE value"):
        read_netlist(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_netlist(tmp_path / "absent.spice")
