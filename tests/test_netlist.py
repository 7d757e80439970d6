# ----------------------------------------------------------------------
# test_netlist.py: netlist template and record round trip
# ----------------------------------------------------------------------

from koral import netlist
from koral.primitives import pair
from koral.record import Record


def test_pair_netlist_devices_dummies_ports():
    record = pair()
    text = netlist.text(record)
    lines = text.splitlines()

    # Banner and generated notice
    assert lines[0] == lines[2] == "* " + "-" * 70
    assert lines[1] == "* koral_pair.spice: generated netlist, do not edit"
    assert lines[3] == "* Written by koral.netlist from the placement record (make primitives)."
    assert lines[5] == ".subckt koral_pair inp inn dp dn tail vdd"

    # Devices, dummies on the rail
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 12
    dummies = [d for d in devices if d[0].startswith("XD")]
    assert len(dummies) == 4
    for d in dummies:
        assert d[1:5] == ["vdd"] * 4, d            # d, g, s and b on the rail
    a = [d for d in devices if d[0].startswith("XA")]
    assert len(a) == 4 and all(d[1:6] == ["dp", "inp", "tail", "vdd", "sg13_hv_pmos"] for d in a)
    assert lines[-1] == ".ends koral_pair"


def test_record_json_round_trip():
    record = pair()
    again = Record.from_json(record.to_json())
    assert again == record
    assert again.to_json() == record.to_json()
