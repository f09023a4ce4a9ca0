"""Sizer of the amplifier: device sizes, capacitor unit counts and predictions from the tables and the locked limits."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import files, kit, lookup
from .cells import junction
from .tables import BOLTZMANN, TableError, check_corner

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ina.limits.toml"
COMMAND = "make size (python -m stagm.sizer)"

CHARGE = 1.602176634e-19
N, P, LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

# currents of the architecture's budget, A
IREF = 25e-9
ITAIL = 300e-9
IQ = 100e-9
IREPLICA = 25e-9

# bias units carry IREF each; tails and mirrors are whole multiples of them. Each nmos tail has one
# unit less than a pmos tail, beside a trim, and the cmfb's correction sinks carry the rest
# from each node B.
TAIL_UNITS = 12
N_TAIL_UNITS = 11
# the trim, two fingers of 5/20 um on the unit's gate, carries about half a unit, so each correction
# sink carries somewhat less than one unit beside the proportional fingers' current. More current would
# add shot noise beyond the cmfb's noise budget, and less would leave the sinks without range in some
# mismatch samples, where the pmos tails' mirror error against the nmos tails' reaches 10 nA. One
# finger of 5/8 um carries a little more, and with it the worst CMRR of 30 samples at tt read 3 dB
# lower than with one finger of 5/20 (mirrors dividing by 32).
TRIM_L = 20.0
TRIM_FINGERS = 2
CORRECTION_A = IREF

# the cmfb: an lvt pmos pair on two units of tail current, every finger alike. On the reference side
# CMFB_PROPORTIONAL fingers feed each node B directly, the proportional path. CMFB_MIRROR fingers of
# each side feed a mirror whose diode has CMFB_DIVISION units against its output's one, and the two
# outputs meet on vk, the integrator, whose charge drives the correction sinks. The rest go to vss.
# A side's signal current is shared by its fingers, so the proportional path takes
# CMFB_PROPORTIONAL / CMFB_SIDE of it and the integrator CMFB_MIRROR / CMFB_DIVISION of one finger's.
# The proportional fingers' share also sets how much current the loop can push into each node B while
# the pair is driven hard, and the mirrors' division sets how fast vk runs away while it is. With two
# fingers and a division of 8 the proportional path had at most 6 nA a node, and after power-up the
# integrator's excess over it kept the outputs swinging between the rails every few milliseconds; four
# fingers still swung at 60 C and 1.98 V, and a division of 16 settles every corner (design review,
# finding L). A division of 32 settles too, but lowers the common-mode loop gain at 60 Hz, and the
# worst CMRR of 30 samples at tt fell from 82.1 dB to 76.9 dB with it.
CMFB_TAIL_UNITS = 2
CMFB_SIDE = 16
CMFB_PROPORTIONAL = 4
CMFB_MIRROR = 1
CMFB_DIVISION = 16
# conditional integration: with rst low each mirror output sits on a copy of the other side's mirror
# current that is CONDITIONAL_RATIO times wider, so the mirrors integrate near balance and stop once the
# pair is steered so far that the other side carries less than 1 / CONDITIONAL_RATIO of this one's.
# While rst is high a switch bypasses each limit, so that the reset can still bring vk to its working
# level from wherever power-up left it. The large-signal check holds both outputs' common mode
# RAIL_ERROR_V from vocm for HOLD_S, three times the overloads of the specification, with rst low: the
# integrator's leak over that hold must move the correction sinks by less than the proportional path
# can push back, with the leak's threshold and the proportional fingers each at three sigma of
# mismatch. The starved mirrors leak their off-current, (ratio - 1) times over, so the ratio trades
# the hold against the integrator's gain, which the limits' source degeneration lowers: a ratio of 2
# kept 10 ms at every corner but a quarter of the gain, and the worst CMRR of 30 samples at tt fell to
# 71.0 dB; a ratio of 4 keeps half the gain and 4 ms at sf, 60 C, 1.98 V.
CONDITIONAL_RATIO = 4
RAIL_ERROR_V = 0.3
HOLD_S = 3e-3
MISMATCH_SIGMAS = 3.0
# the replica tail under vcm sinks the two replicas of the nmos input device and the follower
LEVEL_TAIL_UNITS = 3
# the pmos bias diode and the cascoded mirror that feeds it: four units each, so that their mismatch
# against the tails, which scales every pmos tail against every nmos tail, stays well inside the
# correction sinks' current
BIAS_UNITS = 4
# the reference's cascode diode runs at a quarter of the unit density, which leaves the mirror's
# cascode more VDS under the pmos bias diode
CASCODE_UNITS = 4

FINGER = 5.0
LONG = 20.0

# noise budget of the architecture, uVrms from 1 Hz to 350 Hz
BAND = (1.0, 350.0)
BUDGET = {"gm_in": 2.0, "gm_fb": 2.0, "rfb": 1.0, "cmfb": 0.5}

LOAD = 5e-12
MIM_UNIT = 10.0
GAIN_SPARE_DB = 0.3
BW_FACTOR = 2.0
PM_MIN_DEG = 60.0
# the common-mode loop's margin that the sizer keeps at every corner, beside the locked row's 45 degrees,
# for the model's error and the mismatch samples; and the least ratio of the cmfb's dc transconductance
# to the positive common-mode loop that the feedback pair closes through Rfb
CM_PM_MIN_DEG = 65.0
CM_DC_RATIO = 10.0
FC_LOW_MAX = 1.0

# least VDS of every device of the stack at every corner, V
HEADROOM = 0.15
# offset of the output common mode over mismatch that the feedback pair's conditions allow for, V:
# the cmfb pair's offset over the mismatch samples of the ac bench (doc/sizing.rst, headroom)
CMFB_OFFSET = 0.025

# pmos bias units: the shortest length whose tail current moves over the supply range by no more
# than this share of one correction sink's current, so the sinks keep most of their range either way
PMOS_UNIT_LENGTHS = (2.0, 4.0, 8.0)
SUPPLY_SHARE = 0.3

# Cq: the least unit count that passes this share of node A's signal to the output pmos gate
CQ_SHARE = 0.8
# a 1 mV threshold difference between the output pmos, for the PSRR term
OUTPUT_OFFSET = 1e-3
PSRR_FREQUENCY = 60.0

# pair offset and spare of the tail budget of the second review, case 2
PAIR_OFFSET = 0.5e-3
TAIL_CMRR_SPARE_DB = 6.0

# the drawn pseudo-resistor and switch: one finger of this width, wells on a copy of the driven end
RFB_W = 0.42
RFB_L = 1.0
RFB_WELL = "output"
SWITCH_L = 0.15


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    vdd: float

    @property
    def thermal(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int = 1
    series: int = 1
    role: str = ""

    @property
    def width(self):
        """Width of the single device that one L of the stack stands for."""
        return self.w * self.fingers / self.series

    @property
    def area(self):
        return self.w * self.fingers * self.l * self.series


# one finger of the cmfb pair, and one correction sink: six long nfet units in series, in moderate
# inversion at one unit of current, so that its gm stays small
CMFB_FINGER = Device(LVT, FINGER, 2.0)
CORRECTION = Device(N, FINGER, LONG, 1, 6)

# well followers, one per output: an nfet pair on half a unit of tail with an lvt mirror, whose range
# reaches within 0.1 V of vdd. Each floor device has 1/80 of the pair device's W/L, so it takes over
# when the output falls about 0.16 V below its gate. The mirror's VSD differs by about 0.9 V between
# the diode and the output, so its channel-length modulation sets the follower's systematic offset;
# 5/8 fingers left about three times the offset of the two 5/20 units in series drawn here. The floor
# devices add 1/40 to the output side at balance, about 1 mV more. Two more such devices on the well's
# side would cancel that, but a diode-connected stack of units on the well took the start-up bench's
# ramp from 0 V at sf, 60 C, 1.62 V from 7 s to over 300 s of one core. The pair's
# fingers are 5/4, because their gates load the outputs: with 5/20 fingers the common-mode loop lost
# 4 degrees at tt in ngspice, and with 5/8 fingers the model kept 64.6 degrees at sf, 0 C, 1.98 V.
WELL_TAIL = Device(N, FINGER, 8.0)
WELL_PAIR = Device(N, FINGER, 4.0, 4)
WELL_FLOOR = Device(N, FINGER, LONG, 1, 4)
WELL_LOAD = Device(LVT, FINGER, LONG, 2, 2)


def read_limits(path=LIMITS):
    path = Path(path)
    data = files.read_toml(path, "limits file", SizingError)
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], int(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {entry!r} lacks a name, process, temp or vdd") from None
    if not corners:
        raise SizingError(f"{path} lists no corners")
    rows = {row["name"]: row for row in data.get("spec", []) if "name" in row}
    for name in ("gain_db", "noise_uvrms", "idd_ua", "bw_hz"):
        if name not in rows:
            raise SizingError(f"{path} has no {name} row")
    typical = [corner for corner in corners if corner.name == "tt_37c_1v80"]
    if not typical:
        raise SizingError(f"{path} has no typical corner tt_37c_1v80")
    return corners, rows


class Models:
    """Table reads for one corner's process and temperature."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        for model in (N, P, LVT):
            try:
                check_corner(model, corner.process, corner.temp)
                lookup.load(model, corner.process, corner.temp, self.folder)
            except TableError as error:
                raise SizingError(f"corner {corner.name}: {error}") from None

    def _table(self, model):
        return lookup.load(model, self.corner.process, self.corner.temp, self.folder)

    # a bias past the table's VDS or VSB axis is read at its edge: above 0.9 V a device is deep in
    # saturation, and below 0.05 V the headroom check refuses it anyway
    @staticmethod
    def _bias(vds, vsb):
        return min(max(vds, 0.05), 0.9), min(max(vsb, 0.0), 0.9)

    def vgs(self, device, current, vds, vsb=0.0):
        vds, vsb = self._bias(vds, vsb)
        try:
            return self._table(device.model).at("vgs_v", device.l, vds, vsb, id_w=current / device.width)
        except TableError as error:
            raise SizingError(f"corner {self.corner.name}: {device.role or device.model} cannot carry "
                              f"{current * 1e9:.1f} nA: {error}") from None

    def current(self, device, vgs, vds, vsb=0.0):
        vds, vsb = self._bias(vds, vsb)
        vgs = min(max(vgs, 0.0), 1.8)
        return self._table(device.model).at("id_w_a_um", device.l, vds, vsb, vgs=vgs) * device.width

    def small(self, device, vgs, vds, vsb=0.0):
        """Current, gm, gds, gate capacitance and gate-referred noise terms of a device or stack."""
        vds, vsb = self._bias(vds, vsb)
        values = self._table(device.model).point(device.l, vds, vsb, vgs=min(max(vgs, 0.0), 1.8))
        current = values["id_w_a_um"] * device.width
        gm = values["gm_id_1_v"] * current
        stack = device.series
        white = values["white_v2um_hz"] / device.width
        if stack > 1:
            if device.l != LONG:
                raise SizingError(f"{device.role or device.model}: the stack table holds units of L = {LONG:g} um, "
                                  f"not {device.l:g} um")
            try:
                white *= lookup.stack_white(device.model, stack, values["id_w_a_um"], self.corner.process,
                                            self.corner.temp, self.folder) ** 2
            except TableError as error:
                raise SizingError(f"corner {self.corner.name}: {error}") from None
        # a stack of n units is one unit's W/L with n squared its gate area
        return {"id": current, "gm": gm, "gds": gm / values["gm_gds"] / stack,
                "cgg": values["cgg_w_f_um"] * device.width * stack ** 2,
                "flicker": values["flicker_1hz_v2um_hz"] / device.width / stack ** 2,
                "white": white, "slope": values["flicker_slope"]}


def gate_noise(terms, frequency):
    """Gate-referred noise density squared (V2/Hz) of one device at one frequency."""
    return terms["flicker"] / frequency ** terms["slope"] + terms["white"]


def _solve(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-12, rtol=1e-9)
    except ValueError:
        raise SizingError(f"no solution for {what} between {low:g} and {high:g}") from None


@dataclass(frozen=True)
class Design:
    """Every device of the amplifier, by the names of the netlist."""

    devices: dict

    def device(self, name):
        return self.devices[name]


@dataclass(frozen=True)
class Choice:
    """The devices that the search picks; everything else follows from them."""

    input_p: Device
    input_n: Device
    floating_p: Device
    output_p: Device
    output_n: Device
    follower: Device
    unit_l: float


def _unit_devices(choice):
    """The full device list for a choice of searched devices; bias units and ratios are fixed."""
    unit_n = Device(N, FINGER, 4.0, role="nmos bias unit")
    unit_p = Device(P, FINGER, choice.unit_l, role="pmos bias unit")
    replica_fingers = int(round(choice.input_n.fingers * IREPLICA / (ITAIL / 2)))
    devices = {
        "mnb": replace(unit_n, role="reference diode"),
        "mnbk": replace(unit_n, fingers=CASCODE_UNITS, role="reference cascode diode"),
        "mnb2": replace(unit_n, fingers=BIAS_UNITS, role="pmos bias mirror"),
        "mnb2k": replace(unit_n, fingers=BIAS_UNITS, role="pmos bias mirror cascode"),
        "mpb": replace(unit_p, fingers=BIAS_UNITS, role="pmos bias diode"),
        "mptc": replace(unit_p, fingers=CMFB_TAIL_UNITS, role="cmfb tail"),
        "mpc1": replace(CMFB_FINGER, fingers=CMFB_SIDE - CMFB_MIRROR, role="cmfb pair, sense side, to vss"),
        "mpc1m": replace(CMFB_FINGER, fingers=CMFB_MIRROR, role="cmfb pair, sense side, into its mirror"),
        "mpc2": replace(CMFB_FINGER, fingers=CMFB_SIDE - CMFB_MIRROR - 2 * CMFB_PROPORTIONAL,
                        role="cmfb pair, reference side, to vss"),
        "mpc2m": replace(CMFB_FINGER, fingers=CMFB_MIRROR, role="cmfb pair, reference side, into its mirror"),
        "mpcb1": replace(CMFB_FINGER, fingers=CMFB_PROPORTIONAL, role="cmfb pair, reference side, into b1"),
        "mpcb2": replace(CMFB_FINGER, fingers=CMFB_PROPORTIONAL, role="cmfb pair, reference side, into b2"),
        "mncs": replace(unit_n, fingers=CMFB_DIVISION, role="cmfb sense-side mirror diode"),
        "mncx": replace(unit_n, role="cmfb sense-side mirror output"),
        "mpcd": replace(unit_p, role="cmfb pmos mirror diode"),
        "mpcx": replace(unit_p, role="cmfb pmos mirror output into vk"),
        "mncr": replace(unit_n, fingers=CMFB_DIVISION, role="cmfb reference-side mirror diode"),
        "mncm": replace(unit_n, role="cmfb reference-side mirror output from vk"),
        "mnk1": replace(CORRECTION, role="cmfb correction sink from b1"),
        "mnk2": replace(CORRECTION, role="cmfb correction sink from b2"),
        "mprs": replace(unit_p, role="nmos replica source"),
        "mpva": replace(unit_p, role="level diode source"),
        "mnva": Device(N, FINGER, LONG, 1, 6, role="level diode"),
        "mnvb": replace(choice.follower, role="level follower"),
        "mnvt": replace(unit_n, fingers=LEVEL_TAIL_UNITS, role="replica of the nmos tail"),
        "mpv": replace(unit_p, role="vcm replica source"),
        "mnv": replace(choice.input_n, fingers=replica_fingers, role="vcm replica of the input nmos"),
        "mpa": replace(unit_p, role="abp replica source"),
        "mna": replace(choice.input_n, fingers=replica_fingers, role="abp replica of the input nmos"),
        "mpq": replace(choice.output_p, fingers=int(round(choice.output_p.fingers * IREPLICA / IQ)),
                       role="replica of the output pmos"),
        "mnq": replace(unit_n, role="output pmos replica sink"),
    }
    for side, stage in ((1, "input"), (2, "feedback")):
        devices[f"mpt{side}"] = replace(unit_p, fingers=TAIL_UNITS, role=f"{stage} pmos tail")
        devices[f"mnt{side}"] = replace(unit_n, fingers=N_TAIL_UNITS, role=f"{stage} nmos tail")
        devices[f"mnu{side}"] = replace(unit_n, l=TRIM_L, fingers=TRIM_FINGERS, role=f"{stage} nmos tail, trim")
    for name, stage in (("1", "input"), ("2", "input"), ("3", "feedback"), ("4", "feedback")):
        devices[f"mp{name}"] = replace(choice.input_p, role=f"{stage} pair pmos")
        devices[f"mn{name}"] = replace(choice.input_n, role=f"{stage} pair nmos")
    float_units = int(round(ITAIL / 2 / IREPLICA))
    for name in ("13", "14"):
        devices[f"mp{name}"] = replace(choice.output_p, role="output pmos")
        devices[f"mn{name}"] = replace(choice.output_n, role="output nmos")
    for name in ("11", "12"):
        devices[f"mp{name}"] = replace(choice.floating_p, role="class-AB floating pmos")
        devices[f"mn{name}"] = Device(N, FINGER, 2.0, float_units, role="class-AB floating nmos")
    ratio = int(round(IQ / IREPLICA))
    devices["mnr1"] = replace(choice.output_n, series=choice.output_n.series * ratio,
                              role="replica of the output nmos")
    devices["mnr2"] = Device(N, FINGER, 2.0, 1, role="replica of the floating nmos")
    pair = Device(P, RFB_W, RFB_L, role="pseudo-resistor")
    for name in ("mrp1", "mrp2", "mrn1", "mrn2"):
        devices[name] = replace(pair, role="feedback pseudo-resistor")
    for name in ("mcp1", "mcp2", "mcn1", "mcn2"):
        devices[name] = replace(pair, role="cmfb sense pseudo-resistor")
    for name in ("mqp1", "mqp2", "mqn1", "mqn2"):
        devices[name] = replace(pair, role="output gate pseudo-resistor")
    for name in ("msp", "msn"):
        devices[name] = Device(P, RFB_W, SWITCH_L, role="reset switch")
    devices["mso"] = Device(N, RFB_W, SWITCH_L, role="reset switch between the outputs")
    # at vgs = 0, which an output at vdd gives them, a 0.42/0.15 um switch leaks 1.1 nA at fs, 60 C, 1.98 V
    # and charges cms; one of the pseudo-resistors' length leaks 29 fA (signoff/studies/well_copies.toml)
    for name in ("mscp", "mscn"):
        devices[name] = Device(P, RFB_W, RFB_L, role="reset switch across the cmfb sense pair")
    for name in ("msqp", "msqn"):
        devices[name] = Device(P, RFB_W, SWITCH_L, role="output gate preset switch")
    devices["mncy"] = replace(unit_n, role="cmfb reference-side copy for the conditional limit")
    devices["mpcr"] = replace(unit_p, role="cmfb conditional limit diode")
    devices["mpcy"] = replace(unit_p, fingers=CONDITIONAL_RATIO, role="cmfb conditional limit of the pmos mirror")
    devices["mncw"] = replace(unit_n, fingers=CONDITIONAL_RATIO, role="cmfb conditional limit of the nmos mirror")
    devices["mscy"] = Device(P, RFB_W, RFB_L, role="rst bypass of the pmos mirror's limit")
    devices["mscw"] = Device(N, RFB_W, RFB_L, role="rst bypass of the nmos mirror's limit")
    for side in ("p", "n"):
        devices[f"mnwt{side}"] = replace(WELL_TAIL, role="well follower tail")
        devices[f"mnw1{side}"] = replace(WELL_PAIR, role="well follower pair, output side")
        devices[f"mnw2{side}"] = replace(WELL_PAIR, role="well follower pair, well side")
        devices[f"mnwf{side}"] = replace(WELL_FLOOR, role="well follower floor from vcm")
        devices[f"mnwo{side}"] = replace(WELL_FLOOR, role="well follower floor from the other side's well")
        devices[f"mpw1{side}"] = replace(WELL_LOAD, role="well follower mirror diode")
        devices[f"mpw2{side}"] = replace(WELL_LOAD, role="well follower mirror output")
    for name, signal in (("mpi", "rst"), ("mpiq", "rstq")):
        devices[name] = Device(P, RFB_W, SWITCH_L, role=f"{signal} inverter")
        devices[name.replace("mp", "mn")] = Device(N, RFB_W, SWITCH_L, role=f"{signal} inverter")
    return devices


def _bias_point(models, design, vdd):
    """Reference diode, its cascode, and the pmos bias diode fed by the cascoded mirror.

    Returns the reference's gate voltage, the pmos bias diode's VSG and the nodes of the chain.
    """
    mnb, mnbk, mnb2, mnb2k = (design.device(name) for name in ("mnb", "mnbk", "mnb2", "mnb2k"))
    vb = 0.45
    for _ in range(3):
        vb = models.vgs(mnb, IREF, vb)
    top = vb + 0.4
    for _ in range(3):
        top = vb + models.vgs(mnbk, IREF, top - vb, vb)
    vsg, cascode = 0.7, vb
    for _ in range(4):
        current = models.current(mnb2, vb, cascode)
        cascode = top - models.vgs(mnb2k, current, vdd - vsg - cascode, cascode)
        vsg = models.vgs(design.device("mpb"), current, vsg)
    return vb, vsg, {"ibias": top, "nb": vb, "nbk": cascode}


def _level(models, design, vdd, vb, vsg_b):
    """vcm and abp: a replica of the input nmos on a replica of its tail, whose VDS is the diode's
    gate voltage less the follower's."""
    vx, vt, vcm = 0.6, 0.2, 0.7
    for _ in range(6):
        current = models.current(design.device("mpva"), vsg_b, vdd - vx)
        vx = models.vgs(design.device("mnva"), current, vx)
        replica = models.current(design.device("mpv"), vsg_b, vdd - vcm)
        follower = models.current(design.device("mnvt"), vb, vt) - 2 * replica
        if follower <= 0:
            raise SizingError(f"corner {models.corner.name}: the replica tail sinks less than the two replicas "
                              "of the input nmos carry, so the level follower is off")
        vt = vx - models.vgs(design.device("mnvb"), follower, vdd - vt, vt)
        vcm = vt + models.vgs(design.device("mnv"), replica, vcm - vt, vt)
    return {"vx": vx, "vt": vt, "vcm": vcm, "abp": vcm}


def _replicas(models, design, vdd, vb, vsg_b):
    """Floating nmos gate from the monticelli replica, and the level rq of the output pmos gates."""
    abn = 1.2
    for _ in range(4):
        current = models.current(design.device("mprs"), vsg_b, vdd - abn)
        outer = models.vgs(design.device("mnr1"), current, 0.6)
        outer = models.vgs(design.device("mnr1"), current, outer)
        inner = models.vgs(design.device("mnr2"), current, 0.6, outer)
        inner = models.vgs(design.device("mnr2"), current, inner, outer)
        abn = outer + inner
    rq = vdd - 0.8
    for _ in range(4):
        current = models.current(design.device("mnq"), vb, rq)
        rq = vdd - models.vgs(design.device("mpq"), current, vdd - rq)
    return {"abn": abn, "rn": outer, "rq": rq}


def _p_side(models, design, tail, pair, gate, vdd, vsg_b, a):
    """Tail current, source node and VSG of one pmos pair, with body effect from its well on vdd."""
    source = gate + 0.5
    for _ in range(5):
        current = models.current(design.device(tail), vsg_b, vdd - source)
        vsg = models.vgs(design.device(pair), current / 2, source - a, vdd - source)
        source = gate + vsg
    return current, source


def _n_side(models, design, tail, trim, pair, gate, vb, b):
    source = gate - 0.5
    current = 0.0
    for _ in range(4):
        low = max(source, 0.0)
        current = models.current(design.device(tail), vb, low) + models.current(design.device(trim), vb, low)
        vgs = models.vgs(design.device(pair), current / 2, b - low, low)
        source = gate - vgs
    return current, source


def _cmfb(models, design, vdd, vsg_b, vcm):
    """The cmfb pair's common source, each finger's current and the mirror diodes' gate voltage, with both
    inputs at vcm."""
    finger = design.device("mpc2")
    spc = vcm + 0.4
    for _ in range(5):
        tail = models.current(design.device("mptc"), vsg_b, vdd - spc)
        each = tail / 2 / CMFB_SIDE
        spc = vcm + models.vgs(replace(finger, fingers=1), each, spc, vdd - spc)
    mirrored = each * CMFB_MIRROR
    cns = models.vgs(design.device("mncs"), mirrored, 0.4)
    cns = models.vgs(design.device("mncs"), mirrored, cns)
    cnr = cns
    return {"spc": spc, "tail": tail, "finger": each, "cns": cns, "cnr": cnr,
            "proportional": each * CMFB_PROPORTIONAL}


def _limited(models, design, vdd, gates, vk):
    """Currents of the two mirror outputs on vk with their conditional limits, and each limit's VDS.

    gates holds cns, cnr, cpd and cpr. A limit device carries less than it could, so it sits at a small
    VDS that the tables do not reach; its current there follows the weak-inversion law
    I = Isat (1 - exp(-VDS / UT)), and the mirror output above it sees that VDS as source degeneration."""
    thermal = models.corner.thermal
    top, bottom = design.device("mpcy"), design.device("mncw")
    ceiling = models.current(top, vdd - gates["cpr"], 0.3)
    floor = models.current(bottom, gates["cns"], 0.3)

    def source(drop):
        return models.current(design.device("mpcx"), vdd - drop - gates["cpd"], vdd - drop - vk, drop)

    def sink(drop):
        return models.current(design.device("mncm"), gates["cnr"] - drop, vk - drop, drop)

    up = _solve(lambda d: source(d) - ceiling * (1 - math.exp(-d / thermal)), 1e-7, 0.3, "the pmos limit's VDS")
    down = _solve(lambda d: sink(d) - floor * (1 - math.exp(-d / thermal)), 1e-7, 0.3, "the nmos limit's VDS")
    return source(up), sink(down), up, down


def _mirror_gates(models, design, vdd, sense, reference):
    """Gate voltages of the integrator's mirrors for the two taps' currents."""
    cns = models.vgs(design.device("mncs"), sense, 0.4)
    cns = models.vgs(design.device("mncs"), sense, cns)
    cnr = models.vgs(design.device("mncr"), reference, 0.4)
    cnr = models.vgs(design.device("mncr"), reference, cnr)
    gates = {"cns": cns, "cnr": cnr}
    for name, diode, gate in (("cpd", "mpcd", "mncx"), ("cpr", "mpcr", "mncy")):
        level = vdd - 0.5
        for _ in range(3):
            current = models.current(design.device(gate), gates["cns" if gate == "mncx" else "cnr"], level)
            level = vdd - models.vgs(design.device(diode), current, vdd - level)
        gates[name] = level
    return gates


def _integrator(models, design, vdd, cmfb, vk):
    """Current that the pmos mirror puts into vk less what the nmos mirror takes, with the pair balanced,
    the mirror gates and the limits' VDS."""
    tap = cmfb["finger"] * CMFB_MIRROR
    gates = _mirror_gates(models, design, vdd, tap, tap)
    source, taken, up, down = _limited(models, design, vdd, gates, vk)
    return source - taken, gates, up, down


def limit_gain(models, design, vdd, cmfb, vk, step=0.02):
    """The integrator's gain for a small steering of the pair, with the limits over without them."""
    tap = cmfb["finger"] * CMFB_MIRROR

    def net(share, limited):
        gates = _mirror_gates(models, design, vdd, tap * (1 + share), tap * (1 - share))
        if limited:
            source, taken, _, _ = _limited(models, design, vdd, gates, vk)
        else:
            source = models.current(design.device("mpcx"), vdd - gates["cpd"], vdd - vk)
            taken = models.current(design.device("mncm"), gates["cnr"], vk)
        return source - taken

    return (net(step, True) - net(-step, True)) / (net(step, False) - net(-step, False))


def _well_follower(models, design, vdd, vb, out):
    """Tail current, tail node and mirror node of one well follower whose output sits at out.

    At balance each floor device carries 1/80 of the output side's pair device's current, so the well
    side's pair device carries 1/40 more than it and sits that much higher."""
    pair, load = design.device("mnw1p"), design.device("mpw1p")
    strong, weak = WELL_PAIR.width / WELL_PAIR.l, WELL_FLOOR.width / WELL_FLOOR.l
    share = strong / (strong + 2 * weak)
    sw, dw = 0.3, vdd - 0.4
    for _ in range(5):
        tail = models.current(design.device("mnwtp"), vb, sw)
        dw = vdd - models.vgs(load, tail / 2, vdd - dw)
        sw = out - models.vgs(pair, tail / 2 * share, dw - sw, sw)
    return {"tail": tail, "sw": sw, "dw": dw, "share": share}


def _node_a(models, design, corner, half, abp, abn, b, top):
    """Node A, where the floating pmos carries what the floating nmos leaves of the half-stage current."""
    mp11, mn11 = design.device("mp11"), design.device("mn11")

    def excess(node_a):
        across = node_a - b
        return models.current(mp11, node_a - abp, across) + models.current(mn11, abn - b, across, b) - half

    low, high = b + 0.01, max(top, b + 0.02)
    if excess(low) > 0:
        raise SizingError(f"corner {corner.name}: the floating nmos alone carries more than the half-stage "
                          f"current of {half * 1e9:.0f} nA, so node A has no level")
    if excess(high) < 0:
        raise SizingError(f"corner {corner.name}: the floating pair cannot carry the half-stage current of "
                          f"{half * 1e9:.0f} nA below the pmos sources")
    return _solve(excess, low, high, f"node A at {corner.name}")


SETTLE_STEPS = 12
SETTLED = 1e-5


def operate(models, design, corner):
    """Node voltages and every device's bias at one corner, from the tables."""
    vdd = corner.vdd
    vb, vsg_b, chain = _bias_point(models, design, vdd)
    nodes = {"vbp": vdd - vsg_b, "vdd": vdd, **chain}
    nodes.update(_level(models, design, vdd, vb, vsg_b))
    nodes.update(_replicas(models, design, vdd, vb, vsg_b))
    vcm, abp, abn, rq = nodes["vcm"], nodes["abp"], nodes["abn"], nodes["rq"]
    out = vcm
    a, b = vcm + 0.3, 0.55
    # the cmfb pair sits at vcm on both inputs, so its bias does not move while the stage settles
    cmfb = _cmfb(models, design, vdd, vsg_b, vcm)
    front = models.small(replace(design.device("mpc2"), fingers=1), cmfb["spc"] - vcm, cmfb["spc"],
                         vdd - cmfb["spc"])["gm"] * CMFB_MIRROR / CMFB_DIVISION
    previous = None
    for step in range(SETTLE_STEPS):
        in_p, spi = _p_side(models, design, "mpt1", "mp1", vcm, vdd, vsg_b, a)
        fb_p, spf = _p_side(models, design, "mpt2", "mp3", out, vdd, vsg_b, a)
        pushed = in_p + fb_p
        in_n, sni = _n_side(models, design, "mnt1", "mnu1", "mn1", vcm, vb, b)
        fb_n, snf = _n_side(models, design, "mnt2", "mnu2", "mn3", out, vb, b)
        # each node B takes half of both pmos pairs' current and the proportional fingers' current; its
        # nmos pair devices and its correction sink carry it away
        correction = pushed / 2 + cmfb["proportional"] - (in_n + fb_n) / 2
        if correction <= 0:
            raise SizingError(f"corner {corner.name}: the nmos tails sink more than the pmos tails and the cmfb's "
                              "proportional path push, so the correction sinks have nothing to carry")
        vk = models.vgs(design.device("mnk1"), correction, b)
        # the integrator settles where its mirrors balance on vk; the current they leave over at a balanced
        # pair moves the sensed common mode by that current over the integrator's transconductance
        excess, gates, up, down = _integrator(models, design, vdd, cmfb, vk)
        cpd = gates["cpd"]
        out = vcm + excess / front

        # the output pmos carries what its gate level rq gives it, and the nmos matches it through b
        quiescent = models.current(design.device("mp13"), vdd - rq, vdd - out)
        b = models.vgs(design.device("mn13"), quiescent, out)
        a = _node_a(models, design, corner, pushed / 2, abp, abn, b, min(spi, spf) - 0.01)
        state = (out, a, b, spi, spf, sni, snf)
        if previous is not None and max(abs(x - y) for x, y in zip(state, previous)) < SETTLED:
            break
        previous = state
    else:
        raise SizingError(f"corner {corner.name}: the operating point did not settle in {SETTLE_STEPS} steps")

    spc, cns, cnr = cmfb["spc"], cmfb["cns"], cmfb["cnr"]
    cpr = gates["cpr"]
    follower = _well_follower(models, design, vdd, vb, out)
    sw, dw = follower["sw"], follower["dw"]
    nodes.update({"spi": spi, "spf": spf, "sni": sni, "snf": snf, "a": a, "b": b, "out": out,
                  "spc": spc, "cns": cns, "cnr": cnr, "cpd": cpd, "vk": vk, "qp": rq,
                  "xk": vdd - up, "yk": down, "cpr": cpr, "wp": out, "swp": sw, "dwp": dw})
    vx, vt = nodes["vx"], nodes["vt"]
    # source-referred magnitudes: vgs, vds, vsb
    bias = {
        "mnb": (vb, vb, 0), "mnbk": (nodes["ibias"] - vb, nodes["ibias"] - vb, vb),
        "mnb2": (vb, nodes["nbk"], 0), "mnb2k": (nodes["ibias"] - nodes["nbk"], nodes["vbp"] - nodes["nbk"], nodes["nbk"]),
        "mpb": (vsg_b, vsg_b, 0),
        "mpva": (vsg_b, vdd - vx, 0), "mnva": (vx, vx, 0), "mnvb": (vx - vt, vdd - vt, vt),
        "mnvt": (vb, vt, 0), "mpv": (vsg_b, vdd - vcm, 0), "mnv": (vcm - vt, vcm - vt, vt),
        "mpa": (vsg_b, vdd - abp, 0), "mna": (abp - vt, abp - vt, vt),
        "mpt1": (vsg_b, vdd - spi, 0), "mpt2": (vsg_b, vdd - spf, 0),
        "mp1": (spi - vcm, spi - a, vdd - spi), "mp2": (spi - vcm, spi - a, vdd - spi),
        "mp3": (spf - out, spf - a, vdd - spf), "mp4": (spf - out, spf - a, vdd - spf),
        "mn1": (vcm - sni, b - sni, sni), "mn2": (vcm - sni, b - sni, sni),
        "mn3": (out - snf, b - snf, snf), "mn4": (out - snf, b - snf, snf),
        "mnt1": (vb, sni, 0), "mnt2": (vb, snf, 0), "mnu1": (vb, sni, 0), "mnu2": (vb, snf, 0),
        "mp11": (a - abp, a - b, 0), "mp12": (a - abp, a - b, 0),
        "mn11": (abn - b, a - b, b), "mn12": (abn - b, a - b, b),
        "mnr1": (nodes["rn"], nodes["rn"], 0), "mnr2": (abn - nodes["rn"], abn - nodes["rn"], nodes["rn"]),
        "mprs": (vsg_b, vdd - abn, 0),
        "mpq": (vdd - rq, vdd - rq, 0), "mnq": (vb, rq, 0),
        "mp13": (vdd - rq, vdd - out, 0), "mp14": (vdd - rq, vdd - out, 0),
        "mn13": (b, out, 0), "mn14": (b, out, 0),
        "mptc": (vsg_b, vdd - spc, 0), "mpc1": (spc - out, spc, vdd - spc),
        "mpc1m": (spc - out, spc - cns, vdd - spc), "mpc2": (spc - vcm, spc, vdd - spc),
        "mpc2m": (spc - vcm, spc - cnr, vdd - spc), "mpcb1": (spc - vcm, spc - b, vdd - spc),
        "mpcb2": (spc - vcm, spc - b, vdd - spc), "mncs": (cns, cns, 0), "mncx": (cns, cpd, 0),
        "mpcd": (vdd - cpd, vdd - cpd, 0), "mpcx": (vdd - up - cpd, vdd - up - vk, up),
        "mncr": (cnr, cnr, 0), "mncm": (cnr - down, vk - down, down), "mnk1": (vk, b, 0), "mnk2": (vk, b, 0),
        "mncy": (cnr, cpr, 0), "mpcr": (vdd - cpr, vdd - cpr, 0),
    }
    # the floor devices carry 1/80 of a pair device each and are left out
    for side in ("p", "n"):
        bias.update({f"mnwt{side}": (vb, sw, 0), f"mnw1{side}": (out - sw, dw - sw, sw),
                     f"mnw2{side}": (out - sw, out - sw, sw), f"mpw1{side}": (vdd - dw, vdd - dw, 0),
                     f"mpw2{side}": (vdd - dw, vdd - out, 0)})
    devices = {}
    for name, (vgs, vds, vsb) in bias.items():
        terms = models.small(design.device(name), vgs, vds, vsb)
        devices[name] = dict(terms, vgs=vgs, vds=vds, vsb=vsb)
    return {"nodes": nodes, "devices": devices, "quiescent": quiescent,
            "limit_gain": limit_gain(models, design, vdd, cmfb, vk)}


# the five conditions of the stack, each with the devices whose VDS it is
CONDITIONS = (
    ("pmos tail", ("mpt1", "mpt2")),
    ("input pmos", ("mp1", "mp3")),
    ("floating pair", ("mp11",)),
    ("input nmos", ("mn1", "mn3")),
    ("nmos tail", ("mnt1", "mnt2")),
)

# the feedback pair's gates sit at the output common mode, which the cmfb's offset moves either way:
# each entry is a device and the sign of its VDS change when that level rises
SHIFTED = (
    ("feedback pmos tail, output common mode high", "mpt2", -1),
    ("feedback pmos, output common mode low", "mp3", -1),
    ("feedback nmos, output common mode high", "mn3", -1),
    ("feedback nmos tail, output common mode low", "mnt2", -1),
)

# devices outside the stack that must also keep their VDS, diodes excepted
OTHERS = ("mnb2", "mnb2k", "mprs", "mpva", "mnvb", "mnvt", "mpv", "mpa", "mnq", "mp13", "mn13", "mptc", "mpc1m",
          "mpc2m", "mpcb1", "mncx", "mpcx", "mncm", "mnk1", "mnwtp")


def margins(point, corner, offset=CMFB_OFFSET):
    """Least VDS of each condition and of each other device, in volts."""
    devices = point["devices"]
    found = {}
    for name, members in CONDITIONS:
        found[name] = min(devices[member]["vds"] for member in members)
    for name, member, sign in SHIFTED:
        found[name] = devices[member]["vds"] + sign * offset
    for name in OTHERS:
        found[name] = devices[name]["vds"]
    return found


def check_headroom(table, floor=HEADROOM):
    """Refuse a sizing with a VDS under the floor; table maps corner name to its margins."""
    worst = None
    for corner, values in table.items():
        for name, margin in values.items():
            if worst is None or margin < worst[2]:
                worst = (corner, name, margin)
    if worst is None:
        raise SizingError("no headroom margins to check")
    corner, name, margin = worst
    if margin < floor:
        raise SizingError(f"headroom: {name} keeps {margin:.3f} V at {corner}, {(floor - margin) * 1000:.1f} mV "
                          f"under {floor:g} V")
    return worst


def mim_unit():
    """Capacitance of one unit cap_mim_m3_1, from the kit's nominal area and edge parameters."""
    path = kit.kit_root() / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    if not path.is_file():
        raise SizingError(f"the kit's capacitor parameters are missing: {path}")
    values = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0] == ".param" and words[1] in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            text = words[3].strip("{}").split("+")[0]
            try:
                values[words[1]] = float(text)
            except ValueError:
                raise SizingError(f"{path}: cannot read {words[1]} from {line!r}") from None
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise SizingError(f"{path} does not give sw_cap_mim_ca and sw_cap_mim_dw")
    side = MIM_UNIT + values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * side * side


def kit_mismatch(model):
    """Threshold mismatch coefficient of one device model (V um), from the kit's global model parameters."""
    path = kit.kit_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise SizingError(f"the kit's global model parameters are missing: {path}")
    name = f"sw_mm_vth0_sky130_fd_pr__{model}"
    for line in path.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0] == "+" and words[1] == name and words[2] == "=":
            try:
                return float(words[3])
            except ValueError:
                raise SizingError(f"{path}: cannot read {name} from {line!r}") from None
    raise SizingError(f"{path} does not give {name}")


def pair_mismatch(device):
    """Standard deviation of the threshold difference of two such devices, V; every finger and unit has its own."""
    return math.sqrt(2) * kit_mismatch(device.model) / math.sqrt(device.w * device.l * device.fingers * device.series)


def rfb_conductance(corner, folder):
    """Conductance on one feedback node: the pair and the junction of the reset switch beside it.

    The switch's diffusion on the feedback node is the pair's, in the same well, so it counts as a
    second pair; that is an upper bound, because its channel is off.
    """
    try:
        pair = lookup.pseudo_resistor(P, RFB_WELL, RFB_W, corner.process, corner.temp, folder)
    except TableError as error:
        raise SizingError(f"corner {corner.name}: {error}") from None
    return 2 / pair["r_ohm"]


FREQUENCIES = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 301)


def _integrate(psd):
    return math.sqrt(np.trapezoid(psd, FREQUENCIES))


def noise_terms(point, conductance, ct, corner, quarter=None):
    """Input-referred noise densities squared over the band: input pair, feedback pair, Rfb."""
    devices = point["devices"]
    gm_in = devices["mp1"]["gm"] + devices["mn1"]["gm"]
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    p_in = quarter if quarter is not None else devices["mp1"]

    def pair(p, n):
        return 2 * (p["gm"] ** 2 * gate_noise(p, FREQUENCIES) + n["gm"] ** 2 * gate_noise(n, FREQUENCIES)) / gm_in ** 2

    # each node B takes the noise of its correction sink and of its proportional fingers
    sink, fingers = devices["mnk1"], devices["mpcb1"]
    cmfb = 2 * (sink["gm"] ** 2 * gate_noise(sink, FREQUENCIES)
                + fingers["gm"] ** 2 * gate_noise(fingers, FREQUENCIES)) / gm_in ** 2
    return {"gm_in": pair(p_in, devices["mn1"]), "gm_fb": pair(devices["mp3"], devices["mn3"]),
            "rfb": 2 * kt4 * conductance / (2 * math.pi * FREQUENCIES * ct) ** 2, "cmfb": cmfb}


def flicker_corner(point):
    """Frequency at which the input pair's flicker noise equals its white noise."""
    devices = point["devices"]
    p, n = devices["mp1"], devices["mn1"]

    def excess(log_f):
        f = 10 ** log_f
        flicker = p["gm"] ** 2 * p["flicker"] / f ** p["slope"] + n["gm"] ** 2 * n["flicker"] / f ** n["slope"]
        return flicker - (p["gm"] ** 2 * p["white"] + n["gm"] ** 2 * n["white"])

    return 10 ** _solve(excess, -3, 6, "the flicker corner")


def gate_share(point, caps, unit):
    """Share of node A's signal that Cq passes to the output pmos gate, against Cv and the gate."""
    cq, cv = caps["cqp"] * unit, caps["cvp"] * unit
    return cq / (cq + cv + point["devices"]["mp13"]["cgg"])


# gate-drain capacitance of the output pmos in saturation, F per um of width: 0.36 fF for one 5/4 um
# pfet_01v8 finger in an ngspice ac run at tt, 37 C (tests/test_output_stage.py repeats it). The
# tables hold the total gate capacitance only, and this small capacitance, multiplied by the output
# stage's gain, is the larger part of the gate's load below the output pole.
GATE_DRAIN_F_PER_UM = 7.2e-17


def miller_share(point, caps, unit, width=None):
    """Share of node A's signal on the output pmos gate below the output pole, where the output swings
    by the stage's gain against the gate and the gate-drain capacitance draws that much more current."""
    devices = point["devices"]
    cq, cv = caps["cqp"] * unit, caps["cvp"] * unit
    width = OUTPUT_P.w * OUTPUT_P.fingers if width is None else width
    gate, cgd = devices["mp13"]["cgg"], GATE_DRAIN_F_PER_UM * width
    g_out = devices["mp13"]["gds"] + devices["mn13"]["gds"]
    share = cq / (cq + cv + gate)
    for _ in range(40):
        swing = (devices["mn13"]["gm"] / share + devices["mp13"]["gm"]) / g_out
        share = cq / (cq + cv + gate + cgd * (1 + swing))
    return share


def response(point, caps, unit):
    """Loop and closed-loop figures of one corner from a two-pole model with the Miller zero."""
    devices = point["devices"]
    cfb, cd, cc = caps["cfbp"] * unit, (caps["cdp"] + caps["cdn"]) * unit, caps["ccp"] * unit
    gm_in = devices["mp1"]["gm"] + devices["mn1"]["gm"]
    gm_fb = devices["mp3"]["gm"] + devices["mn3"]["gm"]
    g1 = sum(devices[name]["gds"] for name in ("mp1", "mp4", "mn1", "mn4", "mnk1", "mpcb1"))
    # above the quasi-floating gate's corner the output pmos follows node A through Cq
    share = gate_share(point, caps, unit)
    gm_out = devices["mp13"]["gm"] * share + devices["mn13"]["gm"]
    g_out = devices["mp13"]["gds"] + devices["mn13"]["gds"]
    # below the output pole the gate passes less of node A (miller_share), which sets the dc gain
    low_share = miller_share(point, caps, unit)
    cp = devices["mp3"]["cgg"] + devices["mn3"]["cgg"]
    ct = cfb + 2 * cd + cp
    beta = cfb / ct
    # the floating pair's gates are held, so its channels load the first-stage node too
    cq = caps["cqp"] * unit
    c_gate = caps["cvp"] * unit + devices["mp13"]["cgg"]
    c_node = sum(devices[name]["cgg"] for name in ("mn13", "mp11", "mn11")) + cq * c_gate / (cq + c_gate)
    # the output also carries the gate of its well follower's pair device
    c_load = LOAD + caps["cmp"] * unit + cfb * (ct - cfb) / ct + devices["mnw1p"]["cgg"]
    second = (devices["mp13"]["gm"] * low_share + devices["mn13"]["gm"]) / g_out
    dominant = g1 / (2 * math.pi * cc * (1 + second))
    pole = gm_out * cc / (2 * math.pi * (c_node * c_load + cc * (c_node + c_load)))
    zero = gm_out / (2 * math.pi * cc)

    def loop(f):
        s = 1j * f
        return beta * gm_fb / g1 * second * (1 - s / zero) / ((1 + s / dominant) * (1 + s / pole))

    def closed(f):
        t = loop(f)
        return gm_in / gm_fb / beta * t / (1 + t)

    grid = np.logspace(-1, 7, 1601)
    magnitude = np.abs(closed(grid))
    reference = abs(closed(20.0))
    above = np.nonzero((grid > 20) & (magnitude < reference / math.sqrt(2)))[0]
    if not len(above):
        raise SizingError("the closed loop has no upper -3 dB frequency below 10 MHz")
    bandwidth = float(grid[above[0]])
    loop_magnitude = np.abs(loop(grid))
    crossing = np.nonzero(loop_magnitude < 1)[0]
    if not len(crossing):
        raise SizingError("the loop gain does not cross unity below 10 MHz")
    unity = float(grid[crossing[0]])
    margin = 180 + math.degrees(np.angle(loop(unity)))
    return {"gm_in": gm_in, "gm_fb": gm_fb, "cp": cp, "ct": ct, "beta": beta, "g1": g1, "gm_out": gm_out,
            "c_node": c_node, "share": share, "low_share": low_share,
            "open_loop_db": 20 * math.log10(abs(loop(20.0)) / beta * gm_in / gm_fb),
            "loop_db": 20 * math.log10(abs(loop(20.0))), "gain_db": 20 * math.log10(reference),
            "bw_hz": bandwidth, "unity_hz": unity, "pm_deg": margin, "pole_hz": pole, "zero_hz": zero,
            "dominant_hz": dominant, "second": second}


def cm_response(point, caps, unit, figures, conductance=0.0):
    """Crossing and margin of the common-mode loop, and its dc ratio to the positive loop through Rfb.

    A common-mode error e at the sense node drives each node B with G_P e through the proportional fingers
    and, through the integrator on vk, with gm_k front e / (s C_k) from the correction sink; half of the
    integrator's current passes two mirrors and half one. The sense capacitors divide the output common
    mode onto the sense node against the sense fingers' gates. Current into node B reaches the output
    through the first stage and the output stage of the differential loop's two-pole model. The feedback
    pair's tails turn the feedback nodes' common mode into current out of the first stage, a positive loop.
    The feedback nodes follow the output's common mode through Rfb (conductance, S) and Cfb against the
    feedback pair's gates, so the positive loop is whole at dc and weak above the Rfb corner. The loop gain
    is read as the ac bench reads it, from the response H to the reference vocm and H0 = H at 1 Hz, as
    (H / H0) / (1 - H / H0).
    """
    devices = point["devices"]
    proportional = devices["mpcb1"]["gm"] / 2
    front = devices["mpc2m"]["gm"] / CMFB_DIVISION * point["limit_gain"]
    sink = devices["mnk1"]
    c_k = caps["ck"] * unit + 2 * sink["cgg"]
    g_k = devices["mpcx"]["gds"] + devices["mncm"]["gds"]
    sense = 2 * caps["cmp"] * unit
    divider = sense / (sense + devices["mpc1"]["cgg"] + devices["mpc1m"]["cgg"])
    poles = [devices[d]["gm"] / (2 * math.pi * (devices[d]["cgg"] + devices[o]["cgg"]))
             for d, o in (("mncs", "mncx"), ("mpcd", "mpcx"), ("mncr", "mncm"))]
    positive = (devices["mpt2"]["gds"] + devices["mnt2"]["gds"] + devices["mnu2"]["gds"]) / 2
    dominant, pole, zero = figures["dominant_hz"], figures["pole_hz"], figures["zero_hz"]
    c_fb = caps["cfbp"] * unit

    def follow(f):
        s = 1j * f
        integrator = sink["gm"] * front / (2j * math.pi * f * c_k + g_k)
        integrator *= 0.5 / ((1 + s / poles[0]) * (1 + s / poles[1])) + 0.5 / (1 + s / poles[2])
        gain = proportional + integrator
        plant = figures["second"] / figures["g1"] * (1 - s / zero) / ((1 + s / dominant) * (1 + s / pole))
        follows = (conductance + 2j * math.pi * f * c_fb) / (conductance + 2j * math.pi * f * (c_fb + figures["cp"]))
        return plant * gain / (1 + plant * (divider * gain - positive * follows))

    low = follow(1.0)

    def loop(f):
        relative = follow(f) / low
        return relative / (1 - relative)

    grid = np.logspace(0.5, 7, 2601)
    magnitude = np.abs(loop(grid))
    above = np.nonzero(magnitude >= 1)[0]
    if not len(above) or above[-1] == len(grid) - 1:
        raise SizingError("the common-mode loop gain does not cross unity between 1 Hz and 10 MHz")
    crossing = float(grid[above[-1]])
    phase = math.degrees(np.angle(loop(crossing)))
    dc = sink["gm"] * front / g_k
    return {"cm_unity_hz": crossing, "cm_pm_deg": 180 + phase if phase < 0 else phase - 180,
            "cm_proportional_s": proportional, "cm_integrator_s": front, "cm_divider": divider,
            "cm_zero_hz": sink["gm"] * front / (2 * math.pi * c_k * proportional),
            "cm_dc_ratio": dc / positive if positive > 0 else math.inf}


def _sink_sigma(point, design):
    """Standard deviation of one correction sink's working current over mismatch, A: each node B takes
    half of both pmos tails and gives half of both nmos tails, each tail against its bias diode."""
    devices = point["devices"]
    terms = []
    for tail, diode in (("mpt1", "mpb"), ("mpt2", "mpb"), ("mnt1", "mnb"), ("mnt2", "mnb")):
        device, reference = design.device(tail), design.device(diode)
        threshold = kit_mismatch(device.model) * math.sqrt(1 / device.area + 1 / reference.area)
        terms.append(devices[tail]["gm"] * threshold / 2)
    sink = design.device("mnk1")
    terms.append(devices["mnk1"]["gm"] * pair_mismatch(sink))
    return math.sqrt(sum(term * term for term in terms))


def large_signal(models, design, point, caps, unit):
    """The common-mode loop held RAIL_ERROR_V from vocm with rst low, as after an overload.

    Fully steered, the pair's far side carries only a leak. The mirror on the near side is limited to
    CONDITIONAL_RATIO times the far side's copy, and the far side's mirror passes its leak, so vk moves
    at (CONDITIONAL_RATIO - 1) leak / CMFB_DIVISION instead of the near side's whole tap. Over HOLD_S
    that moves the correction sink, at three sigma above its working current, against the proportional
    fingers' swing at three sigma below theirs. The starved mirrors carry at least their off-current at
    VGS = 0, from the tables; junction leakage is not counted. Returns the margin (A), the longest hold before the
    sinks' change reaches the proportional swing (s), and the same hold without the limit."""
    devices, nodes = point["devices"], point["nodes"]
    vdd = models.corner.vdd
    spc = nodes["spc"]
    finger = replace(design.device("mpc2"), fingers=1)
    tail = devices["mptc"]["id"]
    near_vsg = models.vgs(replace(finger, fingers=CMFB_SIDE), tail, spc - nodes["cns"], vdd - spc)
    threshold = pair_mismatch(replace(finger, fingers=CMFB_MIRROR))
    far = models.current(replace(finger, fingers=CMFB_MIRROR),
                         near_vsg - RAIL_ERROR_V + MISMATCH_SIGMAS * threshold, spc - nodes["cnr"], vdd - spc)
    near = tail / CMFB_SIDE * CMFB_MIRROR
    # the far side's mirror outputs and its copy for the limit sit at VGS near 0, where each carries at
    # least its own off-current, which at tt outweighs the far tap's share tenfold
    off = models.current(design.device("mncm"), 0.0, 0.9)
    starved = max(far / CMFB_DIVISION, off)
    limited = (CONDITIONAL_RATIO - 1) * starved if CONDITIONAL_RATIO * starved < near / CMFB_DIVISION else \
        near / CMFB_DIVISION - starved
    unlimited = near / CMFB_DIVISION - starved
    sink = devices["mnk1"]
    c_k = caps["ck"] * unit + 2 * sink["cgg"]
    slope = sink["gm"] / sink["id"]
    working = sink["id"] + MISMATCH_SIGMAS * _sink_sigma(point, design)
    proportional = devices["mpcb1"]
    spread = kit_mismatch(finger.model) * math.sqrt(1 / design.device("mpcb1").area + 1 / design.device("mpc2").area)
    swing = proportional["id"] * (1 - MISMATCH_SIGMAS * proportional["gm"] / proportional["id"] * spread)
    moved = limited * HOLD_S / c_k
    change = working * (math.exp(slope * moved) - 1)
    allowed = math.log(1 + swing / working) / slope
    return {"large_signal_margin_a": swing - change, "large_signal_hold_s": allowed * c_k / limited,
            "large_signal_hold_unlimited_s": allowed * c_k / unlimited, "large_signal_leak_a": limited,
            "large_signal_vk_drift_v": moved, "large_signal_swing_a": swing, "large_signal_sink_a": working}


def check_large_signal(table):
    """Refuse a sizing whose common-mode loop would hold a rail; table maps corner name to large_signal()."""
    worst = min(table, key=lambda name: table[name]["large_signal_margin_a"])
    margin = table[worst]["large_signal_margin_a"]
    if margin <= 0:
        raise SizingError(f"corner {worst}: held {RAIL_ERROR_V:g} V from vocm for {HOLD_S:g} s, the integrator's "
                          f"leak moves the correction sinks {-margin * 1e9:.2f} nA past the proportional path's "
                          "swing, so the common-mode loop would hold a rail")
    return worst, margin


def output_psrr_db(point, caps, unit, figures, gm_step, frequency=PSRR_FREQUENCY):
    """A bound on the PSRR that a threshold difference between the output pmos leaves, at one frequency.

    gm_step is the difference of the two devices' gm that the threshold difference makes. The
    supply moves both output pmos by the share of it that does not reach their gates, the gm
    difference turns that into a differential current at the outputs, and the loop refers it to
    the input as that current times the first-stage node's admittance over Gm_in and gm_out. The
    output nmos, which carry the pmos currents and so differ by as much, cancel most of that
    current, and the common-mode loop moves the gates with the supply; the bound leaves both out.
    """
    mp13 = point["devices"]["mp13"]
    to_supply = (caps["cvp"] * unit + mp13["cgg"]) / (caps["cqp"] * unit + caps["cvp"] * unit + mp13["cgg"])
    current = abs(gm_step) * (1 - to_supply)
    node = abs(complex(figures["g1"], 2 * math.pi * frequency * (figures["c_node"] + caps["ccp"] * unit)))
    referred = current * node / (figures["gm_in"] * figures["gm_out"])
    return -20 * math.log10(referred), to_supply


def gate_corner_hz(point, caps, unit, conductance):
    """High-pass corner of the quasi-floating gate: its pseudo-resistor and switch against Cq, Cv and the gate."""
    c_gate = (caps["cqp"] + caps["cvp"]) * unit + point["devices"]["mp13"]["cgg"]
    return conductance / (2 * math.pi * c_gate)


def tail_cmrr_db(point):
    """CMRR left by the tails' output conductance acting on the pair offset of the second review, case 2."""
    devices = point["devices"]
    gm_p, gm_n = devices["mp1"]["gm"], devices["mn1"]["gm"]
    pmos = devices["mpt1"]["gds"] / devices["mpt1"]["id"]
    nmos = (devices["mnt1"]["gds"] + devices["mnu1"]["gds"]) / (devices["mnt1"]["id"] + devices["mnu1"]["id"])
    error = PAIR_OFFSET * (pmos * gm_p + nmos * gm_n) / (gm_p + gm_n)
    return -20 * math.log10(error)


# branches that draw from vdd besides the output stage and the reference itself
SUPPLIED = ("mnb2", "mpt1", "mpt2", "mprs", "mptc", "mpcd", "mpcx", "mpva", "mpv", "mpa", "mnvb", "mnq", "mpcr",
            "mpw1p", "mpw2p", "mpw1n", "mpw2n")


def supply_current(point):
    devices = point["devices"]
    return IREF + sum(devices[name]["id"] for name in SUPPLIED) + 2 * point["quiescent"]


def nef(noise_uvrms, current, corner):
    thermal = corner.thermal
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    return noise_uvrms * 1e-6 * math.sqrt(2 * current / (math.pi * thermal * kt4 * (BAND[1] - BAND[0])))


# candidates of the search: (fingers, L) of 5 um fingers; nmos pair fingers are multiples of six so
# that one sixth of them is the vcm replica at the pair's current density
PAIR_P = ((8, 20.0), (12, 20.0), (16, 20.0), (24, 20.0), (8, 8.0), (12, 8.0), (16, 8.0), (24, 8.0))
PAIR_N = ((6, 20.0), (12, 20.0), (18, 20.0), (24, 20.0), (12, 8.0), (18, 8.0), (24, 8.0))
FLOATING_P = ((4, 1.0), (6, 1.0), (8, 1.0), (12, 1.0), (4, 2.0), (6, 2.0), (8, 2.0), (12, 2.0), (16, 2.0))
# the output nmos as one 5/20 finger or two in series, the output pmos as four 5/1 fingers
OUTPUT_N_SERIES = (1, 2)
OUTPUT_P = Device(P, FINGER, 1.0, 4)
# the level follower, deep in weak inversion, whose gate voltage sets the nmos tails' VDS
FOLLOWER = Device(N, FINGER, 1.0, 16)

# VDS beyond the floor that the search keeps for the model and table errors, V
HEADROOM_SPARE = 0.025


def _pair_noise(p, n):
    """Integrated noise of one current-reused transconductor, uVrms."""
    psd = 2 * (p["gm"] ** 2 * gate_noise(p, FREQUENCIES) + n["gm"] ** 2 * gate_noise(n, FREQUENCIES)) \
        / (p["gm"] + n["gm"]) ** 2
    return _integrate(psd) * 1e6


def unit_length(models_by_corner, corners):
    """The shortest pmos unit whose tail current moves over the supply range within its share of the current
    of one correction sink.

    Returns the length and, for each process and temperature, the tail's change in A.
    """
    correction = CORRECTION_A
    supplies = sorted({corner.vdd for corner in corners})
    low, high = supplies[0], supplies[-1]
    for length in PMOS_UNIT_LENGTHS:
        unit_n = Device(N, FINGER, 4.0)
        design = Design({"mnb": unit_n, "mnbk": replace(unit_n, fingers=CASCODE_UNITS),
                         "mnb2": replace(unit_n, fingers=BIAS_UNITS), "mnb2k": replace(unit_n, fingers=BIAS_UNITS),
                         "mpb": Device(P, FINGER, length, BIAS_UNITS),
                         "mpt1": Device(P, FINGER, length, TAIL_UNITS)})
        changes = {}
        for corner in corners:
            key = (corner.process, corner.temp)
            if key in changes:
                continue
            models = models_by_corner[corner.name]
            currents = []
            for vdd in (low, high):
                # the pmos sources sit about 0.25 V under vdd at the lowest supply and follow vcm above it
                vb, vsg_b, _ = _bias_point(models, design, vdd)
                currents.append(models.current(design.device("mpt1"), vsg_b, 0.25 + vdd - low))
            changes[key] = currents[1] - currents[0]
        if max(changes.values()) <= SUPPLY_SHARE * correction:
            return length, changes
    raise SizingError(f"no pmos unit length of {', '.join(f'{value:g}' for value in PMOS_UNIT_LENGTHS)} um keeps "
                      f"the tail's change over the supply within {SUPPLY_SHARE * correction * 1e9:.1f} nA")


def choose_devices(models_by_corner, corners):
    """Pair, floating and output devices: the least pair area that meets the noise budget and keeps the
    headroom floor and its spare at every corner."""
    length, changes = unit_length(models_by_corner, corners)
    floor = HEADROOM + HEADROOM_SPARE

    def devices_for(pair_p, pair_n, floating, series):
        return Choice(Device(LVT, FINGER, pair_p[1], pair_p[0]), Device(N, FINGER, pair_n[1], pair_n[0]),
                      Device(LVT, FINGER, floating[1], floating[0]), OUTPUT_P,
                      Device(N, FINGER, LONG, 1, series), FOLLOWER, length)

    # the level and replica nodes of each corner, which depend on the nmos pair and the output nmos only
    levels = {}
    for pair_n in PAIR_N:
        for series in OUTPUT_N_SERIES:
            design = Design(_unit_devices(devices_for(PAIR_P[0], pair_n, FLOATING_P[0], series)))
            rows = []
            for corner in corners:
                models = models_by_corner[corner.name]
                vb, vsg_b, _ = _bias_point(models, design, corner.vdd)
                level = _level(models, design, corner.vdd, vb, vsg_b)
                level.update(_replicas(models, design, corner.vdd, vb, vsg_b))
                quiescent = models.current(OUTPUT_P, corner.vdd - level["rq"], corner.vdd - level["vcm"])
                level["b"] = models.vgs(design.device("mn13"), quiescent, level["vcm"])
                rows.append(level)
            levels[pair_n, series] = rows

    def pmos_source(pair_p, index, vcm):
        models, corner = models_by_corner[corners[index].name], corners[index]
        device = Device(LVT, FINGER, pair_p[1], pair_p[0])
        vsg = 0.5
        for _ in range(4):
            vsg = models.vgs(device, ITAIL / 2, 0.2, max(corner.vdd - vcm - vsg, 0))
        return vcm + vsg

    # node A of each corner, which depends on the floating pmos, the nmos pair and the output nmos only
    nodes_a = {}
    for (pair_n, series), rows in levels.items():
        for floating in FLOATING_P:
            design = Design(_unit_devices(devices_for(PAIR_P[0], pair_n, floating, series)))
            found = []
            for corner, row in zip(corners, rows):
                try:
                    found.append(_node_a(models_by_corner[corner.name], design, corner, ITAIL, row["abp"],
                                         row["abn"], row["b"], corner.vdd))
                except SizingError:
                    found.append(None)
            nodes_a[pair_n, series, floating] = found

    best = None
    widest = None
    for pair_p in PAIR_P:
        for pair_n in PAIR_N:
            p, n = Device(LVT, FINGER, pair_p[1], pair_p[0]), Device(N, FINGER, pair_n[1], pair_n[0])
            noise = 0.0
            for corner in corners:
                models = models_by_corner[corner.name]
                p_terms = models.small(p, models.vgs(p, ITAIL / 2, 0.2, 0.3), 0.2, 0.3)
                n_terms = models.small(n, models.vgs(n, ITAIL / 2, 0.2, 0.2), 0.2, 0.2)
                noise = max(noise, _pair_noise(p_terms, n_terms))
            if noise > BUDGET["gm_in"]:
                continue
            for series in OUTPUT_N_SERIES:
                rows = levels[pair_n, series]
                sources = [pmos_source(pair_p, index, row["vcm"]) for index, row in enumerate(rows)]
                fixed = min(min(corner.vdd - source, row["vt"], row["b"] - row["vt"])
                            for corner, source, row in zip(corners, sources, rows))
                for floating in FLOATING_P:
                    least = fixed
                    for a, source, row in zip(nodes_a[pair_n, series, floating], sources, rows):
                        least = -1.0 if a is None else min(least, source - a, a - row["b"])
                    if widest is None or least > widest[0]:
                        widest = (least, pair_p, pair_n, floating, series)
                    if least < floor:
                        continue
                    key = (p.area + n.area, -least)
                    if best is None or key < best[0]:
                        best = (key, least, devices_for(pair_p, pair_n, floating, series), noise)
    if best is None:
        raise SizingError(f"no pair keeps {floor:g} V of VDS in the quick model at every corner with its noise "
                          f"within {BUDGET['gm_in']} uVrms; the widest keeps {widest[0]:.3f} V")
    _, least, choice, noise = best
    return {"window_v": least, "choice": choice, "pair_noise_uvrms": noise, "supply_change_a": changes}


def _capacitors(cfb, cd, cc, sense, cq, cv, ck=0):
    return {"cfbp": cfb, "cfbn": cfb, "cdp": (cd + 1) // 2, "cdn": cd // 2, "ccp": cc, "ccn": cc,
            "cmp": sense, "cmn": sense, "cqp": cq, "cqn": cq, "cvp": cv, "cvn": cv, "ck": ck}


SENSE_UNITS = 2
TARGET_GAIN = 100.0
# the bound on the PSRR term of the output pmos must meet the PSRR row with their threshold
# difference at this many standard deviations of the kit's mismatch model
PSRR_SIGMAS = 3.0
# output pmos lengths, tried shortest first until the PSRR term holds
OUTPUT_P_LENGTHS = (1.0, 2.0, 4.0)
MAX_UNITS = 60


def _gate_capacitors(points, unit, cv):
    """The least Cq that passes CQ_SHARE of node A to the output pmos gate at every corner."""
    for cq in range(1, MAX_UNITS + 1):
        caps = {"cqp": cq, "cvp": cv}
        if min(gate_share(point, caps, unit) for point in points.values()) >= CQ_SHARE:
            return cq
    raise SizingError(f"no Cq up to {MAX_UNITS} units passes {CQ_SHARE:g} of node A to the output pmos gate "
                      f"beside {cv} units of Cv")


def _feedback_capacitors(points, corners, rows, unit, cfb, cp, cq, cv):
    """Cc, the least that gives the phase margin at every corner, and the Cd that centres the gains."""
    cd = max(2, round(((TARGET_GAIN - 1) * cfb * unit - cp) / (2 * unit)))
    cc = None
    for units in range(1, MAX_UNITS + 1):
        caps = _capacitors(cfb, cd, units, SENSE_UNITS, cq, cv)
        if min(response(points[corner.name], caps, unit)["pm_deg"] for corner in corners) >= PM_MIN_DEG:
            cc = units
            break
    if cc is None:
        raise SizingError(f"no Miller capacitor up to {MAX_UNITS} units gives {PM_MIN_DEG:g} degrees at every corner")
    low, high = rows["gain_db"]["min"], rows["gain_db"]["max"]
    centre = (low + high) / 2
    best = None
    for units in range(max(2, cd - 40), cd + 41):
        caps = _capacitors(cfb, units, cc, SENSE_UNITS, cq, cv)
        gains = [response(points[corner.name], caps, unit)["gain_db"] for corner in corners]
        error = max(abs(min(gains) - centre), abs(max(gains) - centre))
        if best is None or error < best[0] - 1e-12:
            best = (error, units, min(gains), max(gains))
    _, cd, gain_low, gain_high = best
    if gain_low < low + GAIN_SPARE_DB or gain_high > high - GAIN_SPARE_DB:
        raise SizingError(f"the gain spans {gain_low:.2f} dB to {gain_high:.2f} dB over the corners, "
                          f"which leaves less than {GAIN_SPARE_DB} dB inside {low:g} dB to {high:g} dB")
    return _capacitors(cfb, cd, cc, SENSE_UNITS, cq, cv)


def _correction_capacitor(points, corners, caps, unit, conductance):
    """The least Ck on vk that keeps the common-mode loop's margin at every corner."""
    # Ck moves nothing of the differential loop, so its figures are solved once
    figures = {corner.name: response(points[corner.name], caps, unit) for corner in corners}
    for units in range(0, MAX_UNITS + 1):
        trial = dict(caps, ck=units)
        worst = min(cm_response(points[corner.name], trial, unit, figures[corner.name],
                                conductance[corner.name])["cm_pm_deg"] for corner in corners)
        if worst >= CM_PM_MIN_DEG:
            return trial
    raise SizingError(f"no Ck up to {MAX_UNITS} units gives the common-mode loop {CM_PM_MIN_DEG:g} degrees at "
                      "every corner")


def _gm_steps(models, points, design, corners):
    """Difference of the output pmos gm that OUTPUT_OFFSET of threshold makes, at every corner."""
    steps = {}
    for corner in corners:
        device = points[corner.name]["devices"]["mp13"]
        shifted = models[corner.name].small(design.device("mp13"), device["vgs"] + OUTPUT_OFFSET, device["vds"])
        steps[corner.name] = shifted["gm"] - device["gm"]
    return steps


def _output_stage(models, corners, rows, unit, conductance, chosen):
    """Output pmos length, Cq, Cc, Cd and, only where the PSRR term needs one, Cv: the shortest output pmos
    whose PSRR term meets the PSRR row at PSRR_SIGMAS of its threshold difference, at every corner."""
    band = (1 / BAND[0] - 1 / BAND[1]) / (4 * math.pi ** 2)
    ct_min = max(math.sqrt(2 * 4 * BOLTZMANN * (corner.temp + 273.15) * conductance[corner.name] * band)
                 / (BUDGET["rfb"] * 1e-6) for corner in corners)
    cfb = math.ceil(ct_min / TARGET_GAIN / unit)
    while max(conductance.values()) / (2 * math.pi * cfb * unit) > FC_LOW_MAX:
        cfb += 1
    floor = rows["psrr_db"]["min"] if "psrr_db" in rows else None
    tried = []
    solved = {}
    for length, cv in [(length, 0) for length in OUTPUT_P_LENGTHS] + \
            [(OUTPUT_P_LENGTHS[-1], units) for units in range(1, MAX_UNITS + 1)]:
        # Cv changes no operating point, so each length is solved once
        if length not in solved:
            design = Design(_unit_devices(replace(chosen["choice"], output_p=replace(OUTPUT_P, l=length))))
            points = {corner.name: operate(models[corner.name], design, corner) for corner in corners}
            solved[length] = (design, points, _gm_steps(models, points, design, corners))
        design, points, steps = solved[length]
        typical = points["tt_37c_1v80"]["devices"]
        cp = typical["mp3"]["cgg"] + typical["mn3"]["cgg"]
        cq = _gate_capacitors(points, unit, cv)
        caps = _feedback_capacitors(points, corners, rows, unit, cfb, cp, cq, cv)
        psrr = {corner.name: output_psrr_db(points[corner.name], caps, unit,
                                            response(points[corner.name], caps, unit), steps[corner.name])
                for corner in corners}
        spread = PSRR_SIGMAS * pair_mismatch(design.device("mp13")) / OUTPUT_OFFSET
        worst = min(value for value, _ in psrr.values()) - 20 * math.log10(spread)
        tried.append(f"{length:g} um with {cv} units of Cv: {worst:.1f} dB")
        if floor is None or worst >= floor:
            return design, points, caps, psrr, worst
    raise SizingError(f"the output pmos PSRR term at {PSRR_SIGMAS:g} sigma stays under {floor:g} dB: "
                      + "; ".join(tried[:len(OUTPUT_P_LENGTHS) + 1]))


def size(limits=LIMITS, folder=lookup.TABLES, log=None):
    """The design point: devices, capacitors and predictions at every corner of the limits file."""
    corners, rows = read_limits(limits)
    models = {corner.name: Models(corner, folder) for corner in corners}
    unit = mim_unit()
    chosen = choose_devices(models, corners)
    conductance = {corner.name: rfb_conductance(corner, folder) for corner in corners}
    design, points, caps, psrr, psrr_spread = _output_stage(models, corners, rows, unit, conductance, chosen)
    caps = _correction_capacitor(points, corners, caps, unit, conductance)
    table = {corner.name: margins(points[corner.name], corner) for corner in corners}
    check_headroom(table)
    rail = {corner.name: large_signal(models[corner.name], design, points[corner.name], caps, unit)
            for corner in corners}
    check_large_signal(rail)
    cfb = caps["cfbp"]

    # predictions at every corner
    quarter_p = replace(design.device("mp1"), l=design.device("mp1").l / 2,
                        fingers=max(1, design.device("mp1").fingers // 2))
    results = {}
    for corner in corners:
        point = points[corner.name]
        figures = response(point, caps, unit)
        common = cm_response(point, caps, unit, figures, conductance[corner.name])
        terms = noise_terms(point, conductance[corner.name], figures["ct"], corner)
        total = sum(terms.values())
        device = point["devices"]["mp1"]
        quarter = dict(models[corner.name].small(quarter_p, device["vgs"], device["vds"], device["vsb"]))
        faulted = noise_terms(point, conductance[corner.name], figures["ct"], corner, quarter=quarter)
        noise = _integrate(total) * 1e6
        current = supply_current(point)
        results[corner.name] = {
            "figures": figures, "terms": terms, "total": total, "noise_uvrms": noise,
            "noise_quarter_uvrms": _integrate(sum(faulted.values())) * 1e6,
            "idd_ua": current * 1e6, "nef": nef(noise, current, corner),
            "fc_low_hz": conductance[corner.name] / (2 * math.pi * cfb * unit),
            "gate_corner_hz": gate_corner_hz(point, caps, unit, conductance[corner.name]),
            "psrr_output_db": psrr[corner.name][0], "gate_to_supply": psrr[corner.name][1],
            "tail_cmrr_db": tail_cmrr_db(point), "margins": table[corner.name], "common": common,
            "noise_cmfb_uvrms": _integrate(terms["cmfb"]) * 1e6,
            "correction_a": point["devices"]["mnk1"]["id"], "rail": rail[corner.name]}
    _check_rows(rows, results, corners)
    return {"corners": corners, "design": design, "capacitors": caps, "unit_f": unit, "points": points,
            "results": results, "chosen": chosen, "conductance": conductance, "limits": Path(limits),
            "psrr_output_sigma_db": psrr_spread}


def _check_rows(rows, results, corners):
    """Refuse a design point whose predictions miss a binding row at some corner."""
    checks = (("noise_uvrms", "noise_uvrms", "max"), ("idd_ua", "idd_ua", "max"), ("bw_hz", "bw_hz", "min"))
    for row, key, side in checks:
        limit = rows[row][side]
        for corner in corners:
            value = results[corner.name].get(key, results[corner.name]["figures"].get(key))
            if (side == "max" and value > limit) or (side == "min" and value < limit):
                raise SizingError(f"{row}: the sizer predicts {value:.4g} at {corner.name} against the "
                                  f"specification's {side} of {limit:g}")
    floor = rows["cmrr_cold_db"]["min"] + TAIL_CMRR_SPARE_DB if "cmrr_cold_db" in rows else None
    for corner in corners:
        entry = results[corner.name]
        if entry["noise_cmfb_uvrms"] > BUDGET["cmfb"]:
            raise SizingError(f"the cmfb's correction sinks and proportional fingers add "
                              f"{entry['noise_cmfb_uvrms']:.3f} uVrms at {corner.name}, over the budget of "
                              f"{BUDGET['cmfb']} uVrms")
        if entry["common"]["cm_dc_ratio"] < CM_DC_RATIO:
            raise SizingError(f"the cmfb's dc transconductance is {entry['common']['cm_dc_ratio']:.3g} times the "
                              f"positive common-mode loop's at {corner.name}, under {CM_DC_RATIO:g}")
        if floor is not None and results[corner.name]["tail_cmrr_db"] < floor:
            raise SizingError(f"cmrr_cold_db: the tails leave {results[corner.name]['tail_cmrr_db']:.1f} dB at "
                              f"{corner.name} with {PAIR_OFFSET * 1e3:g} mV of pair offset, under "
                              f"{floor:g} dB")
        bandwidth = results[corner.name]["figures"]["bw_hz"]
        if bandwidth < BW_FACTOR * BAND[1]:
            raise SizingError(f"bw_hz: {bandwidth:.4g} Hz at {corner.name} is under {BW_FACTOR:g} times "
                              f"{BAND[1]:g} Hz")


def _number(value):
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    if isinstance(value, int):
        return str(value)
    text = f"{value:.4g}"
    # toml wants a digit after the point and a point or exponent in a float
    if "e" in text and "." not in text.split("e")[0]:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}.0e{exponent}"
    elif "e" not in text and "." not in text and "inf" not in text and "nan" not in text:
        text += ".0"
    return text


def _section(name, values):
    lines = [f"[{name}]"]
    lines += [f"{key} = {_number(value)}" for key, value in values.items()]
    return "\n".join(lines)


def _float(value):
    text = f"{value:.4g}"
    return float(text)


def _relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT) if path.is_absolute() and ROOT in path.parents else path)


def design_text(result, command):
    """The design point as TOML, with its generator in the first line."""
    corners = result["corners"]
    typical = result["results"]["tt_37c_1v80"]
    point = result["points"]["tt_37c_1v80"]
    figures = typical["figures"]
    unit = result["unit_f"]
    parts = [f"# generated by {command}; every size in um, current in A, voltage in V, capacitance in F\n"
             "# device figures are at tt, 37 C, 1.8 V; noise densities are gate-referred, V/rtHz"]
    choice = result["chosen"]["choice"]
    parts.append(_section("design", {
        "kit": "sky130A", "limits": _relative(result["limits"]),
        "typical": "tt_37c_1v80",
        "rfb": f"{P} pair of {RFB_W:g}/{RFB_L:g} um per device, gates on the middle node, wells on the output's "
               "well follower",
        "rfb_reset_switch": f"{P} of {RFB_W:g}/{SWITCH_L:g} um in the same well, counted as a second pair",
        "output_gate": f"{P} pair of {RFB_W:g}/{RFB_L:g} um and a preset switch of {RFB_W:g}/{SWITCH_L:g} um "
                       "from each output pmos gate to rq, in one well on rq",
        "cmfb_sense": f"{P} pairs of {RFB_W:g}/{RFB_L:g} um and a reset switch of {RFB_W:g}/{RFB_L:g} um "
                      "across each, wells on the outputs' well followers",
        "cmfb": f"lvt pair of {CMFB_SIDE} fingers a side on {CMFB_TAIL_UNITS} units of tail; {CMFB_PROPORTIONAL} "
                f"reference fingers into each node B, {CMFB_MIRROR} of each side into the mirrors that "
                f"integrate on vk, each limited to {CONDITIONAL_RATIO} times the other side's copy; correction "
                "sinks from each node B on vk",
        "well_follower": "nfet pair of 4 fingers of 5/4 um on a 5/8 um tail from the reference, lvt mirror, "
                         "floor devices on vcm and on the other side's well at 1/80 of the pair's W/L",
        "large_signal_hold_s": HOLD_S, "large_signal_error_v": RAIL_ERROR_V,
        "mim_unit_f": _float(unit), "mim_unit_um": MIM_UNIT,
        "reference_a": IREF, "tail_a": ITAIL, "nmos_tail_a": N_TAIL_UNITS * IREF, "quiescent_target_a": IQ,
        "pmos_unit_l_um": choice.unit_l, "headroom_floor_v": HEADROOM, "cmfb_offset_v": CMFB_OFFSET,
        "search_least_vds_v": _float(result["chosen"]["window_v"])}))
    parts.append(_section("supply", {
        f"pmos_tail_change_a_{process}_{temp}c": _float(value)
        for (process, temp), value in sorted(result["chosen"]["supply_change_a"].items())}))
    for name in sorted(result["design"].devices):
        device = result["design"].devices[name]
        ad, pd = junction(device.w)
        values = {"model": device.model, "role": device.role, "w": device.w, "l": device.l,
                  "fingers": device.fingers, "series": device.series, "ad": ad, "pd": pd}
        if name in point["devices"]:
            terms = point["devices"][name]
            values.update({"id_a": _float(terms["id"]), "gm_s": _float(terms["gm"]),
                           "vgs_v": _float(terms["vgs"]), "vds_v": _float(terms["vds"]),
                           "vsb_v": _float(terms["vsb"]),
                           "noise_1hz_v_rthz": _float(math.sqrt(gate_noise(terms, 1.0))),
                           "noise_100hz_v_rthz": _float(math.sqrt(gate_noise(terms, 100.0)))})
        parts.append(_section(f"device.{name}", values))
    for name, units in result["capacitors"].items():
        parts.append(_section(f"capacitor.{name}", {"units": units, "w": MIM_UNIT, "l": MIM_UNIT,
                                                     "c_f": _float(units * unit)}))
    total = typical["total"]

    def density(frequency):
        return _float(math.sqrt(float(np.interp(math.log10(frequency), np.log10(FREQUENCIES), total))))

    devices_only = typical["terms"]["gm_in"] + typical["terms"]["gm_fb"]

    def without_rfb(frequency):
        return _float(math.sqrt(float(np.interp(math.log10(frequency), np.log10(FREQUENCIES), devices_only))))

    parts.append(_section("prediction", {
        "noise_1hz_v_rthz": density(1.0), "noise_10hz_v_rthz": density(10.0),
        "noise_100hz_v_rthz": density(100.0), "noise_uvrms": _float(typical["noise_uvrms"]),
        "devices_noise_1hz_v_rthz": without_rfb(1.0), "devices_noise_10hz_v_rthz": without_rfb(10.0),
        "devices_noise_100hz_v_rthz": without_rfb(100.0),
        "devices_noise_uvrms": _float(_integrate(devices_only) * 1e6),
        "noise_gm_in_uvrms": _float(_integrate(typical["terms"]["gm_in"]) * 1e6),
        "noise_gm_fb_uvrms": _float(_integrate(typical["terms"]["gm_fb"]) * 1e6),
        "noise_rfb_uvrms": _float(_integrate(typical["terms"]["rfb"]) * 1e6),
        "noise_cmfb_uvrms": _float(typical["noise_cmfb_uvrms"]),
        "noise_quarter_uvrms": _float(typical["noise_quarter_uvrms"]),
        "flicker_corner_hz": _float(flicker_corner(point)),
        "open_loop_db_20hz": _float(figures["open_loop_db"]), "loop_gain_db_20hz": _float(figures["loop_db"]),
        "gain_db": _float(figures["gain_db"]), "bw_hz": _float(figures["bw_hz"]),
        "pm_deg": _float(figures["pm_deg"]), "output_pole_hz": _float(figures["pole_hz"]),
        "idd_ua": _float(typical["idd_ua"]), "nef": _float(typical["nef"]),
        "fc_low_hz": _float(typical["fc_low_hz"]), "cp_f": _float(figures["cp"]), "ct_f": _float(figures["ct"]),
        "output_cm_v": _float(point["nodes"]["out"]), "quiescent_a": _float(point["quiescent"]),
        "vcm_v": _float(point["nodes"]["vcm"]), "tail_vds_v": _float(point["nodes"]["vt"]),
        "gate_share": _float(figures["share"]), "gate_share_band": _float(figures["low_share"]),
        "gate_to_supply": _float(typical["gate_to_supply"]),
        "gate_corner_hz": _float(typical["gate_corner_hz"]),
        "psrr_output_1mv_db": _float(typical["psrr_output_db"]),
        "psrr_output_3sigma_worst_db": _float(result["psrr_output_sigma_db"]),
        "correction_a": _float(typical["correction_a"]),
        "cm_unity_hz": _float(typical["common"]["cm_unity_hz"]), "cm_pm_deg": _float(typical["common"]["cm_pm_deg"]),
        "cm_zero_hz": _float(typical["common"]["cm_zero_hz"]),
        "cm_proportional_s": _float(typical["common"]["cm_proportional_s"]),
        "cm_integrator_s": _float(typical["common"]["cm_integrator_s"]),
        "cm_divider": _float(typical["common"]["cm_divider"]),
        "cm_dc_ratio": _float(typical["common"]["cm_dc_ratio"]),
        **{key: _float(value) for key, value in typical["rail"].items()},
        "large_signal_worst_margin_a": _float(min(entry["rail"]["large_signal_margin_a"]
                                                  for entry in result["results"].values()))}))
    parts.append(_section("node", {name: _float(value) for name, value in point["nodes"].items()}))
    for corner in corners:
        entry = result["results"][corner.name]
        figures = entry["figures"]
        values = {"gain_db": figures["gain_db"], "bw_hz": figures["bw_hz"], "pm_deg": figures["pm_deg"],
                  "open_loop_db_20hz": figures["open_loop_db"], "loop_gain_db_20hz": figures["loop_db"],
                  "noise_uvrms": entry["noise_uvrms"], "nef": entry["nef"],
                  "noise_quarter_uvrms": entry["noise_quarter_uvrms"], "idd_ua": entry["idd_ua"],
                  "fc_low_hz": entry["fc_low_hz"], "tail_cmrr_db": entry["tail_cmrr_db"],
                  "gate_corner_hz": entry["gate_corner_hz"], "psrr_output_1mv_db": entry["psrr_output_db"],
                  "quiescent_a": result["points"][corner.name]["quiescent"],
                  "vcm_v": result["points"][corner.name]["nodes"]["vcm"],
                  "output_cm_v": result["points"][corner.name]["nodes"]["out"],
                  "correction_a": entry["correction_a"], "noise_cmfb_uvrms": entry["noise_cmfb_uvrms"],
                  "cm_unity_hz": entry["common"]["cm_unity_hz"], "cm_pm_deg": entry["common"]["cm_pm_deg"],
                  "cm_dc_ratio": entry["common"]["cm_dc_ratio"]}
        values.update({"vds_" + key.replace(", ", "_").replace(" ", "_").replace("-", "_") + "_v": value
                       for key, value in entry["margins"].items()})
        values.update(entry["rail"])
        parts.append(_section(f"corner.{corner.name}", {key: _float(value) for key, value in values.items()}))
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagm.sizer", description=__doc__)
    parser.add_argument("--limits", default="signoff/ina.limits.toml")
    parser.add_argument("--tables", default="tables")
    parser.add_argument("--out", default="design/ina.toml")
    args = parser.parse_args(argv)
    command = COMMAND
    try:
        result = size(args.limits, args.tables)
    except (SizingError, TableError, kit.KitError) as error:
        print(f"stagm.sizer: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(result, command))
    typical = result["results"]["tt_37c_1v80"]
    print(f"stagm.sizer: {out}: gain {typical['figures']['gain_db']:.2f} dB, noise {typical['noise_uvrms']:.2f} uVrms, "
          f"supply {typical['idd_ua']:.2f} uA at tt, 37 C, 1.8 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
