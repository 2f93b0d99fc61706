import pytest

from dalgrid import netlist
from dalgrid.primitives.mosrow import MosRow
from dalgrid.primitives.route import REACH, SPACE, Router, pack
from dalgrid.primitives.strip import Strip
from dalgrid.primitives.switch import SwitchPair


def inverter(name, a, y, strap=2900):
    n = MosRow("nmos", 130, 1000, [name], {name: (y, a, "VSS")}, "VSS", dummies=0, strap_nm=strap)
    p = MosRow("pmos", 130, 2000, [name], {name: (y, a, "VDD")}, "VDD", dummies=0, strap_nm=strap)
    return n, p


def chain():
    first = inverter("I1", "A", "M")
    second = inverter("I2", "M", "Y")
    third = inverter("I3", "Z", "W")
    return Strip([("one", *first), ("two", *second), ("three", *third)], ["A", "Y"], [("W", "three", "up"), ("Z", "three", "down")])


# router: tracks that share a height, packing and risers

def test_tracks_with_spans_apart_share_a_height():
    router = Router()
    router.track("A", 4200, span=(0, 2000))
    router.track("B", 4200, span=(2000 + SPACE, 4000))
    with pytest.raises(ValueError, match="closer than one pitch"):
        router.track("C", 4200, span=(3999, 6000))
    with pytest.raises(ValueError, match="closer than one pitch"):
        router.track("D", 4200)


def test_track_outside_its_span_is_refused():
    router = Router()
    router.track("A", 4200, span=(0, 1500))
    router.drop("A", 1000, 3000, 0, prefer=2700)
    with pytest.raises(ValueError, match="outside its span"):
        router.finish()


@pytest.mark.parametrize("order", [1, -1])
def test_pack_shares_slots_only_between_spans_apart(order):
    spans = {"A": (0, 1000), "B": (500, 1500), "C": (1000 + SPACE, 3000)}
    slots = pack(dict(list(spans.items())[::order]))
    assert slots["A"] != slots["B"]
    assert slots["C"] == slots["A"]
    assert sorted(set(slots.values())) == [0, 1]


def test_riser_joins_two_straps_and_its_track():
    router = Router()
    router.track("N", 3360)
    x = router.riser("N", [(0, 2000, 840), (500, 3000, 6720)])
    assert 500 + REACH <= x <= 2000 - REACH
    assert len([box for layer, box in router.rects if layer == "Via2"]) == 2
    (via3,) = [box for layer, box in router.rects if layer == "Via3"]
    assert via3[1] < 3360 < via3[3]
    (metal3,) = [box for layer, box in router.rects if layer == "Metal3"]
    assert metal3[1] == 840 - REACH and metal3[3] == 6720 + REACH


# rows

def test_strap_reaches_the_least_length_and_bad_lengths_are_refused():
    row = MosRow("nmos", 130, 1000, ["M"], {"M": ("D", "G", "S")}, "VSS", dummies=0, strap_nm=4000)
    assert all(strap.x1 == 4000 for strap in row.straps.values())
    assert row.bbox[2] >= 4000
    for bad in (-1, 2.5, True):
        with pytest.raises(ValueError, match="least strap length"):
            MosRow("nmos", 130, 1000, ["M"], {"M": ("D", "G", "S")}, "VSS", dummies=0, strap_nm=bad)


def test_switch_pair_shares_the_plate_and_writes_four_devices():
    pair = SwitchPair("P", [("A", "GA", "GAB"), ("B", "GB", "GBB")], 2000, 3)
    circuit = netlist.Subckt("t", ["P"])
    pair.add_to(circuit, "S")
    lines = circuit.text().splitlines()
    assert "XSNA P GA A VSS sg13_lv_nmos w=6u l=0.13u ng=3" in lines
    assert "XSPB P GBB B VDD sg13_lv_pmos w=6u l=0.13u ng=3" in lines
    assert pair.nmos.breaks == [] and pair.pmos.breaks == []
    assert pair.total_um == 6
    with pytest.raises(ValueError, match="two sides"):
        SwitchPair("P", [("A", "GA", "GAB")], 2000, 3)
    with pytest.raises(ValueError, match="fingers"):
        SwitchPair("P", [("A", "GA", "GAB"), ("B", "GB", "GBB")], 2000, 0)


# strip

def test_strip_stacks_rings_around_a_channel():
    strip = chain()
    assert strip.ntap.outer[3] <= strip.channel[0] < strip.channel[1] <= strip.ptap.outer[1]
    for name in strip.rows:
        x, y = strip.place[name]
        box = strip.rows[name].bbox
        ring = strip.ptap if name.endswith("_n") else strip.ntap
        assert ring.box[0] <= x + box[0] and x + box[2] <= ring.box[2]
        assert ring.box[1] <= y + box[1] and y + box[3] <= ring.box[3]
    for y in strip.track_y.values():
        assert strip.channel[0] <= y <= strip.channel[1]


def test_strip_tracks_only_nets_that_leave_a_column():
    strip = chain()
    assert set(strip.track_y) == {"VDD", "VSS", "A", "Y", "M"}
    assert "W" not in strip.slots and "Z" not in strip.slots


def test_strip_exits_reach_their_edges():
    strip = chain()
    metal3 = [box for layer, box in strip.router.rects if layer == "Metal3"]
    up, down = strip.exit_x["W"], strip.exit_x["Z"]
    assert any(box[0] < up < box[2] and box[3] == strip.bbox[3] for box in metal3)
    assert any(box[0] < down < box[2] and box[1] == strip.bbox[1] for box in metal3)
    labels = {name: box for _, name, box in strip.router.labels}
    assert labels["W"][3] == strip.bbox[3] and labels["Z"][1] == strip.bbox[1]


def test_strip_edge_tracks_run_the_whole_width():
    strip = chain()
    metal4 = [box for layer, box in strip.router.rects if layer == "Metal4"]
    for net in ("A", "Y", "VDD", "VSS"):
        y = strip.track_y[net]
        (track,) = [box for box in metal4 if box[1] < y < box[3]]
        assert track[0] == 0 and track[2] == strip.bbox[2]


def test_strip_refuses_a_row_too_narrow_for_its_risers():
    narrow = inverter("I1", "A", "Y", strap=0)
    with pytest.raises(ValueError, match="no free Metal3 column"):
        Strip([("one", *narrow), ("two", *inverter("I2", "A", "Y", strap=0))], ["A", "Y"])


def test_rows_on_another_body_get_a_ring_of_their_own():
    first = inverter("I1", "A", "M")
    pair = SwitchPair("P", [("A", "GA", "GAB"), ("M", "GB", "GBB")], 2000, 2, pmos_body="VCM")
    strip = Strip([("one", *first), ("two", pair.nmos, pair.pmos)], ["A", "M", "VCM"])
    assert [ring.net for ring in strip.ntaps] == ["VDD", "VCM"]
    vdd, vcm = strip.ntaps
    # the wells sit at the ring's outer box, and NW.b1 asks 1.8 um between wells of two nets
    assert vcm.outer[0] - vdd.outer[2] >= 1800
    for name, ring in (("one_p", vdd), ("two_p", vcm)):
        x, _ = strip.place[name]
        box = strip.rows[name].bbox
        assert ring.box[0] <= x + box[0] and x + box[2] <= ring.box[2]
    assert strip.ptap.box[0] <= 0 and strip.ptap.box[2] >= vcm.box[2] - 2000
