"""Inversion-coefficient sizing of the error amplifier (hawref_amp)."""

import itertools
import math

import numpy as np

from . import ekv, fit, geometry

TEMP_C = 27.0
HOT_C = 100.0
VDD_TYPICAL = 1.2

# loop unity gain aimed at, at typical. the search lowers it where the phase
# margin at the worst point is not met
GBW_HZ = 0.9e6
CORE_GAIN = 1.13
MODE_RATIO = 8.0

# cmim of the amplifier cell, XCC on VG (51 um square) and XCA on INM
# (36.5 um square), and their share at cap_bcs
COMP_CAP = 3.9e-12
INM_CAP = 2.0e-12
MIM_WORST = 0.9

# phase margin at the loop's worst point, fast_hot, -20 C, 1.32 V, trim code 0.
# each input sees a source driven from VG: weight (V/V), resistance, fixed
# capacitance and the lag of the core mirror and ladder as one pole. from an
# ac run of the extracted core and the ladder at that point with the
# amplifier's inputs buffered, so neither the input gate nor XCA is in them
TAP_SOURCE = (2.13, 81.7e3, 0.30e-12, 12.5e6)
VA_SOURCE = (0.795, 26.7e3, 0.23e-12, 16.0e6)

# the stability bench's unity gain at that point over the estimate at typical
# below, 1.148 MHz against 0.707 MHz for the devices as built. it holds the
# corner, the temperature and what the estimate leaves out, such as the tail
# running above its finger ratio
UNITY_GAIN_RISE = 1.624

# the specification's 50 degrees and 5 for the amplifier's own layout
PHASE_MARGIN_MIN = 55.0

# fixed load at VG
CORE_UNITS = 32
CORE_UNIT_W_UM = 4.0
CORE_UNIT_L_UM = 8.0
CORE_UNIT_CURRENT = 0.625e-6
BIAS_LEGS = 2
BIAS_LEG_UNITS = 8
BIAS_LEG_W_UM = 0.5
BIAS_LEG_L_UM = 8.0
WIRE_VG = 150e-15

# estimated wire loads of the amplifier netlist
WIRE_FOLD = 20e-15
WIRE_OUTPUT_FOLD = 15e-15

# each sink carries this fraction of an input device's current. the pmos
# folding mirror adjusts to any split, so a small sink current keeps the
# sinks' share of the offset and the low-power current down
BRANCH_RATIO = 0.35

# budgets
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
# the plan gives the amplifier 0.5 mV. with the input gate capped for phase
# margin and the fold and output poles at 8 times the unity gain no set of
# lengths reaches it here, so 0.6 mV is used and the tempco rows decide
OFFSET_LIMIT = 0.6e-3
# the input gate hangs on the tap and on VA. in the stability bench a larger
# input cost about 20 degrees of phase margin at typical
INPUT_CAP_MAX = 0.45e-12
CURRENT_MAX = {"fast": 12e-6, "low power": 1e-6}

# where no set of lengths meets the limits at GBW_HZ, the target comes down
# in these steps
UNITY_GAIN_STEPS_PER_DECADE = 100
UNITY_GAIN_STEPS = 30

# the IC used is the highest whose fast-mode current stays within this
# fraction of the minimum of (9a)
CURRENT_WINDOW = 0.10
RULE_IC_MAX = 10.0

# lengths that are stated, not searched
CASCODE_L_UM = {"pmos": 1.0, "nmos": 2.0}
SEARCH_L_UM = (0.5, 1.0, 1.5, 2.0, 3.5, 4.0, 8.0)

# the sinks share their length with the nbias diode and the tail. at 8 um the
# tail alone puts several pF on NBIAS, which must settle within the wake-up
NBIAS_L_MAX_UM = 4.0

# the ncas diode keeps the sinks this many UT above their source in low-power
# mode, one UT above the weak-inversion saturation estimate
SINK_VDS_UT = 5.0
WIDTH_MIN_UM = 0.15

# a diode that sets a mirror must keep this many UT of VDS at the fast corner
# and 100 C in low-power mode, so that its outputs carry its own current
DIODE_VGS_UT = 4.0

# fold and output-fold poles, against the loop unity gain. with a fold twice
# as large the stability bench lost 4 to 11 degrees to them
POLE_RATIO_MIN = 8.0

FINGER_MAX_UM = 10.0
GRID_UM = 0.01
IC_STEPS_PER_DECADE = 200

# the tail is rounded up to whole nbias fingers; the nbias diode takes the
# fewest fingers that keep this rounding small
FAMILY_ROUNDING = 0.02
DIODE_FINGERS_MAX = 24

MODES = (("fast", 1.0), ("low power", MODE_RATIO))

# the devices of cells/hawref_amp.spice and the bias diodes of
# cells/hawref_bias.spice: type, L (um), fingers, finger width (um). they come
# from a hand iteration on the stability and wake-up benches, made while the
# search did not yet hold the phase margin, so the report evaluates them beside
# the search's own choice
AS_BUILT = {
    "input": ("nmos", 3.5, 4, 12.0),
    "tail": ("nmos", 4.0, 17, 9.6),
    "tail cascode": ("nmos", 2.0, 8, 10.25),
    "fold": ("pmos", 1.5, 18, 9.0),
    "pcascode": ("pmos", 1.0, 4, 7.0),
    "ncascode": ("nmos", 2.0, 2, 7.2),
    "sink": ("nmos", 4.0, 3, 9.6),
    "nbias diode": ("nmos", 4.0, 3, 9.6),
    "ncas diode": ("nmos", 2.0, 1, 0.3),
}

# the search's choice before it held the phase margin (IC 0.063)
EARLIER_SEARCH = {
    "input": ("nmos", 2.0, 8, 9.3),
    "tail": ("nmos", 2.0, 19, 7.83),
    "tail cascode": ("nmos", 2.0, 16, 9.3),
    "fold": ("pmos", 1.0, 20, 9.36),
    "pcascode": ("pmos", 1.0, 6, 7.49),
    "ncascode": ("nmos", 2.0, 4, 5.87),
    "sink": ("nmos", 2.0, 3, 7.83),
    "nbias diode": ("nmos", 2.0, 3, 7.83),
    "ncas diode": ("nmos", 2.0, 1, 0.32),
}

# the search's choice with the phase margin held, as run in the benches
SEARCH_RUN = {
    "input": ("nmos", 2.0, 8, 8.35),
    "tail": ("nmos", 3.5, 32, 7.27),
    "tail cascode": ("nmos", 2.0, 14, 9.55),
    "fold": ("pmos", 1.0, 18, 9.76),
    "pcascode": ("pmos", 1.0, 6, 7.99),
    "ncascode": ("nmos", 2.0, 4, 6.27),
    "sink": ("nmos", 3.5, 6, 7.27),
    "nbias diode": ("nmos", 3.5, 5, 7.27),
    "ncas diode": ("nmos", 2.0, 1, 0.29),
}

# stability bench at the loop's worst point, core extracted: phase margin
# (deg) and unity gain (Hz) in fast mode
RECORDED = (
    ("as built", AS_BUILT, 55.27, 1.148e6),
    ("search before the phase limit", EARLIER_SEARCH, 52.36, 1.407e6),
    ("search", SEARCH_RUN, 55.06, 1.415e6),
)

DEVICES = ("input", "tail", "tail cascode", "fold", "pcascode", "ncascode", "sink",
           "nbias diode", "ncas diode")
INSTANCES = {
    "input": "XMIP XMIM", "tail": "XMT", "tail cascode": "XMTC", "fold": "XMSL XMSR",
    "pcascode": "XMCPL XMCPR", "ncascode": "XMCNL XMCNR", "sink": "XMNL XMNR",
    "nbias diode": "XMNB", "ncas diode": "XMNC",
}
# terminals of each instance in the amplifier and bias cells
TERMINALS = {
    "XMIP": "fl INP tail VSS", "XMIM": "fr INM tail VSS",
    "XMT": "tailc NBIAS vsn VSS", "XMTC": "tail NCAS tailc VSS",
    "XMSL": "fl fl VDD VDD", "XMSR": "fr fl VDD VDD",
    "XMCPL": "nl nl fl VDD", "XMCPR": "VG nl fr VDD",
    "XMCNL": "nl NCAS ml VSS", "XMCNR": "VG NCAS mr VSS",
    "XMNL": "ml NBIAS vsn VSS", "XMNR": "mr NBIAS vsn VSS",
    "XMNB": "NBIAS NBIAS VSS VSS", "XMNC": "NCAS NCAS VSS VSS",
}
PAIRED = ("input", "fold", "pcascode", "ncascode", "sink")
BIAS_CELL = ("nbias diode", "ncas diode")
NBIAS_FAMILY = ("nbias diode", "tail", "sink")

# devices whose current follows a gate voltage, and the diode that sets it
GATE_SET_BY = {"tail": "nbias diode", "sink": "nbias diode", "fold": "fold"}


class SizingError(Exception):
    pass


def closer(misses, candidate, reasons, lengths):
    """Keep the miss of each input length with the fewest failures besides the phase
    margin, then the highest margin."""
    if candidate is None:
        return
    modes = candidate["figures"]["modes"]
    margin = min(modes[mode]["phase"]["margin"] for mode, _ in MODES)
    rank = (sum(not reason.startswith("the phase margin") for reason in reasons), -margin)
    kept = misses.get(lengths[0])
    if kept is None or rank < kept["rank"]:
        misses[lengths[0]] = {"lengths": lengths, "ic": candidate["ic"], "rank": rank,
                              "reasons": reasons}


def sizes_of(devices):
    """Type, L, fingers and finger width of each device, as in AS_BUILT."""
    return {row["name"]: (row["type"], row["l_um"], row["ng"], round(row["finger_um"], 2))
            for row in devices}


def instance_lines(devices):
    """SPICE lines of the devices, with the junctions of their fingers."""
    lines = []
    for row in devices:
        junctions = geometry.spice_text(geometry.junctions(row["w_um"], row["ng"]))
        for name in INSTANCES[row["name"]].split():
            lines.append("%s %s sg13_lv_%s w=%.6gu l=%.6gu ng=%d %s"
                         % (name, TERMINALS[name], row["type"], row["w_um"], row["l_um"],
                            row["ng"], junctions))
    return lines


def thermal_voltage(temp_c=TEMP_C):
    return ekv.thermal_voltage(temp_c)


def gm_over_id(fitted, ic):
    # scalar form of ekv.gm_id_norm, which the search calls often
    lam = fitted["lambda_c"]
    root = math.sqrt((lam * ic + 1.0) ** 2 + 4.0 * ic)
    gms = (root - 1.0) / (lam * (lam * ic + 1.0) + 2.0)
    return gms / ic / (fitted["n"] * thermal_voltage())


def width_um(fitted, current, ic):
    return fitted["l_um"] * current / (fitted["ispec_sq"] * ic)


def ic_of(fitted, current, width, length):
    return current * length / (fitted["ispec_sq"] * width)


def finger_count(width):
    if width <= FINGER_MAX_UM:
        return 1
    return 2 * math.ceil(width / (2.0 * FINGER_MAX_UM))


def on_grid(width, round_down=False):
    steps = width / GRID_UM
    steps = math.floor(steps + 1e-9) if round_down else round(steps)
    return max(int(steps), 1) * GRID_UM


def saturation_voltage(ic, temp_c=TEMP_C):
    """EKV estimate 2 UT sqrt(IC + 1/4) + 3 UT, 4 UT in weak inversion."""
    return thermal_voltage(temp_c) * (2.0 * math.sqrt(ic + 0.25) + 3.0)


def input_source(source):
    """An input's source from VG as floats: weight, resistance, capacitance, pole (Hz)."""
    try:
        values = tuple(float(value) for value in source)
    except (TypeError, ValueError):
        values = ()
    if len(values) != 4 or any(math.isnan(value) or value < 0.0 for value in values) \
            or values[3] == 0.0:
        raise SizingError("an input source is weight, resistance, capacitance and pole, none "
                          "negative and the pole above zero, not %r" % (source,))
    return values


def source_response(frequency, source):
    """Voltage of one input per volt of VG."""
    weight, resistance, capacitance, pole = input_source(source)
    s = 2j * math.pi * frequency
    return weight / ((1.0 + s / (2.0 * math.pi * pole)) * (1.0 + s * resistance * capacitance))


def input_lag(frequency, tap, va):
    """Lag in degrees of v(INP) - v(INM) behind VG at frequency.

    Each input is a source from VG (weight, resistance, capacitance to VSS,
    pole); the gate capacitance of the input is part of the capacitance.
    """
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        frequency = math.nan
    if not frequency >= 0.0 or math.isinf(frequency):
        raise SizingError("the frequency must be a number of 0 Hz or more")
    if not input_source(tap)[0] > input_source(va)[0]:
        raise SizingError("the tap weight %r must exceed the VA weight %r, or the loop "
                          "is not negative" % (tap[0], va[0]))
    difference = source_response(frequency, tap) - source_response(frequency, va)
    return -math.degrees(math.atan2(difference.imag, difference.real))


def _log_interp(x, xs, ys):
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))


def _by_current(device):
    order = np.argsort(device["ids"], kind="stable")
    return (np.asarray(device["ids"])[order] / device["w_um"][0],
            np.asarray(device["vgs"])[order])


def gate_voltage(device, density):
    """VGS (VSG of a pmos) at which the swept device carries density in A/um."""
    ids, vgs = _by_current(device)
    if not ids[0] < density < ids[-1]:
        raise SizingError("%.3g A/um lies outside the swept current range" % density)
    return float(np.interp(np.log(density), np.log(ids), vgs))


def _by_voltage(device):
    ids, vgs = _by_current(device)
    order = np.argsort(vgs, kind="stable")
    return vgs[order], ids[order]


def diode_voltage(device, density, temp_c):
    """VGS of a diode-connected device carrying density in A/um.

    The sweep holds |VDS| = 0.6 V, so the diode's own VDS = VGS is counted by the
    weak-inversion factor 1 - exp(-VDS / UT) alone and DIBL is not.
    """
    vgs, ids = _by_voltage(device)
    ut = thermal_voltage(temp_c)

    def carried(voltage):
        return _log_interp_v(voltage, vgs, ids) * -math.expm1(-voltage / ut)

    low, high = 1e-6, float(vgs[-1])
    if not carried(low) < density < carried(high):
        raise SizingError("diode current %.3g A/um lies outside the swept range" % density)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if carried(middle) < density:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _log_interp_v(voltage, vgs, ids):
    return float(np.exp(np.interp(voltage, vgs, np.log(ids))))


def mirror_unit_capacitance(devices):
    """Gate capacitance per um of a core mirror device at its bias, and its VSG."""
    key = ("pmos", CORE_UNIT_L_UM)
    if key not in devices:
        raise SizingError("the sweep lacks pmos L = %g um" % CORE_UNIT_L_UM)
    device = devices[key]
    order = np.argsort(device["ids"], kind="stable")
    ids = np.asarray(device["ids"])[order]
    cgg = np.asarray(device["cgg"])[order]
    target = CORE_UNIT_CURRENT * device["w_um"][0] / CORE_UNIT_W_UM
    if not ids[0] < target < ids[-1]:
        raise SizingError("core mirror current lies outside the pmos L = %g um sweep"
                          % CORE_UNIT_L_UM)
    vsg = gate_voltage(device, target / device["w_um"][0])
    per_width = _log_interp(target, ids, cgg) / device["w_um"][0]
    return per_width, vsg


def floor_ic(floor_devices, fits, key):
    """Current at VGS = 0 in the fast and hot run, over I_spec at typical."""
    if key not in floor_devices:
        raise SizingError("the fast and hot sweep lacks %s L = %g um" % key)
    device = floor_devices[key]
    vgs = np.abs(np.asarray(device["vgs"]))
    index = int(np.argmin(vgs))
    if vgs[index] > 1e-6:
        raise SizingError("the fast and hot sweep of %s L = %g um has no point at VGS = 0" % key)
    return device["ids"][index] / fits[key]["ispec"]


class Amplifier:
    def __init__(self, devices, floor_devices):
        self.devices = devices
        self.floor_devices = floor_devices
        self.columns = {}
        self.fits = {key: fit.fit_device(device, TEMP_C) for key, device in sorted(devices.items())}
        lengths = set(SEARCH_L_UM) | {CORE_UNIT_L_UM} | set(CASCODE_L_UM.values())
        for device_type in ("nmos", "pmos"):
            for length in sorted(lengths):
                if (device_type, length) not in self.fits:
                    raise SizingError("the sweep lacks %s L = %g um" % (device_type, length))
        per_width, self.core_vsg = mirror_unit_capacitance(devices)
        self.bias_units = BIAS_LEGS * BIAS_LEG_UNITS
        self.mirror_width_um = CORE_UNITS * CORE_UNIT_W_UM + self.bias_units * BIAS_LEG_W_UM
        self.load_fixed = self.mirror_width_um * per_width + WIRE_VG + COMP_CAP
        self.aim(GBW_HZ)
        unit_current = CORE_UNIT_CURRENT * (BIAS_LEG_W_UM / BIAS_LEG_L_UM) \
            / (CORE_UNIT_W_UM / CORE_UNIT_L_UM)
        self.leg_current = BIAS_LEG_UNITS * unit_current

    def aim(self, gbw):
        self.gbw = gbw
        self.omega_u = 2.0 * math.pi * gbw / CORE_GAIN

    def fitted(self, device_type, length):
        return self.fits[(device_type, length)]

    def per_width(self, device_type, length, ic, column):
        """Table column per um of width at IC, as fit.at_ic, from sorted copies."""
        key = (device_type, length, column)
        if key not in self.columns:
            device = self.devices[key[:2]]
            order = np.argsort(device["ids"], kind="stable")
            self.columns[key] = (np.log(np.asarray(device["ids"])[order]),
                                 np.log(np.abs(np.asarray(device[column])[order])))
        log_ids, log_values = self.columns[key]
        fitted = self.fits[key[:2]]
        target = math.log(ic * fitted["ispec"])
        if not log_ids[0] < target < log_ids[-1]:
            raise fit.FitError("IC %g lies outside the swept current range" % ic)
        return math.exp(float(np.interp(target, log_ids, log_values))) / fitted["w_um"]

    # operating choice

    def self_load(self, ic, input_fit):
        """C_w L of the input: output cascode drains per unit of the input's W/L."""
        total = 0.0
        for device_type in ("pmos", "nmos"):
            length = CASCODE_L_UM[device_type]
            cascode = self.fitted(device_type, length)
            drain = self.per_width(device_type, length, ic, "cdrain")
            total += drain * length * BRANCH_RATIO * input_fit["ispec_sq"] / cascode["ispec_sq"]
        return total

    def normalised(self, input_fit, ic):
        n_ut = input_fit["n"] * thermal_voltage()
        omega_l = input_fit["ispec_sq"] / (n_ut * self.load_fixed)
        omega = self.omega_u / omega_l
        kappa = self.self_load(ic, input_fit) / self.load_fixed
        return omega, kappa

    def input_current(self, input_length, ic):
        """Input device current for the loop unity gain, (9a) with C_w at this IC."""
        input_fit = self.fitted("nmos", input_length)
        omega, kappa = self.normalised(input_fit, ic)
        margin = float(ekv.gms(ic, input_fit["lambda_c"])) - kappa * omega
        if margin <= 0.0:
            return math.inf
        return ic / margin * input_fit["ispec_sq"] * omega

    def optimum(self, input_length):
        """IC_opt of (9a), iterated because C_w depends slightly on IC, and the IC used."""
        input_fit = self.fitted("nmos", input_length)
        ic = 0.1
        for _ in range(50):
            omega, kappa = self.normalised(input_fit, ic)
            following = ekv.ic_opt_numeric(kappa * omega, input_fit["lambda_c"])
            if abs(following - ic) < 1e-6 * following:
                break
            ic = following
        else:
            raise SizingError("IC_opt did not converge for input L = %g um" % input_length)
        omega, kappa = self.normalised(input_fit, following)
        used = ekv.highest_within(lambda level: self.input_current(input_length, level),
                                  following, RULE_IC_MAX, CURRENT_WINDOW)
        return {
            "ic_numeric": following,
            "ic_numeric_no_vs": ekv.ic_opt_numeric(kappa * omega, 0.0),
            "ic_closed": ekv.ic_opt_closed(kappa * omega),
            "omega": omega, "kappa": kappa, "kappa_omega": kappa * omega,
            "ic_used": used,
            "current_opt": self.input_current(input_length, following),
            "current_used": self.input_current(input_length, used),
        }

    # devices

    def device(self, name, device_type, length, current, width, fingers):
        fitted = self.fitted(device_type, length)
        row = {"name": name, "type": device_type, "l_um": length, "w_um": width,
               "ng": fingers, "finger_um": width / fingers, "current": current,
               "count": 2 if name in PAIRED else 1, "modes": {}}
        for mode, divider in MODES:
            level = ic_of(fitted, current / divider, width, length)
            row["modes"][mode] = {
                "current": current / divider,
                "ic": level,
                "gm_id": gm_over_id(fitted, level),
                "gm": current / divider * gm_over_id(fitted, level),
                "vdsat": saturation_voltage(level),
            }
        return row

    def sized(self, name, device_type, length, current, ic, rounded):
        width = width_um(self.fitted(device_type, length), current, ic)
        if not rounded:
            return self.device(name, device_type, length, current, width, 1)
        fingers = finger_count(width)
        finger = on_grid(width / fingers)
        return self.device(name, device_type, length, current, finger * fingers, fingers)

    def family(self, sink_length, current_in, current_branch, ic):
        """nbias diode, tail and sinks in whole fingers of one width.

        Their currents are set by the finger counts against the bias leg, so the
        tail is rounded up to keep the loop unity gain.
        """
        fitted = self.fitted("nmos", sink_length)
        for diode_fingers in range(1, DIODE_FINGERS_MAX + 1):
            unit = self.leg_current / diode_fingers
            finger = width_um(fitted, unit, ic)
            if finger > FINGER_MAX_UM:
                continue
            tail_fingers = math.ceil(2.0 * current_in / unit - 1e-9)
            sink_fingers = max(round(current_branch / unit), 1)
            if tail_fingers * unit <= 2.0 * current_in * (1.0 + FAMILY_ROUNDING):
                return diode_fingers, tail_fingers, sink_fingers, on_grid(finger), unit
        raise SizingError("no nbias diode of up to %d fingers rounds the tail within %g %%"
                          % (DIODE_FINGERS_MAX, FAMILY_ROUNDING * 100))

    def ncas_diode(self, cascode_ic_low_power):
        """Widest ncas diode that keeps the sinks SINK_VDS_UT above VSS in low-power mode."""
        length = CASCODE_L_UM["nmos"]
        target = float(ekv.pinch_off_norm(cascode_ic_low_power)) + SINK_VDS_UT
        ic_low_power = float(np.log1p(np.exp(target / 2.0)) ** 2)
        width = on_grid(width_um(self.fitted("nmos", length), self.leg_current / MODE_RATIO,
                                 ic_low_power), round_down=True)
        if width < WIDTH_MIN_UM:
            raise SizingError("the ncas diode would be %.2f um wide, under %.2f um"
                              % (width, WIDTH_MIN_UM))
        return width

    def layout(self, ic, lengths, rounded):
        """Every device at one IC, in whole fingers on the width grid when rounded."""
        input_length, fold_length, sink_length = lengths
        current_in = self.input_current(input_length, ic)
        if not math.isfinite(current_in):
            return None
        current_branch = BRANCH_RATIO * current_in
        nbias = "nmos", sink_length
        table = {}
        if rounded:
            diode_fingers, tail_fingers, sink_fingers, finger, unit = self.family(
                sink_length, current_in, current_branch, ic)
            current_in = tail_fingers * unit / 2.0
            current_branch = sink_fingers * unit
            for name, fingers in (("nbias diode", diode_fingers), ("tail", tail_fingers),
                                  ("sink", sink_fingers)):
                table[name] = self.device(name, *nbias, fingers * unit, finger * fingers, fingers)
        else:
            table["tail"] = self.sized("tail", *nbias, 2.0 * current_in, ic, False)
            table["sink"] = self.sized("sink", *nbias, current_branch, ic, False)
            table["nbias diode"] = self.sized("nbias diode", *nbias, self.leg_current, ic, False)
        current_fold = current_in + current_branch
        for name, device_type, length, current in (
                ("input", "nmos", input_length, current_in),
                ("tail cascode", "nmos", CASCODE_L_UM["nmos"], 2.0 * current_in),
                ("fold", "pmos", fold_length, current_fold),
                ("pcascode", "pmos", CASCODE_L_UM["pmos"], current_branch),
                ("ncascode", "nmos", CASCODE_L_UM["nmos"], current_branch)):
            table[name] = self.sized(name, device_type, length, current, ic, rounded)
        cascode_ic = table["ncascode"]["modes"]["low power"]["ic"]
        width = self.ncas_diode(cascode_ic)
        table["ncas diode"] = self.device("ncas diode", "nmos", CASCODE_L_UM["nmos"],
                                          self.leg_current, width, 1)
        return {"ic": ic, "lengths": lengths, "rounded": rounded,
                "devices": [table[name] for name in DEVICES],
                "by_name": table, "figures": self.figures(table)}

    # figures

    def capacitance(self, row, column, mode="fast"):
        ic = row["modes"][mode]["ic"]
        return self.per_width(row["type"], row["l_um"], ic, column) * row["w_um"]

    def figures(self, table):
        input_row = table["input"]
        fold = table["fold"]
        pcascode = table["pcascode"]
        ncascode = table["ncascode"]
        sink = table["sink"]
        sigma = {name: AVT[table[name]["type"]]
                 / math.sqrt(table[name]["w_um"] * table[name]["l_um"])
                 for name in ("input", "fold", "sink")}
        load_self = self.capacitance(pcascode, "cdrain") + self.capacitance(ncascode, "cdrain")
        load_vg = self.load_fixed + load_self
        area = sum(row["count"] * row["w_um"] * row["l_um"]
                   for name, row in table.items() if name not in BIAS_CELL)
        result = {"sigma": sigma, "load_self": load_self, "load_vg": load_vg, "area_um2": area,
                  "input_cap": self.capacitance(input_row, "cgg"), "modes": {}}
        for mode, _ in MODES:
            def value(row, quantity):
                return row["modes"][mode][quantity]

            def gds(row):
                return self.per_width(row["type"], row["l_um"], value(row, "ic"), "gds") \
                    * row["w_um"]

            gm_in = value(input_row, "gm")
            weights = {"input": 1.0, "fold": value(fold, "gm") / gm_in,
                       "sink": value(sink, "gm") / gm_in}
            offset = math.sqrt(2.0 * sum((weights[name] * sigma[name]) ** 2 for name in sigma))
            up = (gds(fold) + gds(input_row)) * gds(pcascode) / value(pcascode, "gm")
            down = gds(sink) * gds(ncascode) / value(ncascode, "gm")
            gbw = gm_in * CORE_GAIN / (2.0 * math.pi * load_vg)
            fold_node = (2.0 * self.capacitance(fold, "cgg", mode)
                         + self.capacitance(fold, "cdrain", mode)
                         + self.capacitance(input_row, "cdrain", mode)
                         + self.capacitance(pcascode, "cgg", mode) + WIRE_FOLD)
            output_fold = (self.capacitance(fold, "cdrain", mode)
                           + self.capacitance(input_row, "cdrain", mode)
                           + self.capacitance(pcascode, "cgg", mode) + WIRE_OUTPUT_FOLD)
            poles = {}
            for node, cap, row in (("fl (fold gm)", fold_node, fold),
                                   ("fr (pcascode gm)", output_fold, pcascode)):
                frequency = value(row, "gm") / (2.0 * math.pi * cap)
                poles[node] = {"cap": cap, "gm": value(row, "gm"), "frequency": frequency,
                               "ratio": frequency / gbw}
            result["modes"][mode] = {
                "phase": self.phase(gbw, self.capacitance(input_row, "cgg", mode), poles),
                "current": 2.0 * value(fold, "current"),
                "current_max": CURRENT_MAX[mode],
                "bias_current": BIAS_LEGS * self.leg_current / (1.0 if mode == "fast"
                                                                 else MODE_RATIO),
                "gm_in": gm_in, "gbw": gbw, "gain": gm_in / (up + down),
                "weights": weights, "offset": offset, "poles": poles,
            }
        return result

    @staticmethod
    def phase(gbw, input_cap, poles):
        """Phase margin at the loop's worst point, with the lag of each part."""
        unity = gbw * UNITY_GAIN_RISE
        tap = TAP_SOURCE[:2] + (TAP_SOURCE[2] + input_cap, TAP_SOURCE[3])
        va = VA_SOURCE[:2] + (VA_SOURCE[2] + INM_CAP * MIM_WORST + input_cap, VA_SOURCE[3])
        fold = poles["fl (fold gm)"]["ratio"]
        output = poles["fr (pcascode gm)"]["ratio"]
        lags = {
            "input": input_lag(unity, tap, va),
            "fold": math.degrees(math.atan(1.0 / fold) - math.atan(0.5 / fold)),
            "output": math.degrees(math.atan(1.0 / output)),
        }
        return {"unity": unity, "lags": lags, "margin": 90.0 - sum(lags.values())}

    def as_built(self):
        return self.evaluate(AS_BUILT)

    def evaluate(self, sizes):
        """Devices given as type, L, fingers and finger width, at the currents their
        finger counts set."""
        unit = self.leg_current / sizes["nbias diode"][2]
        tail = sizes["tail"][2] * unit
        branch = sizes["sink"][2] * unit
        currents = {"input": tail / 2.0, "tail": tail, "tail cascode": tail,
                    "fold": tail / 2.0 + branch, "pcascode": branch, "ncascode": branch,
                    "sink": branch, "nbias diode": self.leg_current,
                    "ncas diode": self.leg_current}
        table = {}
        for name in DEVICES:
            device_type, length, fingers, finger = sizes[name]
            table[name] = self.device(name, device_type, length, currents[name],
                                      finger * fingers, fingers)
        return {"devices": [table[name] for name in DEVICES], "by_name": table,
                "figures": self.figures(table)}

    def attempt(self, ic, lengths):
        """Rounded layout at one IC and its failures, so the search sees whole fingers."""
        try:
            candidate = self.layout(ic, lengths, True)
        except SizingError as error:
            return None, [str(error)]
        return candidate, self.failures(candidate)

    @staticmethod
    def failures(candidate):
        if candidate is None:
            return ["the loop unity gain cannot be reached"]
        figures = candidate["figures"]
        reasons = []
        for mode, _ in MODES:
            current = figures["modes"][mode]["current"]
            if current > CURRENT_MAX[mode]:
                reasons.append("the %s current would be %.3f uA" % (mode, current * 1e6))
        offset = max(figures["modes"][mode]["offset"] for mode, _ in MODES)
        if offset > OFFSET_LIMIT:
            reasons.append("the offset sigma would be %.3f mV" % (offset * 1e3))
        if figures["input_cap"] > INPUT_CAP_MAX:
            reasons.append("the input gate capacitance would be %.3f pF"
                           % (figures["input_cap"] * 1e12))
        margin = min(figures["modes"][mode]["phase"]["margin"] for mode, _ in MODES)
        if margin < PHASE_MARGIN_MIN:
            reasons.append("the phase margin would be %.1f degrees at the worst point" % margin)
        ratio = min(pole["ratio"] for mode, _ in MODES
                    for pole in figures["modes"][mode]["poles"].values())
        if ratio < POLE_RATIO_MIN:
            reasons.append("a non-dominant pole would sit only %.2f times above the loop "
                           "unity gain" % ratio)
        return reasons

    @staticmethod
    def choose(candidates):
        return min(candidates, key=lambda candidate: (candidate["figures"]["area_um2"],
                                                      candidate["lengths"]))

    def search(self):
        """Lengths at the IC used; a lower IC only where no set of lengths fits there.

        Returns the choice, None where no set fits at any IC, the optima, and the
        closest miss of each input length: at the IC of the rule where a lower IC
        was chosen, over every IC tried where no set fits.
        """
        optima = {length: self.optimum(length) for length in SEARCH_L_UM}
        sets = [lengths for lengths in itertools.product(SEARCH_L_UM, repeat=3)
                if lengths[2] <= NBIAS_L_MAX_UM]
        at_used = []
        misses = {}
        for lengths in sets:
            candidate, reasons = self.attempt(optima[lengths[0]]["ic_used"], lengths)
            if not reasons:
                at_used.append(candidate)
            else:
                closer(misses, candidate, reasons, lengths)
        if at_used:
            return self.choose(at_used), optima, None
        lowered = []
        closest = dict(misses)
        for lengths in sets:
            optimum = optima[lengths[0]]
            steps = int(math.floor(IC_STEPS_PER_DECADE
                                   * math.log10(optimum["ic_used"] / optimum["ic_numeric"])))
            for step in range(steps + 1):
                ic = optimum["ic_used"] * 10.0 ** (-step / IC_STEPS_PER_DECADE)
                candidate, reasons = self.attempt(ic, lengths)
                if not reasons:
                    lowered.append(candidate)
                    break
                closer(closest, candidate, reasons, lengths)
        if not lowered:
            return None, optima, closest
        return self.choose(lowered), optima, misses

    # bias checks

    def headroom(self, table):
        """VG range at typical with both output cascodes saturated."""
        fold, pcascode = table["fold"], table["pcascode"]
        vsg_fold = gate_voltage(self.devices[("pmos", fold["l_um"])],
                                fold["current"] / fold["w_um"])
        vsg_pcascode = gate_voltage(self.devices[("pmos", pcascode["l_um"])],
                                    pcascode["current"] / pcascode["w_um"])
        result = {"vsg_fold": vsg_fold, "vsg_pcascode": vsg_pcascode, "modes": {}}
        for mode, _ in MODES:
            levels = {name: row["modes"][mode] for name, row in table.items()}
            sink_vds = thermal_voltage() * float(
                ekv.pinch_off_norm(levels["ncas diode"]["ic"])
                - ekv.pinch_off_norm(levels["ncascode"]["ic"]))
            high = VDD_TYPICAL - vsg_fold - levels["pcascode"]["vdsat"]
            low = sink_vds + levels["ncascode"]["vdsat"]
            result["modes"][mode] = {
                "sink_vds": sink_vds, "sink_vdsat": levels["sink"]["vdsat"],
                "vg_high": high, "vg_low": low,
                "nl": VDD_TYPICAL - vsg_fold - vsg_pcascode,
            }
        result["vg_typical"] = VDD_TYPICAL - self.core_vsg
        return result

    def floors(self, table):
        """Low-power current against the fast and hot current at VGS = 0."""
        rows = []
        for name, diode_name in GATE_SET_BY.items():
            row = table[name]
            diode = table[diode_name]
            key = (row["type"], row["l_um"])
            ratio = row["modes"]["low power"]["ic"] / floor_ic(self.floor_devices, self.fits, key)
            density = diode["modes"]["low power"]["current"] / diode["w_um"]
            hot = self.floor_devices[key]
            saturated = gate_voltage(hot, density)
            own = diode_voltage(hot, density, HOT_C)
            gain = 1.0 / -math.expm1(-own / thermal_voltage(HOT_C))
            enough = DIODE_VGS_UT * thermal_voltage(HOT_C)
            needed = (_log_interp_v(enough, *_by_voltage(hot)) * -math.expm1(-DIODE_VGS_UT)
                      * row["l_um"] / self.fits[key]["ispec_sq"] * MODE_RATIO)
            rows.append({"name": name, "diode": diode_name, "ratio": ratio,
                         "vgs_saturated": saturated, "vgs_diode": own, "mirror_gain": gain,
                         "ic_needed": needed})
        return rows

    def aimed(self):
        """Search at the target unity gain, lowered in steps until a set of lengths fits."""
        missed = []
        for step in range(UNITY_GAIN_STEPS + 1):
            gbw = GBW_HZ * 10.0 ** (-step / UNITY_GAIN_STEPS_PER_DECADE)
            self.aim(gbw)
            final, optima, forced = self.search()
            if final is not None:
                return final, optima, forced, missed
            missed.append({"gbw": gbw, "misses": forced})
        raise SizingError("no IC between IC_opt and the IC of the rule and no choice of lengths "
                          "meets the limits at a loop unity gain of %.3f MHz or more"
                          % (missed[-1]["gbw"] * 1e-6))

    def design(self):
        final, optima, forced, missed = self.aimed()
        best = final
        optimum = optima[best["lengths"][0]]
        compare = {label: self.layout(ic, best["lengths"], False)
                   for label, ic in (("IC_opt", optimum["ic_numeric"]),
                                     ("IC of the rule", optimum["ic_used"]),
                                     ("IC used", best["ic"]))}
        input_length = best["lengths"][0]
        return {
            "fits": self.fits,
            "cgew": {device_type: fit.extrinsic_capacitance(self.devices, self.fits, device_type)
                     for device_type in ("nmos", "pmos")},
            "floor_ics": {key: floor_ic(self.floor_devices, self.fits, key)
                          for key in sorted(self.fits)},
            "core_vsg": self.core_vsg,
            "mirror_width_um": self.mirror_width_um,
            "bias_units": self.bias_units,
            "leg_current": self.leg_current,
            "load_fixed": self.load_fixed,
            "c_w": self.self_load(best["ic"], self.fitted("nmos", input_length)) / input_length,
            "optimum": optimum,
            "optima": optima,
            "ic": best["ic"],
            "lengths": best["lengths"],
            "gbw": self.gbw,
            "missed": missed,
            "forced": forced,
            "compare": compare,
            "final": final,
            "table": final["devices"],
            "figures": final["figures"],
            "headroom": self.headroom(final["by_name"]),
            "floors": self.floors(final["by_name"]),
            "as_built": self.as_built(),
            "recorded": [{"label": label, "evaluated": self.evaluate(sizes), "margin": margin,
                          "unity": unity} for label, sizes, margin, unity in RECORDED],
            "search_run": sizes_of(final["devices"]) == SEARCH_RUN,
        }


def design(devices, floor_devices):
    return Amplifier(devices, floor_devices).design()
