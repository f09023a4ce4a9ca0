from stagm import table_study


def row(device, *errors):
    return (device, "all", 1, 0.5, 0.1, 0) + errors


def test_largest_error_by_device_in_either_order():
    rows = [row("nfet_01v8", 0.01, -0.08, 0.02, 0.0), row("nfet_01v8", 0.05, 0.0, -0.03, 0.01),
            row("pfet_01v8", 0.0, 0.0, 0.0, -0.002)]
    for order in (rows, rows[::-1]):
        assert table_study.largest(order) == {"nfet_01v8": 0.08, "pfet_01v8": 0.002}


def test_points_cover_every_device_and_stay_inside_the_tables():
    points = table_study.points()
    assert len(points) == 3 * len(table_study.OFFSETS)
    for device, axis, l, vgs, vds, vsb in points:
        assert 0.5 <= l <= 20 and 0 <= vgs <= 1.8 and 0.05 <= vds <= 0.9 and 0 <= vsb <= 0.9
