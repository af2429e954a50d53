"""Sizing of the cascode output stage: switching and cascode groups, tail mirror, cascode reference,
replica, keep-alive and VCCL.

`size` turns a DriverSpec into a typed OutputStage from the equations below, and `levels` evaluates
the DC levels of a sized stage at any corner, supply, temperature, ISET and data state with the same
equations, so that the sizing can be checked against the headroom bench.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from tats import kit
from tats import laser
from tats.bound import edge, network
from tats.circuit import Subcircuit
from tats.spec import DriverSpec, Load


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    value: float
    width: float
    length: float

    @classmethod
    def of(cls, value: float, width: float) -> "Resistor":
        length = kit.rppd_length(value, width)
        return cls(kit.rppd_resistance(width, length), width, length)

    @classmethod
    def at_length(cls, value: float, length: float) -> "Resistor":
        """Width for a value at a fixed body length, so that resistors of one length track."""
        sheet = kit.RPPD_SHEET["typ"]
        width = (sheet * length + 2 * kit.RPPD_HEAD) / value
        width = round(width / 5e-9) * 5e-9
        if width < kit.RPPD_MIN_WIDTH:
            raise SizingError(f"a {value:.0f} ohm rppd of length {length} would be narrower than allowed")
        return cls(kit.rppd_resistance(width, length), width, length)

    def at(self, passive: str, temp: float = 27.0) -> float:
        return kit.rppd_resistance(self.width, self.length, passive, temp)


# Own connection of each mirror resistor, as the layout draws it: a link from the emitter plate to a pad
# over the rppd's upper head and Via1 down to it, and a stack from its ground head to the shared ground.
# The tail's stack climbs to the TopMetal1 ground riser, the reference's to the Metal4 Kelvin wire. The
# tail's plate and link are doubled on Metal3; the reference's link passes under the Metal3 base line.
TAIL_EMITTER_CUTS = ("Via1",)
TAIL_GROUND_CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
TAIL_LINK = ("Metal2", "Metal3")
REFERENCE_EMITTER_CUTS = ("Via1",)
REFERENCE_GROUND_CUTS = ("Via1", "Via2", "Via3")
REFERENCE_LINK = ("Metal2",)


@dataclass(frozen=True)
class Connection:
    """Own connection of one mirror resistor, in series with it: the cuts of each via level on the
    emitter side and on the ground side, and the squares of metal on the way, each on one metal or on
    metals laid over one another."""

    emitter_cuts: tuple[tuple[str, int], ...]
    ground_cuts: tuple[tuple[str, int], ...]
    squares: tuple[tuple[tuple[str, ...], float], ...]

    def resistance(self, interconnect: str = "typ", temp: float = 27.0, cut_tc: float = 0.0) -> float:
        cuts = sum(kit.cut_resistance(level, interconnect, temp, cut_tc) / count
                   for level, count in self.emitter_cuts + self.ground_cuts)
        metal = sum(squares / sum(1 / kit.sheet_resistance(layer, interconnect, temp) for layer in layers)
                    for layers, squares in self.squares)
        return cuts + metal

    def cut_resistance(self, interconnect: str = "typ") -> float:
        return sum(kit.cut_resistance(level, interconnect) / count for level, count in self.emitter_cuts + self.ground_cuts)

    @property
    def emitter(self) -> dict[str, int]:
        return dict(self.emitter_cuts)

    @property
    def ground(self) -> dict[str, int]:
        return dict(self.ground_cuts)


def plate_squares(nx: int) -> float:
    """Squares of the npn13G2's Metal2 emitter plate for its emitters' current, which enters evenly along the
    plate and leaves at its end."""
    return nx * kit.NPN_PITCH / (3 * kit.NPN_EMITTER_PLATE_WIDTH)


def plan_connection(resistor: float, emitter: tuple[str, ...], ground: tuple[str, ...], nx: int,
                    link: tuple[str, ...], link_squares: float, fraction: float) -> Connection:
    """Cuts for a connection whose cuts come to fraction of its resistor, that target shared evenly over its
    via levels, with the emitter plate and link_squares of link and pad on the way, both on the metals of link."""
    share = fraction * resistor / (len(emitter) + len(ground))

    def cuts(levels: tuple[str, ...]) -> tuple[tuple[str, int], ...]:
        return tuple((level, math.ceil(kit.cut_resistance(level) / share - 1e-9)) for level in levels)

    return Connection(cuts(emitter), cuts(ground), ((link, plate_squares(nx) + link_squares),))


@dataclass(frozen=True)
class Capacitor:
    value: float
    width: float
    length: float

    @classmethod
    def square(cls, value: float) -> "Capacitor":
        side = math.sqrt(value / kit.CMIM_AREA)
        side = round(side / 5e-9) * 5e-9
        return cls(kit.cmim_capacitance(side, side), side, side)


@dataclass(frozen=True)
class Choices:
    """Design choices that the equations start from."""

    switch_current_per_emitter: float = 1e-3
    group_nx: int = 10
    reference_devices: int = 4
    reference_nx: int = 1
    tail_nx: int = 10
    gain_nominal: float = 100.0
    degeneration: float = 0.12
    mirror_resistor_length: float = 5e-6
    cascode_emitter: float = 0.92
    switch_vce: float = 0.38
    swing: float = 0.30
    keep_alive_nx: int = 2
    keep_alive_degeneration: float = 0.20
    cascode_reference_current: float = 2.5e-3
    cascode_reference_nx: int = 3
    replica_current: float = 0.5e-3
    vccl_drop: float = 1.0
    vccl_reference_current: float = 0.2e-3
    vccl_load_current: float = 0.3e-3
    driver_current: float = 1.8e-3
    driver_width: float = 200e-6
    driver_length: float = 0.45e-6
    driver_fingers: int = 20
    common_base_offset: float = 0.25
    common_base_bias_current: float = 0.15e-3
    base_line_decoupling: float = 5e-12
    iset_compensation: float = 2e-12
    cascode_decoupling: float = 2e-12
    model_margin: float = 0.01
    # The cuts of each mirror resistor's own connection come to this fraction of its rppd, the same on tail
    # and reference, so that the cuts' spread (5 to 20 ohm for the typical 9) moves both sides alike. The
    # tail's 9 um heads hold three rows of 22 Via1, which sets how low the fraction can go.
    connection_cut_fraction: float = 0.006
    # Squares of each emitter link as drawn, past the plate: for the tail the rise beside the resistor with
    # its bends (2) and the spread along the 1.4 um pad over its 9.2 um head (9.2 / 3 / 1.4), on Metal2
    # and Metal3; for the reference the run along the plate's height to the rise (9), the rise and its bends
    # (1.5) and the entry into the narrow pad (0.5).
    tail_link_squares: float = 4.0
    reference_link_squares: float = 11.0
    resistor_width: float = 1e-6
    snubber_resistor_width: float = 10e-6
    drive_time_constant: float = 130e-12
    bound_margin: float = 0.05


@dataclass(frozen=True)
class OutputStage:
    spec: DriverSpec
    choices: Choices
    group_devices: int
    cascode_devices: int
    cascode_nx: int
    tail_devices: int
    reference_resistor: Resistor
    tail_resistor: Resistor
    reference_connection: Connection
    tail_connection: Connection
    mismatch_sigma: float
    cascode_upper: Resistor
    cascode_lower: Resistor
    replica_upper: Resistor
    replica_lower: Resistor
    keep_alive_feed: Resistor
    keep_alive_diode_resistor: Resistor
    keep_alive_sink_resistor: Resistor
    vccl_upper: Resistor
    vccl_lower: Resistor
    vccl_load: Resistor
    driver_pulldown: Resistor
    common_base_feed: Resistor
    common_base_offset: Resistor
    base_line_cap: Capacitor
    iset_cap: Capacitor
    cascode_cap: Capacitor
    snubber_resistor: Resistor
    snubber_cap: Capacitor
    snubber_current: float
    amplitude: dict[str, float] = field(default_factory=dict)
    connected_amplitude: dict[str, float] = field(default_factory=dict)

    @property
    def connections(self) -> tuple[float, float]:
        """Typical resistance of the reference's and the tail's own connection at 27 C."""
        return self.reference_connection.resistance(), self.tail_connection.resistance()

    @property
    def gain(self) -> float:
        """Ratio of the emitter resistances, each rppd with its own connection."""
        reference, tail = self.connections
        return self.tail_devices * (self.reference_resistor.value + reference) / (
            self.choices.reference_devices * (self.tail_resistor.value + tail))


@dataclass(frozen=True)
class Condition:
    passive: str
    hbt: str
    vcc: float
    temp: float
    iset: float
    data_high: bool = True

    @classmethod
    def at_corner(cls, name: str, iset: float, data_high: bool = True, temp: float | None = None,
                  vcc: float | None = None) -> "Condition":
        corner = kit.CORNERS[name]
        return cls(corner.passive, corner.hbt, corner.vcc if vcc is None else vcc,
                   corner.temp if temp is None else temp, iset, data_high)


def _vbe(current: float, nx: int, condition: Condition) -> float:
    return kit.vbe(max(current, 1e-9) / nx, condition.hbt, condition.temp)


def _alpha(current: float, nx: int, condition: Condition) -> float:
    b = kit.beta(current / nx, condition.hbt, condition.temp)
    return b / (b + 1)


def mirror_tail(reference: Resistor, tail: Resistor, tail_devices: int, choices: Choices,
                condition: Condition, connections: tuple[float, float] = (0.0, 0.0)) -> float:
    """Tail current for an ISET, from the base line that the reference sets. connections are the
    resistances in series with each reference and each tail rppd."""
    if condition.iset <= 0:
        return 0.0
    nr, nt = choices.reference_devices, tail_devices
    reference_current = condition.iset / _alpha(condition.iset, choices.reference_nx, condition) / nr
    rr = reference.at(condition.passive) + connections[0]
    rt = tail.at(condition.passive) + connections[1]
    base_line = _vbe(reference_current, choices.reference_nx, condition) + reference_current * rr
    vce_reference = base_line - reference_current * rr + choices.common_base_offset
    vce_tail = choices.switch_vce

    current = reference_current * rr / rt
    for _ in range(60):
        error = _vbe(current, choices.tail_nx, condition) + current * rt - base_line
        slope = kit.thermal_voltage(condition.temp) / current + rt
        current = max(current - error / slope, 1e-9)
    early = (1 + vce_tail / kit.EARLY_VOLTAGE) / (1 + vce_reference / kit.EARLY_VOLTAGE)
    return nt * current * early


def modulation_amplitude(reference: Resistor, tail: Resistor, tail_devices: int, group_devices: int,
                         choices: Choices, condition: Condition, connections: tuple[float, float] = (0.0, 0.0)) -> float:
    tail_current = mirror_tail(reference, tail, tail_devices, choices, condition, connections)
    if tail_current == 0:
        return 0.0
    group_nx = group_devices * choices.group_nx
    return tail_current * _alpha(tail_current, group_nx, condition) ** 2


def mismatch_sigma(choices: Choices, tail_devices: int, temp: float = 27.0) -> float:
    """Relative sigma of the tail current from the kit's IS and rppd mismatch."""
    vt = kit.thermal_voltage(temp)
    spread = math.sqrt(1 / choices.reference_devices + 1 / tail_devices)
    from_is = kit.MISMATCH_IS_SIGMA * vt / (choices.degeneration + vt) * spread
    from_resistor = kit.MISMATCH_RPPD_SIGMA * choices.degeneration / (choices.degeneration + vt) * spread
    return math.hypot(from_is, from_resistor)


@dataclass(frozen=True)
class BoundFigure:
    """The cascode bound at one corner: the modulation current against the largest whose collector excursion,
    Reff times the current, fits between Vsat and BVCEO. The collector network is driven by a ramp at the pair's
    steepest slope, and Reff is the worse of the laser's dark and lit states."""

    corner: str
    current: float
    current_per_emitter: float
    vsat: float
    edge: float
    ramp: float
    window: float
    reff: float
    laser_state: str
    laser_resistance: float
    bond_wire_edge: float
    limit: float
    snubber_rms: float

    @property
    def margin(self) -> float:
        return self.limit - self.current


def collector_network(load: Load, laser_resistance: float, snubber_resistance: float = 0.0,
                      snubber_capacitance: float = 0.0) -> network.Network:
    return network.Network(load.cpad, load.lpkg, load.rterm, load.z0, load.tline, load.rmatch, load.lmodule,
                           load.cmodule, laser_resistance, snubber_resistance, snubber_capacitance)


def bound_figure(spec: DriverSpec, choices: Choices, switch_devices: int, cascode_emitters: int,
                 snubber_resistor: Resistor, snubber_capacitance: float, amplitude: float, sigma: float,
                 corner: str) -> BoundFigure:
    """The bound at a corner. A current per emitter past ICMAX or outside the Vsat table raises."""
    at = kit.CORNERS[corner]
    load = spec.load
    current = amplitude * (1 + spec.modulation.mismatch_sigmas * sigma)
    keep_alive = spec.modulation.keep_alive_fraction * spec.modulation.imod_min
    per_emitter = (current + keep_alive) / cascode_emitters
    if per_emitter > spec.breakdown.icmax_emitter:
        raise SizingError(f"{1e3 * per_emitter:.2f} mA per emitter exceeds ICMAX ({1e3 * spec.breakdown.icmax_emitter:.2f} mA)")
    vsat = kit.vsat(per_emitter, at.hbt, at.temp)
    emitter_resistance = kit.emitter_resistance(choices.group_nx, at.hbt, at.temp) / switch_devices
    found = edge.pair_edge(current, emitter_resistance, kit.thermal_voltage(at.temp), choices.drive_time_constant,
                           choices.swing)

    # the laser dark while this side sinks the current, lit while it carries only the keep-alive
    states = {"dark": load.laser_current(at.vcc, current + keep_alive), "lit": load.laser_current(at.vcc, keep_alive)}
    responses = {}
    for state, laser_current in states.items():
        resistance = laser.small_signal_resistance(laser_current)
        circuit = collector_network(load, resistance, snubber_resistor.at(at.passive),
                                    snubber_capacitance * kit.CMIM_CORNER[at.passive])
        responses[state] = (resistance, network.excursion(circuit, found.ramp))
    state = max(responses, key=lambda name: responses[name][1].reff)
    resistance, worst = responses[state]
    limit = (spec.breakdown.bvceo - vsat) / worst.reff
    # one edge a bit, the densest pattern, for the snubber's RMS current
    return BoundFigure(corner, current, per_emitter, vsat, found.rise, found.ramp, found.window, worst.reff, state,
                       resistance, worst.bond_wire_edge, limit, worst.snubber_rms(current, spec.bitrate))


def snubber(spec: DriverSpec, choices: Choices, group_devices: int, amplitudes: dict[str, float], sigma: float,
            width: float) -> tuple[Resistor, Capacitor, float]:
    """The constant-resistance collector snubber of the given resistor width, and its largest RMS current over the
    corners. With Rs = RL and Cs = Lpkg/RL², where RL is Rterm in parallel with Z0, the snubber and the bond wire's
    branch show the collector RL at every frequency. A stage whose bound then lacks its margin at a corner is
    refused."""
    c = choices
    rl = spec.load.high_frequency_resistance
    resistor = Resistor.of(rl, width)
    capacitor = Capacitor.square(spec.load.lpkg / rl ** 2)
    figures = [bound_figure(spec, c, group_devices, group_devices * c.group_nx, resistor, capacitor.value,
                            amplitudes[corner], sigma, corner) for corner in kit.CORNERS]
    for figure in figures:
        if figure.limit < figure.current * (1 + c.bound_margin):
            raise SizingError(f"the cascode bound at {figure.corner}, {1e3 * figure.limit:.2f} mA, is not "
                              f"{100 * c.bound_margin:.0f} % above the {1e3 * figure.current:.2f} mA that the stage "
                              f"carries (Reff {figure.reff:.2f} ohm, Vsat {figure.vsat:.3f} V)")
    return resistor, capacitor, max(figure.snubber_rms for figure in figures)


# The snubber resistor is sized again at most this many times while its width follows its current.
SNUBBER_PASSES = 4


def size(spec: DriverSpec, choices: Choices = Choices()) -> OutputStage:
    kit.check_kit(spec.kit)
    c = choices
    imod = spec.modulation.imod_min
    iset_max = spec.modulation.iset_max

    # switching and cascode groups
    if c.switch_current_per_emitter > spec.breakdown.icmax_emitter:
        raise SizingError(f"{1e3 * c.switch_current_per_emitter:.2f} mA per emitter exceeds ICMAX "
                          f"({1e3 * spec.breakdown.icmax_emitter:.2f} mA)")
    group_devices = math.ceil(imod / (c.group_nx * c.switch_current_per_emitter) - 1e-9)

    # tail mirror, current densities matched
    reference_emitters = c.reference_devices * c.reference_nx
    if c.reference_devices < 4:
        raise SizingError("the mirror's reference needs at least four instances against IS mismatch")
    tail_devices = round(c.gain_nominal * reference_emitters / c.tail_nx)
    reference_current = iset_max / c.reference_devices
    reference = Resistor.at_length(c.degeneration / reference_current, c.mirror_resistor_length)

    sigma = mismatch_sigma(c, tail_devices)
    typical = Condition.at_corner("tt", iset_max)
    slow = Condition.at_corner("slow_hot", iset_max)
    needed = {"slow_hot": imod * (1 + c.model_margin),
              "tt": imod * (1 + spec.modulation.mismatch_sigmas * sigma) * (1 + c.model_margin)}

    def amplitude(resistor: Resistor, condition: Condition, joined: tuple[float, float]) -> float:
        return modulation_amplitude(reference, resistor, tail_devices, group_devices, c, condition, joined)

    def trim(joined: tuple[float, float]) -> Resistor:
        """The tail resistor, in series with its connection, for the stricter of the two needs, by bisection."""
        low, high = 0.8 * nominal_tail, 1.2 * nominal_tail
        for _ in range(60):
            middle = (low + high) / 2
            trial = Resistor.at_length(middle, c.mirror_resistor_length)
            if amplitude(trial, slow, joined) >= needed["slow_hot"] and amplitude(trial, typical, joined) >= needed["tt"]:
                low = middle
            else:
                high = middle
        found = Resistor.at_length(low, c.mirror_resistor_length)
        if amplitude(found, slow, joined) < needed["slow_hot"] or amplitude(found, typical, joined) < needed["tt"]:
            found = Resistor.at_length(low - 5e-3 * low, c.mirror_resistor_length)
        return found

    # own connections, the tail's planned again from its trimmed resistor
    nominal_tail = reference.value * tail_devices / (c.gain_nominal * c.reference_devices)
    reference_connection = plan_connection(reference.value, REFERENCE_EMITTER_CUTS, REFERENCE_GROUND_CUTS,
                                           c.reference_nx, REFERENCE_LINK, c.reference_link_squares,
                                           c.connection_cut_fraction)
    tail = Resistor.at_length(nominal_tail, c.mirror_resistor_length)
    for _ in range(2):
        tail_connection = plan_connection(tail.value, TAIL_EMITTER_CUTS, TAIL_GROUND_CUTS, c.tail_nx,
                                          TAIL_LINK, c.tail_link_squares, c.connection_cut_fraction)
        connections = (reference_connection.resistance(), tail_connection.resistance())
        tail = trim(connections)

    # The netlist has no wire resistance, so its amplitude is that of the rppd alone, a little higher.
    corners = {"tt": typical, "slow_hot": slow, "fast_cold": Condition.at_corner("fast_cold", iset_max)}
    connected = {corner: amplitude(tail, condition, connections) for corner, condition in corners.items()}
    amplitudes = {corner: amplitude(tail, condition, (0.0, 0.0)) for corner, condition in corners.items()}

    # collector snubbers, the resistor widened where its RMS current needs more head than the choice gives
    snubber_width = c.snubber_resistor_width
    for _ in range(SNUBBER_PASSES):
        snubber_resistor, snubber_cap, snubber_current = snubber(spec, c, group_devices, amplitudes, sigma, snubber_width)
        needed = kit.rppd_width_for(snubber_current * CURRENT_MARGIN)
        if needed <= snubber_width + 1e-12:
            break
        snubber_width = needed
    else:
        raise SizingError(f"the snubber resistor's width does not settle on its current in {SNUBBER_PASSES} passes")

    vcc = spec.supply.vcc_nom
    nominal = Condition("typ", "typ", vcc, 27.0, iset_max)
    branches = bias_currents(spec, c, design_tail(amplitudes))

    def width(device: str) -> float:
        return max(c.resistor_width, kit.rppd_width_for(branches[device]))

    # cascode reference: divider on VCC with a diode, so that the cascode emitter sits at its level
    cascode_device_current = imod / group_devices
    cascode_vbe = _vbe(cascode_device_current, c.group_nx, nominal)
    diode_vbe = _vbe(c.cascode_reference_current, c.cascode_reference_nx, nominal)
    lower_node = c.cascode_emitter + cascode_vbe - diode_vbe
    cascode_base_current = imod / kit.beta(c.switch_current_per_emitter)
    cascode_lower = Resistor.of(lower_node / c.cascode_reference_current, width("vbbottom"))
    vb = lower_node + diode_vbe
    cascode_upper = Resistor.of((vcc - vb) / (c.cascode_reference_current + cascode_base_current), width("vbtop"))

    # replica of the switch base level
    switch_emitter = c.cascode_emitter - c.switch_vce
    switch_vbe = _vbe(cascode_device_current, c.group_nx, nominal)
    replica_vbe = _vbe(c.replica_current, 1, nominal)
    replica_node = switch_emitter + switch_vbe - replica_vbe
    replica_lower = Resistor.of(replica_node / c.replica_current, width("repbottom"))
    replica_upper = Resistor.of((vcc - replica_node - replica_vbe) / c.replica_current, width("reptop"))

    # keep-alive sinks, a mirror of a resistor-fed diode
    keep_alive = spec.modulation.keep_alive_fraction * imod
    diode_current = keep_alive / c.keep_alive_nx
    keep_alive_sink = Resistor.of(c.keep_alive_degeneration / keep_alive, width("ka_p"))
    keep_alive_diode = Resistor.of(c.keep_alive_degeneration / diode_current, width("kadiode"))
    keep_alive_feed = Resistor.of(
        (vcc - _vbe(diode_current, 1, nominal) - c.keep_alive_degeneration) / diode_current, width("kafeed"))

    # VCCL follower from a diode-and-resistor reference
    follower_vbe = _vbe(c.vccl_load_current, 1, nominal)
    reference_drop = c.vccl_drop - follower_vbe
    vccl_upper = Resistor.of(reference_drop / c.vccl_reference_current, width("vccltop"))
    vccl_node = vcc - reference_drop
    vccl_lower = Resistor.of((vccl_node - _vbe(c.vccl_reference_current, 1, nominal)) / c.vccl_reference_current,
                             width("vcclbottom"))
    vccl_load = Resistor.of((vcc - c.vccl_drop) / c.vccl_load_current, width("vcclload"))

    # base-line driver and common-base device that holds the reference's collector
    base_line = _vbe(reference_current, c.reference_nx, nominal) + reference_current * reference.value
    driver_pulldown = Resistor.of(base_line / c.driver_current, width("drvload"))
    offset = Resistor.of(c.common_base_offset / c.common_base_bias_current, width("cboffset"))
    bias_top = base_line + _vbe(c.common_base_bias_current, 1, nominal) + c.common_base_offset
    common_base_feed = Resistor.of((vcc - bias_top) / c.common_base_bias_current, width("cbfeed"))

    return OutputStage(
        spec=spec, choices=c, group_devices=group_devices, cascode_devices=group_devices, cascode_nx=c.group_nx,
        tail_devices=tail_devices,
        reference_resistor=reference, tail_resistor=tail, reference_connection=reference_connection,
        tail_connection=tail_connection, mismatch_sigma=sigma,
        cascode_upper=cascode_upper, cascode_lower=cascode_lower,
        replica_upper=replica_upper, replica_lower=replica_lower,
        keep_alive_feed=keep_alive_feed, keep_alive_diode_resistor=keep_alive_diode,
        keep_alive_sink_resistor=keep_alive_sink,
        vccl_upper=vccl_upper, vccl_lower=vccl_lower, vccl_load=vccl_load,
        driver_pulldown=driver_pulldown, common_base_feed=common_base_feed, common_base_offset=offset,
        base_line_cap=Capacitor.square(c.base_line_decoupling),
        iset_cap=Capacitor.square(c.iset_compensation),
        cascode_cap=Capacitor.square(c.cascode_decoupling),
        snubber_resistor=snubber_resistor, snubber_cap=snubber_cap, snubber_current=snubber_current,
        amplitude=amplitudes, connected_amplitude=connected,
    )


def connection_drift(stage: OutputStage, temp: float = 27.0, cut_tc: float = 0.0, interconnect: str = "typ") -> float:
    """Relative change of the tail current at ISET's maximum and typical, that the own connections bring
    when their resistance moves otherwise than the rppd's: at another temperature, with cut_tc as the
    cuts' own temperature coefficient, or at the high or low end of the interconnect's spread."""
    condition = Condition("typ", "typ", stage.spec.supply.vcc_nom, temp, stage.spec.modulation.iset_max)
    resistors = (stage.reference_resistor, stage.tail_resistor)
    planned = stage.connections
    connections = (stage.reference_connection, stage.tail_connection)
    # Both currents are taken at the rppd's 27 C value, the connections scaled by the rppd's own change.
    moved = tuple(connection.resistance(interconnect, temp, cut_tc) * resistor.at("typ") / resistor.at("typ", temp)
                  for connection, resistor in zip(connections, resistors))

    def current(joined: tuple[float, float]) -> float:
        return mirror_tail(stage.reference_resistor, stage.tail_resistor, stage.tail_devices, stage.choices,
                           condition, joined)

    return current(moved) / current(planned) - 1


def levels(stage: OutputStage, condition: Condition) -> dict[str, float]:
    """DC levels of the sized stage, from the same equations as the sizing."""
    c = stage.choices
    load = stage.spec.load
    vcc = condition.vcc
    passive = condition.passive

    tail = mirror_tail(stage.reference_resistor, stage.tail_resistor, stage.tail_devices, c, condition)
    device_current = max(tail / stage.group_devices, 1e-9)
    base_current = tail / kit.beta(max(device_current / c.group_nx, 1e-6), condition.hbt, condition.temp)

    def divider(upper: Resistor, lower: Resistor, nx: int, load_current: float) -> float:
        ru, rl = upper.at(passive), lower.at(passive)
        low, high = 1e-9, vcc / rl
        for _ in range(80):
            current = (low + high) / 2
            top = current * rl + _vbe(current, nx, condition)
            if (vcc - top) / ru - load_current > current:
                low = current
            else:
                high = current
        return low * rl + _vbe(low, nx, condition)

    vb = divider(stage.cascode_upper, stage.cascode_lower, c.cascode_reference_nx, base_current)
    vrep = divider(stage.replica_upper, stage.replica_lower, 1, 0.0)

    keep_alive = stage.spec.modulation.keep_alive_fraction * stage.spec.modulation.imod_min
    on_cascode = vb - _vbe((tail + keep_alive) / stage.cascode_devices, stage.cascode_nx, condition)
    off_cascode = vb - _vbe(keep_alive / stage.cascode_devices, stage.cascode_nx, condition)
    switch_emitter = vrep - _vbe(device_current, c.group_nx, condition)
    tail_emitter = tail / stage.tail_devices * stage.tail_resistor.at(passive)

    sunk_on = tail + keep_alive
    pin_on = load.pin_voltage(vcc, sunk_on)
    pin_off = load.pin_voltage(vcc, keep_alive)
    return {
        "vb": vb,
        "vrep": vrep,
        "cascode_emitter_on": on_cascode,
        "cascode_emitter_off": off_cascode,
        "switch_emitter": switch_emitter,
        "tail_emitter": tail_emitter,
        "pin_on": pin_on,
        "pin_off": pin_off,
        "vce_cascode_on": pin_on - on_cascode,
        "vce_cascode_off": pin_off - off_cascode,
        "vce_switch": on_cascode - switch_emitter,
        "vce_tail": switch_emitter - tail_emitter,
        "tail_current": tail,
    }


PORTS = ["VCC", "GND", "ISET", "INP", "INN", "OUTP", "OUTN", "VREP", "VCCL"]


def circuit(stage: OutputStage, name: str = "ldd_out") -> Subcircuit:
    """The stage as a flat subcircuit. OUTP is the laser output: its switch has its base on INN, so data
    high (INP above INN) turns it off and lights the laser."""
    c = stage.choices
    cell = Subcircuit(name, list(PORTS))

    def npn(device: str, collector: str, base: str, emitter: str, nx: int, group: str) -> None:
        cell.add(device, kit.NPN, {"c": collector, "b": base, "e": emitter, "bn": "GND"}, group, Nx=nx)

    def rppd(device: str, a: str, b: str, resistor: Resistor, group: str) -> None:
        cell.add(device, kit.RPPD, {"1": a, "2": b, "bn": "GND"}, group, w=resistor.width, l=resistor.length, b=0)

    def cmim(device: str, plus: str, minus: str, capacitor: Capacitor, group: str) -> None:
        cell.add(device, kit.CMIM, {"plus": plus, "minus": minus}, group, w=capacitor.width, l=capacitor.length)

    # cascode pair
    for index in range(stage.cascode_devices):
        npn(f"cas_p{index}", "OUTP", "VB", "CEP", stage.cascode_nx, "cascode_p")
    for index in range(stage.cascode_devices):
        npn(f"cas_n{index}", "OUTN", "VB", "CEN", stage.cascode_nx, "cascode_n")

    # switching pair
    for index in range(stage.group_devices):
        npn(f"sw_p{index}", "CEP", "INN", "TAIL", c.group_nx, "switch_p")
    for index in range(stage.group_devices):
        npn(f"sw_n{index}", "CEN", "INP", "TAIL", c.group_nx, "switch_n")

    # tail mirror
    for index in range(stage.tail_devices):
        npn(f"tail{index}", "TAIL", "BL", f"TE{index}", c.tail_nx, "tail")
        rppd(f"tail{index}", f"TE{index}", "GND", stage.tail_resistor, "tail")
    for index in range(c.reference_devices):
        npn(f"ref{index}", "RC", "BL", f"RE{index}", c.reference_nx, "reference")
        rppd(f"ref{index}", f"RE{index}", "GND", stage.reference_resistor, "reference")

    # reference collector held by a common-base device
    npn("cb", "ISET", "CB", "RC", 1, "common_base")
    rppd("cbfeed", "VCC", "CB", stage.common_base_feed, "common_base")
    rppd("cboffset", "CB", "CBD", stage.common_base_offset, "common_base")
    npn("cbdiode", "CBD", "CBD", "BL", 1, "common_base")
    cmim("iset", "ISET", "GND", stage.iset_cap, "common_base")

    # base-line driver
    cell.add("drv", kit.NMOS_HV, {"d": "VCC", "g": "ISET", "s": "BL", "b": "GND"}, "driver",
             w=c.driver_width, l=c.driver_length, ng=c.driver_fingers)
    rppd("drvload", "BL", "GND", stage.driver_pulldown, "driver")
    cmim("bl", "BL", "GND", stage.base_line_cap, "driver")

    # cascode reference
    rppd("vbtop", "VCC", "VB", stage.cascode_upper, "cascode_reference")
    npn("vbdiode", "VB", "VB", "VD", c.cascode_reference_nx, "cascode_reference")
    rppd("vbbottom", "VD", "GND", stage.cascode_lower, "cascode_reference")
    cmim("vb", "VB", "GND", stage.cascode_cap, "cascode_reference")

    # replica of the switch base level
    rppd("reptop", "VCC", "VREP", stage.replica_upper, "replica")
    npn("repdiode", "VREP", "VREP", "VRD", 1, "replica")
    rppd("repbottom", "VRD", "GND", stage.replica_lower, "replica")

    # keep-alive
    rppd("kafeed", "VCC", "KB", stage.keep_alive_feed, "keep_alive")
    npn("kadiode", "KB", "KB", "KE", 1, "keep_alive")
    rppd("kadiode", "KE", "GND", stage.keep_alive_diode_resistor, "keep_alive")
    npn("ka_p", "CEP", "KB", "KEP", c.keep_alive_nx, "keep_alive")
    rppd("ka_p", "KEP", "GND", stage.keep_alive_sink_resistor, "keep_alive")
    npn("ka_n", "CEN", "KB", "KEN", c.keep_alive_nx, "keep_alive")
    rppd("ka_n", "KEN", "GND", stage.keep_alive_sink_resistor, "keep_alive")

    # collector snubbers to VCC
    for side, collector in (("p", "OUTP"), ("n", "OUTN")):
        node = f"SN{side.upper()}"
        rppd(f"snub_{side}", collector, node, stage.snubber_resistor, "snubber")
        cmim(f"snub_{side}", node, "VCC", stage.snubber_cap, "snubber")

    # VCCL
    rppd("vccltop", "VCC", "VX", stage.vccl_upper, "vccl")
    npn("vccldiode", "VX", "VX", "VXE", 1, "vccl")
    rppd("vcclbottom", "VXE", "GND", stage.vccl_lower, "vccl")
    npn("vccl", "VCC", "VX", "VCCL", 1, "vccl")
    rppd("vcclload", "VCCL", "GND", stage.vccl_load, "vccl")
    return cell


# margin of the bias currents over their sized values, for wires, via arrays and resistor heads
CURRENT_MARGIN = 1.3

# The switch bases keep 1 mA, far above their DC base current (0.17 mA at slow_hot), for the pre-driver's
# charging current at each edge, which the sizing does not model.
SWITCH_BASE_CURRENT = 1e-3

# The reference emitters keep this current, far above their 0.1 mA, so that the Kelvin wire (sized from their
# sum) stays wide and its own drop does not lift the reference grounds past the gain budget.
KELVIN_CURRENT = 1e-3


def design_tail(amplitude: dict[str, float]) -> float:
    """Tail current that the wires are sized for: the largest amplitude over the corners, 5 % up."""
    return max(amplitude.values()) * 1.05


def bias_currents(spec: DriverSpec, choices: Choices, tail: float) -> dict[str, float]:
    """Largest DC current of every bias device with its margin, keyed by the netlist's name; tail is the
    design tail current, whose base currents the cascode reference and the base-line driver supply."""
    c = choices
    margin = CURRENT_MARGIN
    modulation = spec.modulation
    keep_alive = modulation.keep_alive_fraction * modulation.imod_min
    cascode_reference = c.cascode_reference_current * margin
    return {
        "vbtop": cascode_reference + tail / 100, "vbdiode": cascode_reference, "vbbottom": cascode_reference,
        "reptop": c.replica_current * margin, "repdiode": c.replica_current * margin, "repbottom": c.replica_current * margin,
        "kafeed": keep_alive / c.keep_alive_nx * margin, "kadiode": keep_alive / c.keep_alive_nx * margin,
        "ka_p": keep_alive * margin, "ka_n": keep_alive * margin,
        "vccltop": c.vccl_reference_current * margin, "vccldiode": c.vccl_reference_current * margin,
        "vcclbottom": c.vccl_reference_current * margin, "vccl": c.vccl_load_current * margin,
        "vcclload": c.vccl_load_current * margin,
        "cbfeed": c.common_base_bias_current * margin, "cboffset": c.common_base_bias_current * margin,
        "cbdiode": c.common_base_bias_current * margin, "cb": modulation.iset_max * margin,
        "drv": c.driver_current * margin, "drvload": c.driver_current * margin,
    }


def net_currents(stage: OutputStage) -> dict[str, float]:
    """Largest current that any wire of each net carries, over the corners, for sizing the wires. Every net of
    the circuit has its own figure."""
    c = stage.choices
    tail = design_tail(stage.amplitude)
    keep_alive = stage.spec.modulation.keep_alive_fraction * stage.spec.modulation.imod_min
    output = tail + keep_alive
    branch = bias_currents(stage.spec, c, tail)
    bias = sum(branch[name] for name in ("vbbottom", "reptop", "kafeed", "vccltop", "vccl", "cbfeed", "drv"))
    currents = {
        "OUTP": output, "OUTN": output, "CEP": output, "CEN": output, "TAIL": tail,
        "GND": tail + 2 * keep_alive + bias, "VCC": bias,
        "INN": SWITCH_BASE_CURRENT, "INP": SWITCH_BASE_CURRENT,
        "VB": branch["vbtop"], "VD": branch["vbbottom"],
        "VREP": branch["reptop"], "VRD": branch["repbottom"],
        "KB": branch["kafeed"], "KE": branch["kadiode"], "KEP": branch["ka_p"], "KEN": branch["ka_n"],
        "VX": branch["vccltop"], "VXE": branch["vcclbottom"], "VCCL": branch["vccl"],
        "BL": branch["drv"] + tail / 100, "RC": branch["cb"], "ISET": branch["cb"],
        "CB": branch["cbfeed"], "CBD": branch["cboffset"],
        # A capacitor's current averages zero, so the snubber's wires are sized for its RMS current, which
        # is the stricter figure against limits set for direct current.
        "SNP": stage.snubber_current * CURRENT_MARGIN, "SNN": stage.snubber_current * CURRENT_MARGIN,
    }
    for index in range(stage.tail_devices):
        currents[f"TE{index}"] = tail / stage.tail_devices
    for index in range(c.reference_devices):
        currents[f"RE{index}"] = KELVIN_CURRENT
    missing = [net for net in circuit(stage).nets() if net not in currents]
    if missing:
        raise SizingError(f"no design current for the nets {', '.join(sorted(missing))}")
    return currents


def device_currents(stage: OutputStage) -> dict[str, float]:
    """Largest DC current of every device, with the margin of net_currents, keyed by the netlist's name. A
    reference device of the mirror carries its share of ISET."""
    c = stage.choices
    nets = net_currents(stage)
    modulation = stage.spec.modulation
    mirror = {f"tail{index}": nets[f"TE{index}"] for index in range(stage.tail_devices)}
    mirror |= {f"ref{index}": modulation.iset_max / c.reference_devices for index in range(c.reference_devices)}
    return mirror | bias_currents(stage.spec, c, design_tail(stage.amplitude)) | {
        "snub_p": nets["SNP"], "snub_n": nets["SNN"],
    }
