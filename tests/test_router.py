import klayout.db as db
import pytest

from rosca import router
from rosca.geometry import Canvas
from rosca.router import Grid, Net, Pin, RouteError, Router

LAYERS = ["met1", "met2"]


def _grid(columns=11, rows=11):
    return Grid.uniform(columns, rows, LAYERS)


def _region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))).merged()


def _problems(canvas, obstacles=None):
    """Width, spacing, area and via rules of what the router drew, by our own small check.
    Spacing is also held against the obstacles."""
    found = []
    metals = {}
    for name in LAYERS:
        width, spacing, area = router.METALS[name]
        metal = _region(canvas, name)
        metals[name] = metal
        found += [f"{name} width"] * metal.width_check(width).count()
        found += [f"{name} area"] * metal.with_area(0, area, False).count()
        if obstacles is not None:
            metal = (metal + _region(obstacles, name)).merged()
        found += [f"{name} spacing"] * metal.space_check(spacing).count()
    via = router.VIAS["met1"]
    cuts = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(via.name)))
    found += ["via spacing"] * cuts.space_check(via.spacing).count()
    for name, (enclose, end) in (("met1", via.lower), ("met2", via.upper)):
        for cut in cuts.each():
            box = cut.bbox()
            inside = [(db.Region(box.enlarged(dx, dy)) - metals[name]).is_empty()
                      for dx, dy in ((enclose, enclose), (end, enclose), (enclose, end))]
            if not inside[0] or not (inside[1] or inside[2]):
                found.append(f"{name} enclosure of via at {box}")
    return found


def _draw(routing, routes):
    canvas = Canvas("t")
    routing.draw(canvas, routes)
    return canvas


@pytest.mark.parametrize("end, vias", [(Pin("met1", 2000, 1200), 2), (Pin("met2", 2000, 1200), 1)])
def test_length_on_an_empty_grid_is_manhattan_plus_via_cost(end, vias):
    grid = _grid()
    route, = Router(grid).route([Net("a", [Pin("met1", 0, 0), end])])
    report = route.report(grid)

    # 2 um along met1 and 1.2 um along met2, with a via up and, to a met1 pin, a via down
    assert report["length_um"] == pytest.approx(3.2)
    assert report["vias"] == vias
    assert route.cost == 3200 + vias * 1000
    assert report["layers"] == ["met1", "met2"]


def test_both_orders_route_clean():
    first = Net("a", [Pin("met1", 0, 0), Pin("met1", 1600, 800)])
    second = Net("b", [Pin("met1", 0, 800), Pin("met1", 1600, 0)])
    paths = []
    for nets in ([first, second], [second, first]):
        routing = Router(_grid())
        routes = routing.route(nets)
        assert _problems(_draw(routing, routes)) == []
        paths.append({route.net: route.nodes for route in routes})

        # no shared metal between the nets
        regions = [db.Region() for _ in routes]
        for region, route in zip(regions, routes):
            for node in route.nodes:
                region.insert(routing.grid.pad_box(node))
        for position in range(len(LAYERS)):
            layer = [db.Region([routing.grid.pad_box(n) for n in r.nodes if n[0] == position])
                     for r in routes]
            assert (layer[0] & layer[1]).is_empty()
    assert paths[0] != paths[1]


def _box(canvas, layer, x, y, half=130):
    canvas.rect(layer, x - half, y - half, x + half, y + half)


def test_boxed_in_net_fails_with_its_name():
    canvas = Canvas("obstacles")
    # met2 above and below the pin, met1 under it and on both sides
    _box(canvas, "met2", 2000, 1500)
    _box(canvas, "met2", 2000, 2500)
    for x in (1600, 2000, 2400):
        _box(canvas, "met1", x, 2000)
    nets = [Net("boxed", [Pin("met2", 2000, 2000), Pin("met2", 3600, 3600)])]
    routing = Router(_grid())
    routing.block_cell(canvas.cell, canvas.layer, nets)
    with pytest.raises(RouteError, match=r"net boxed: pin met2 \((2|3\.6), (2|3\.6)\) cannot be reached"):
        routing.route(nets)


@pytest.mark.parametrize("nets, words", [
    ([Net("a", [Pin("met1", 0, 0), Pin("met1", 410, 800)])],
     r"net a: pin met1 \(0.41, 0.8\) is off the grid"),
    ([Net("a", [Pin("met5", 0, 0)])], r"net a: pin met5 \(0, 0\) is on 'met5', not a routing layer"),
    ([Net("a", [Pin("li1", 0, 0)])], r"net a: pin li1 \(0, 0\) is on 'li1', not a routing layer"),
    ([Net("a", [Pin("met1", 0, 0)]), Net("b", [Pin("met1", 0, 0), Pin("met2", 800, 0)])],
     r"nets a and b share the grid point of pin met1 \(0, 0\)"),
    ([Net("a", [Pin("met1", 0, 0)]), Net("b", [Pin("met1", 400, 0)])],
     r"net a: pin met1 \(0, 0\) is too close to a pin of net b"),
    ([Net("a", [])], "net a has no pin"),
    ([Net("a", [Pin("met1", 0, 0)]), Net("a", [Pin("met1", 800, 0)])], "net names repeat"),
])
def test_bad_pins_name_the_net_and_the_pin(nets, words):
    with pytest.raises(RouteError, match=words):
        Router(_grid()).route(nets)


@pytest.mark.parametrize("gap, straight", [(140, True), (135, False)])
def test_drawn_shapes_are_grown_by_the_spacing(gap, straight):
    # a foreign met1 box above the track at y = 0, `gap` from the edge of its 0.26 um pads
    canvas = Canvas("obstacles")
    bottom = 130 + gap
    canvas.rect("met1", 700, bottom, 1300, bottom + 300)
    net = Net("a", [Pin("met1", 0, 0), Pin("met1", 2000, 0)])
    routing = Router(_grid())
    routing.block_cell(canvas.cell, canvas.layer, [net])
    route, = routing.route([net])
    assert (route.report(routing.grid)["vias"] == 0) == straight
    assert _problems(_draw(routing, [route]), canvas) == []


@pytest.mark.parametrize("gap", [400, 395])
def test_tracks_closer_than_the_pitch_are_refused(gap):
    if gap >= 400:
        Grid([0, gap], [0, 400], LAYERS)
        return
    with pytest.raises(RouteError, match="395 nm apart, under the 400 nm pitch"):
        Grid([0, gap], [0, 400], LAYERS)


def test_pitch_is_the_widest_pad_plus_spacing():
    # a via1 pad is 0.26 um across on met1 and met2; via2 widens met2's to 0.28 um
    assert Grid.pitches(["met1", "met2"]) == {"met1": 400, "met2": 400}
    assert Grid.pitches(["met1", "met2", "met3"])["met2"] == 420


@pytest.mark.parametrize("retries, routes", [(0, False), (1, True)])
def test_a_failed_net_is_ripped_up_a_counted_number_of_times(retries, routes):
    # b leaves its boxed pin only upwards, and a's shortest path, routed first, passes
    # within a pad and a spacing of that exit
    canvas = Canvas("obstacles")
    _box(canvas, "met2", 2000, 1500)
    _box(canvas, "met1", 2000, 2000)
    first = Net("a", [Pin("met2", 2000, 3200), Pin("met1", 0, 2800)])
    second = Net("b", [Pin("met2", 2000, 2000), Pin("met1", 4000, 2400)])
    routing = Router(_grid(), retries=retries)
    routing.block_cell(canvas.cell, canvas.layer, [first, second])
    if not routes:
        with pytest.raises(RouteError, match=r"net b: .* after 0 rip-ups"):
            routing.route([first, second])
        return
    done = routing.route([first, second])
    assert [route.net for route in done] == ["b", "a"]
    assert _problems(_draw(routing, done), canvas) == []


def test_layers_must_form_a_stack():
    with pytest.raises(RouteError, match="not a contiguous stack"):
        Grid([0], [0], ["met1", "met3"])
    with pytest.raises(RouteError, match="unknown routing layer"):
        Grid([0], [0], ["met1", "nokit_metal"])
