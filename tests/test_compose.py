# ----------------------------------------------------------------------
# test_compose.py: records moved, renamed and merged
# ----------------------------------------------------------------------

import pytest

from koral import compose, primitives
from koral.links import BlockError
from koral.record import Shape


@pytest.fixture(scope="module")
def mirror():
    return primitives.mirror("t_mirror", pattern="DABBAD", w=2000, l=1000)


def test_moved_renames_ports_and_prefixes_the_rest(mirror):
    part = compose.moved(mirror, "m1", 10000, -5000, {"ref": "bias", "out": "tail"})
    assert part.ports == ["bias", "tail", "vss"]
    assert {d.nets["d"] for d in part.devices} == {"bias", "tail", "vss"}
    assert all(d.name.startswith("Xm1_") for d in part.devices)
    assert [d.x - 10000 for d in part.devices] == [d.x for d in mirror.devices]
    assert part.rings[0].hole[1] == mirror.rings[0].hole[1] - 5000


def test_inner_nets_take_the_part_name(mirror):
    record = type(mirror)(**{**mirror.__dict__, "ports": ["ref", "vss"]})
    part = compose.moved(record, "m2", 0, 0)
    assert {s.net for s in part.wires} - {""} == {"ref", "m2_out", "vss"}


def test_merge_of_two_parts_apart(mirror):
    left = compose.moved(mirror, "a", 0, 0, {"out": "one"})
    right = compose.moved(mirror, "b", 40000, 0, {"out": "two"})
    merged = compose.merge("t_two", ["ref", "one", "two", "vss"], [left, right])
    assert len(merged.devices) == 2 * len(mirror.devices)


def test_merge_refuses_a_name_used_twice(mirror):
    part = compose.moved(mirror, "a", 0, 0)
    other = compose.moved(mirror, "a", 40000, 0)
    with pytest.raises(compose.ComposeError, match="used by two parts"):
        compose.merge("t_two", ["ref", "out", "vss"], [part, other])


def test_merge_refuses_a_port_that_no_part_has(mirror):
    with pytest.raises(compose.ComposeError, match="no part"):
        compose.merge("t_one", ["ref", "nowhere"], [compose.moved(mirror, "a", 0, 0)])


def test_merge_refuses_overlapping_parts(mirror):
    left = compose.moved(mirror, "a", 0, 0, {"out": "one"})
    right = compose.moved(mirror, "b", 1000, 0, {"out": "two"})
    with pytest.raises(BlockError):
        compose.merge("t_two", ["ref", "one", "two", "vss"], [left, right])


def test_merge_refuses_a_wire_too_close(mirror):
    part = compose.moved(mirror, "a", 0, 0)
    trunk = next(s for s in part.wires if s.layer == "Metal2" and s.net == "out")
    near = Shape("Metal2", [trunk.box[0], trunk.box[3] + 100, trunk.box[2], trunk.box[3] + 400], "ref")
    with pytest.raises(BlockError):
        compose.merge("t_one", ["ref", "out", "vss"], [part], wires=[near])


def test_merge_refuses_a_part_of_another_kit(mirror):
    part = compose.moved(mirror, "a", 0, 0)
    part.kit = "nokit"
    with pytest.raises(compose.ComposeError, match="kit"):
        compose.merge("t_one", ["ref", "out", "vss"], [part])


def test_mirrored_twice_is_the_record(mirror):
    twice = compose.mirrored(compose.mirrored(mirror))
    assert twice.to_json() == mirror.to_json()


def test_mirrored_gds_is_the_mirror_image(mirror, tmp_path):
    import klayout.db as db
    from koral import gds
    flipped = compose.mirrored(mirror)
    flipped.cell = "t_flipped"
    images = []
    for record in (mirror, flipped):
        layout = db.Layout()
        layout.read(str(gds.write(record, tmp_path)))
        top = layout.top_cells()[0]
        top.flatten(True)
        images.append({name: db.Region(top.begin_shapes_rec(layout.find_layer(*spec))).merged()
                       for name, spec in (("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Metal1", (8, 0)))})
    for name in images[0]:
        assert (images[0][name].transformed(db.Trans(db.Trans.M90, 0, 0)) ^ images[1][name]).is_empty(), name
