import math

import pytest

from stagm import kit, lookup, rfb, spice, tables
from stagm.cells import junction
from stagm.tables import TableError

BOLTZMANN = 1.380649e-23


def sweep_text(lengths=(1.0,), skip=None, extra=None, current="2.5E-07"):
    """ngspice output of a sweep over the table grid, with every value the same."""
    lines = []
    for index, _ in enumerate(lengths):
        for vsb in tables.VSB:
            for vds in tables.VDS:
                for vgs in tables.VGS:
                    if skip == (index, vsb, vds, vgs):
                        continue
                    lines.append(f"row {index} {vsb} {vds} {vgs} {current} 5E-06 5E-08 2E-14 0.05 "
                                 "4E-11 1.3E-11 4E-12 3E-13 3E-13 3E-13")
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


def test_sweep_rows_give_every_column():
    rows = tables._device_rows(sweep_text(), "nfet_01v8", (1.0,))
    assert len(rows) == len(tables.VGS) * len(tables.VDS) * len(tables.VSB)
    values = dict(zip(tables.AXES + tables.COLUMNS, rows[0]))
    assert values["id_w_a_um"] == pytest.approx(2.5e-7 / 5)
    assert values["gm_id_1_v"] == pytest.approx(20)
    assert values["gm_gds"] == pytest.approx(100)
    assert values["ft_hz"] == pytest.approx(5e-6 / (2 * math.pi * 2e-14))
    assert values["cgg_w_f_um"] == pytest.approx(4e-15)
    assert values["flicker_1hz_v2um_hz"] == pytest.approx((4e-11 / 5e-6) ** 2 * 5)
    assert values["white_v2um_hz"] == pytest.approx((3e-13 / 5e-6) ** 2 * 5)
    assert values["kf_v2um2"] == pytest.approx(values["flicker_1hz_v2um_hz"] * 1.0)
    assert values["flicker_slope"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, words", [
    (sweep_text(skip=(0, 0.45, 0.3, 0.7)), "first missing"),
    (sweep_text(extra="row 0 0 0.05 0 2.5E-07 5E-06 5E-08 2E-14 0.05 4E-11 1.3E-11 4E-12 3E-13 3E-13 3E-13"),
     "twice"),
    (sweep_text(extra="row 0 0 0.05"), "unreadable"),
    (sweep_text(extra="row 3 0 0.05 0 2.5E-07 5E-06 5E-08 2E-14 0.05 4E-11 1.3E-11 4E-12 3E-13 3E-13 3E-13"),
     "no length"),
    (sweep_text(current="2.5E-07x"), "not a number"),
    (sweep_text(current="-2.5E-07"), "must be positive"),
    ("", "printed 0 of"),
])
def test_sweep_output_that_is_short_or_garbled_fails(text, words):
    with pytest.raises(TableError, match=words):
        tables._device_rows(text, "nfet_01v8", (1.0,))


@pytest.mark.parametrize("device, w, l, refused", [
    ("nfet_01v8", 1.1, 8, True),
    ("pfet_01v8", 1.1, 20, True),
    ("pfet_01v8", 1.11, 8, False),
    ("pfet_01v8", 0.42, 7.99, False),
    ("pfet_01v8_lvt", 0.42, 20, False),
])
def test_narrow_long_devices_are_refused(device, w, l, refused):
    if refused:
        with pytest.raises(TableError, match="does not simulate at ss"):
            tables.check_geometry(device, w, l)
    else:
        tables.check_geometry(device, w, l)


def test_unknown_device_corner_and_kit_fail(tmp_path):
    with pytest.raises(TableError, match="unknown device"):
        tables.sweep("nfet_05v0", "tt", 37, tmp_path)
    with pytest.raises(TableError, match="unknown process"):
        tables.sweep("nfet_01v8", "xx", 37, tmp_path)
    with pytest.raises(kit.KitError, match="nokit"):
        tables.sweep("nfet_01v8", "tt", 37, tmp_path, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        tables.build(tmp_path / "out", tmp_path / "work", kit_name="nokit", log=lambda line: None)


def test_check_figures_must_all_be_printed():
    text = "\n".join(f"{name} = 1.5e-06" for name in tables.CHECK_FIGURES)
    assert tables.figures(text, tables.CHECK_FIGURES)["gm_s"] == 1.5e-6
    with pytest.raises(TableError, match="no ft_ac_hz"):
        tables.figures(text.replace("ft_ac_hz", "ft_hz"), tables.CHECK_FIGURES)
    with pytest.raises(TableError, match="not a number"):
        tables.figures(text.replace("= 1.5e-06", "= 1.5e-06V", 1), tables.CHECK_FIGURES)


# one grid point of each device, in moderate inversion, checked by a deck of its own
POINTS = [
    ("nfet_01v8", "tt", 37, 2, 0.6, 0.3, 0.45),
    ("pfet_01v8", "tt", 37, 1, 0.9, 0.3, 0),
    ("pfet_01v8_lvt", "tt", 37, 8, 0.5, 0.1, 0.45),
]


@pytest.mark.parametrize("device, process, temp, l, vgs, vds, vsb", POINTS)
def test_table_point_agrees_with_a_separate_run(tmp_path, device, process, temp, l, vgs, vds, vsb):
    values = lookup.load(device, process, temp).point(l, vds, vsb, vgs=vgs)
    check = tables.check_point(device, process, temp, l, vgs, vds, vsb, tmp_path)
    current = values["id_w_a_um"] * tables.WIDTH
    gm = values["gm_id_1_v"] * current
    assert current == pytest.approx(check["drain_current_a"], rel=0.01)
    assert gm == pytest.approx(check["gm_difference_s"], rel=0.02)
    assert values["ft_hz"] == pytest.approx(check["ft_op_hz"], rel=0.01)
    assert values["ft_hz"] == pytest.approx(check["ft_ac_hz"], rel=0.1)
    # the direct run has only the device on its gate, and flicker noise dominates at 1 Hz
    assert lookup.input_noise(values, tables.WIDTH, 1) == pytest.approx(check["noise_1hz_v_rthz"], rel=0.03)
    assert lookup.input_noise(values, tables.WIDTH, 100) == pytest.approx(check["noise_100hz_v_rthz"], rel=0.03)
    assert values["flicker_1hz_v2um_hz"] > 10 * values["white_v2um_hz"]
    # at 1 MHz the white column carries most of the density
    assert lookup.input_noise(values, tables.WIDTH, 1e6) == pytest.approx(check["noise_1mhz_v_rthz"], rel=0.03)
    assert values["flicker_1hz_v2um_hz"] / 1e6 ** values["flicker_slope"] < values["white_v2um_hz"]


def test_point_between_the_grid_lines_agrees_with_a_separate_run(tmp_path):
    # the largest interpolation error seen in a probe of fifteen off-grid points
    device, l, vgs, vds, vsb = "nfet_01v8", 12, 0.62, 0.07, 0.3
    values = lookup.load(device, "tt", 37).point(l, vds, vsb, vgs=vgs)
    check = tables.check_point(device, "tt", 37, l, vgs, vds, vsb, tmp_path)
    current = values["id_w_a_um"] * tables.WIDTH
    assert current == pytest.approx(check["drain_current_a"], rel=0.12)
    assert values["gm_id_1_v"] * current == pytest.approx(check["gm_s"], rel=0.12)
    assert values["ft_hz"] == pytest.approx(check["ft_op_hz"], rel=0.12)
    assert lookup.input_noise(values, tables.WIDTH, 1) == pytest.approx(check["noise_1hz_v_rthz"], rel=0.12)


def test_long_pfet_point_runs_at_ss(tmp_path):
    values = lookup.load("pfet_01v8", "ss", 0).point(20, 0.9, 0, vgs=1.0)
    check = tables.check_point("pfet_01v8", "ss", 0, 20, 1.0, 0.9, 0, tmp_path)
    assert values["id_w_a_um"] * tables.WIDTH == pytest.approx(check["drain_current_a"], rel=0.01)
    assert values["ft_hz"] == pytest.approx(check["ft_op_hz"], rel=0.01)


def test_pseudo_resistor_agrees_with_a_dc_sweep(tmp_path):
    row = lookup.pseudo_resistor("pfet_01v8", "middle", 2.0, "tt", 60)
    swept = rfb.simulate("tt", 60, True, tmp_path)
    assert row["r_ohm"] == pytest.approx(swept["rfb_ohm"], rel=0.05)


def test_pseudo_resistor_table_holds_the_design_review_figures():
    for temp, expected in ((37, 14e12), (60, 1.26e12)):
        middle = lookup.pseudo_resistor("pfet_01v8", "middle", 2.0, "tt", temp)
        output = lookup.pseudo_resistor("pfet_01v8", "output", 2.0, "tt", temp)
        assert middle["r_ohm"] == pytest.approx(expected, rel=0.1)
        # wells on the output join the fb-side junction straight across, which halves the pair
        assert output["r_ohm"] / middle["r_ohm"] == pytest.approx(0.5, abs=0.05)
        # the simulator gives the junctions no noise at zero bias
        assert middle["sim_noise_a_rthz"] < 1e-3 * middle["noise_a_rthz"]
        kelvin = 273.15 + temp
        assert middle["noise_a_rthz"] == pytest.approx(math.sqrt(4 * BOLTZMANN * kelvin / middle["r_ohm"]),
                                                       rel=1e-3)
    lvt = lookup.pseudo_resistor("pfet_01v8_lvt", "middle", 2.0, "ff", 60)
    assert lvt["r_ohm"] < 1e9
    # the lvt pair conducts through its channel, whose thermal noise the models do give
    assert lvt["sim_noise_a_rthz"] == pytest.approx(lvt["noise_a_rthz"], rel=0.5)


def stack_text(skip=None, current=3.1e-7):
    lines = []
    for stack in tables.stacks(devices=("nfet_01v8",), series=(1, 2), currents=(3.1e-7,)):
        if skip != stack["series"]:
            lines.append(f"stack nfet_01v8 {stack['series']} 0 0.615 {current} 8.4E-08 1.6E-06")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, words", [
    (stack_text(skip=2), "printed nothing for nfet_01v8, 2 in series"),
    (stack_text(current=3.2e-7), "3.2e-07 A at the solved gate voltage"),
    (stack_text() + "stack nfet_01v8 2 0 0.615\n", "unreadable"),
    (stack_text() + "stack nfet_01v8 2 0 0.615 3.1E-07 8.4E-08 1.6E-06\n", "twice"),
])
def test_stack_output_that_is_short_or_garbled_fails(text, words):
    plan = tables.stacks(devices=("nfet_01v8",), series=(1, 2), currents=(3.1e-7,))
    with pytest.raises(TableError, match=words):
        tables._stack_figures(text, plan)


# three 15/20 units in series, the stack of one 5/20 unit, read through 1 GOhm as in the check deck
STACK_CHECK = """* nfet_01v8 stack of three units at tt, 37 C, to check the stack table
.lib {lib} tt
.option gmin=1e-15
.temp 37

vg g 0 dc {vgs} ac 1
vd d 0 dc 0.3
hout out 0 vd 1e9
x1 a g 0 0 sky130_fd_pr__nfet_01v8 w=15 l=20 ad={ad} as={ad} pd={pd} ps={pd}
x2 b g a 0 sky130_fd_pr__nfet_01v8 w=15 l=20 ad={ad} as={ad} pd={pd} ps={pd}
x3 d g b 0 sky130_fd_pr__nfet_01v8 w=15 l=20 ad={ad} as={ad} pd={pd} ps={pd}

.control
set noaskquit
set num_threads=1
op
let current = abs(i(vd))
echo "drain_current_a = $&current"
noise v(out) vg lin 3 10k 30k
setplot previous
let low = inoise_spectrum[0]
let high = inoise_spectrum[2]
echo "noise_10khz_v_rthz = $&low"
echo "noise_30khz_v_rthz = $&high"
quit 0
.endc
.end
"""


def test_stack_ratio_agrees_with_a_separate_run(tmp_path):
    ad, pd = junction(15)
    deck = tmp_path / "stack.sp"
    deck.write_text(STACK_CHECK.format(lib=kit.spice_lib(), vgs=0.7, ad=ad, pd=pd))
    check = tables.figures(spice.run(deck, tmp_path, TableError),
                           ("drain_current_a", "noise_10khz_v_rthz", "noise_30khz_v_rthz"))
    id_w = check["drain_current_a"] / tables.WIDTH
    # the floor is white from 10 kHz on at this current, and the unit's white density comes from its own table
    assert check["noise_10khz_v_rthz"] == pytest.approx(check["noise_30khz_v_rthz"], rel=0.03)
    unit = lookup.load("nfet_01v8", "tt", 37).point(tables.STACK_L, tables.STACK_VDS, 0, id_w=id_w)
    ratio = check["noise_10khz_v_rthz"] / math.sqrt(unit["white_v2um_hz"] / tables.WIDTH)
    assert ratio == pytest.approx(lookup.stack_white("nfet_01v8", 3, id_w, "tt", 37), rel=0.05)
