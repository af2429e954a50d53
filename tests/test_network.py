import dataclasses
import math
from pathlib import Path

import pytest

from tats import benches, sim, stimulus
from tats.bound import cascode, network
from tats.bound.network import Network, NetworkError
from tats.sizing import output_stage
from tats.spec import DriverSpec

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ldd.limits.toml"
TINY_CAPACITANCE, TINY_INDUCTANCE = 1e-18, 1e-15
RL = 25.0


@pytest.fixture(scope="module")
def stage():
    return output_stage.size(DriverSpec())


@pytest.fixture(scope="module")
def fast_cold(stage):
    return next(figure for figure in cascode.check(stage) if figure.corner == "fast_cold")


def matched(lpkg=TINY_INDUCTANCE, snubber_resistance=0.0, snubber_capacitance=0.0):
    """Rterm = Z0 = 50 ohm, Rmatch + Rlaser = Z0 at the far end, every other reactance negligible."""
    return Network(TINY_CAPACITANCE, lpkg, 50.0, 50.0, 150e-12, 45.0, TINY_INDUCTANCE, TINY_CAPACITANCE, 5.0,
                   snubber_resistance, snubber_capacitance)


# hand cases

def test_pure_resistor_gives_rterm_parallel_z0():
    assert network.excursion(matched(), 50e-12).reff == pytest.approx(RL, rel=0.01)


def test_bare_bond_wire_adds_its_overshoot_on_each_edge():
    # Without pad capacitance the wire carries the ramp, so v = RL i + L di/dt: the peak is RL I + L I/tI at
    # the end of the rise and the least -L I/tI at the end of the fall.
    lpkg = 0.5e-9
    found = network.excursion(matched(lpkg), 200e-12)
    assert found.reff == pytest.approx(RL + 2 * lpkg / found.ramp, rel=0.05)


@pytest.mark.parametrize("ramp", [10e-12, 30e-12, 60e-12, 100e-12, 200e-12])
def test_constant_resistance_snubber_gives_rl_at_every_ramp(ramp):
    lpkg = 0.5e-9
    found = network.excursion(matched(lpkg, RL, lpkg / RL ** 2), ramp)
    assert found.reff == pytest.approx(RL, rel=0.02)


# the reference load against ngspice

def linear_deck(circuit, ramp, hold):
    start = 10e-12
    points = [(0.0, 0), (start, 0), (start + ramp, 1), (start + ramp + hold, 1), (start + 2 * ramp + hold, 0)]
    current = " ".join(f"{time:.9g} {value}" for time, value in points)
    return f"""collector network under a 1 A ramp up, hold, ramp down and hold
Iramp collector 0 pwl({current})
Cpad collector 0 {circuit.cpad:.9g}
Rsnubber collector snubber {circuit.snubber_resistance:.9g}
Csnubber snubber 0 {circuit.snubber_capacitance:.9g}
Lpkg collector pin {circuit.lpkg:.9g}
Rterm pin 0 {circuit.rterm:.9g}
Tline pin 0 far 0 z0={circuit.z0:.9g} td={circuit.tline:.9g}
Rmatch far module {circuit.rmatch:.9g}
Lmodule module anode {circuit.lmodule:.9g}
Cmodule anode 0 {circuit.cmodule:.9g}
Rlaser anode 0 {circuit.rlaser:.9g}
* Steps of at most 0.1 ps, a fifth of network.py's, with the PWL corners as breakpoints, so that both
* sample the same peaks; at most 5 ps moved the figure by 0.03 %.
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
tran 0.1p {start + 2 * ramp + 2 * hold:.9g} 0 0.1p
meas tran top max v(collector)
meas tran bottom min v(collector)
let reff = top - bottom
echo "reff = $&reff"
let wire = -lpkg#branch
meas tran wire_low when wire={network.WINDOW_LOW} rise=1
meas tran wire_high when wire={network.WINDOW_HIGH} rise=1
let wire_edge = wire_high - wire_low
echo "wire_edge = $&wire_edge"
let snubber_square = ((v(collector) - v(snubber))/{circuit.snubber_resistance:.9g})^2
meas tran snubber_energy integ snubber_square from=0 to={start + ramp + hold:.9g}
echo "snubber_energy = $&snubber_energy"
.endc
.end
"""


def test_reference_load_agrees_with_ngspice(stage, fast_cold, tmp_path):
    circuit = output_stage.collector_network(stage.spec.load, fast_cold.laser_resistance, stage.snubber_resistor.value,
                                             stage.snubber_cap.value)
    found = network.excursion(circuit, fast_cold.ramp)
    # holds of 2 ns, far past the snubber's 40 ps and the line's 300 ps round trip
    output = sim.batch(tmp_path, {"run.sp": linear_deck(circuit, found.ramp, 2e-9)}, timeout=60)
    simulated = float(dict(sim.FIGURE.findall(output))["reff"])
    assert found.reff == pytest.approx(simulated, rel=0.05), f"network.py {found.reff:.3f} ohm, ngspice {simulated:.3f} ohm"
    assert 20 < found.reff < 40


def test_bond_wire_edge_and_snubber_current_agree_with_ngspice(stage, fast_cold, tmp_path):
    circuit = output_stage.collector_network(stage.spec.load, fast_cold.laser_resistance, stage.snubber_resistor.value,
                                             stage.snubber_cap.value)
    found = network.excursion(circuit, fast_cold.ramp)
    output = sim.batch(tmp_path, {"run.sp": linear_deck(circuit, found.ramp, 2e-9)}, timeout=60)
    simulated = {name: float(value) for name, value in sim.FIGURE.findall(output)}
    assert found.bond_wire_edge == pytest.approx(simulated["wire_edge"], rel=0.05), \
        f"network.py {1e12 * found.bond_wire_edge:.2f} ps, ngspice {1e12 * simulated['wire_edge']:.2f} ps"
    # the integral of the squared snubber current over one edge and its hold, per ampere squared
    assert found.snubber_square == pytest.approx(simulated["snubber_energy"], rel=0.05), \
        f"network.py {found.snubber_square:.4g}, ngspice {simulated['snubber_energy']:.4g}"


# refusals

REFERENCE = output_stage.collector_network(DriverSpec().load, 0.03)


@pytest.mark.parametrize("changes, message", [
    ({"snubber_resistance": 25.0}, "both its resistance and its capacitance"),
    ({"snubber_capacitance": 0.8e-12}, "both its resistance and its capacitance"),
    ({"cpad": -150e-15}, "cpad is -1.5e-13, not positive"),
    ({"lpkg": 0.0}, "lpkg is 0.0, not positive"),
    ({"rterm": math.nan}, "rterm is nan, not a finite number"),
    ({"z0": math.inf}, "z0 is inf, not a finite number"),
    ({"rlaser": -0.03}, "rlaser is -0.03, not positive"),
    ({"rmatch": None}, "rmatch is None, not a finite number"),
    ({"snubber_resistance": 25.0, "snubber_capacitance": math.nan}, "snubber_capacitance is nan, not a finite"),
    ({"snubber_resistance": -25.0, "snubber_capacitance": 0.8e-12}, "snubber_resistance is -25.0, not zero or more"),
], ids=["resistance only", "capacitance only", "negative", "zero", "nan", "infinite", "negative laser", "none",
        "nan snubber", "negative snubber"])
def test_network_refuses_what_it_cannot_compute(changes, message):
    with pytest.raises(NetworkError, match=message):
        dataclasses.replace(REFERENCE, **changes)


def test_unsettled_network_is_refused():
    # The back termination left open and the far end near a short reflect almost all of each wave, so the
    # line rings for tens of nanoseconds, past the longest hold of 16 round trips.
    ringing = dataclasses.replace(REFERENCE, rterm=1e6, rmatch=0.1, rlaser=0.1)
    with pytest.raises(NetworkError, match="did not settle"):
        network.excursion(ringing, 50e-12)


# the sized block against its bound

def test_block_excursion_stays_under_the_bound(stage, fast_cold, tmp_path):
    cell = output_stage.circuit(stage)
    bits = stimulus.STREAM
    deck = "\n".join([
        "collector excursion of the sized stage over the eye bench's pattern at iset_max",
        *benches._frame(cell, benches.rc_drive(bits, stimulus.SETTLING, held_high=True), iset="{iset_max}"),
        "* the benches' steps: trapezoidal at reltol 1e-4 and at most 5 ps; at most 1 ps moved the swing by less than 0.01 %",
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6",
        f".csparam start = {stimulus.SETTLING:g}",
        f".csparam low = {benches._time(stimulus.SETTLING, 3)}",
        f".csparam stop = {benches._time(stimulus.SETTLING, len(bits))}",
        ".save v(outp) v(outn) i(vpin_p)",
        ".control",
        "tran 1p $&stop 0 5p",
        "meas tran top_p max v(outp) from=$&start to=$&stop",
        "meas tran bottom_p min v(outp) from=$&start to=$&stop",
        "meas tran top_n max v(outn) from=$&start to=$&stop",
        "meas tran bottom_n min v(outn) from=$&start to=$&stop",
        "* OUTP's settled pin current with data held high and after three low bits",
        "meas tran lit find i(vpin_p) at=$&start",
        "meas tran dark find i(vpin_p) at=$&low",
        "let swing = max(top_p - bottom_p, top_n - bottom_n)",
        "let amplitude = abs(lit - dark)",
        'echo "swing = $&swing"',
        'echo "amplitude = $&amplitude"',
        ".endc",
        ".end",
    ]) + "\n"
    figures = sim.run(deck, cell.spice("tats netlist"), LIMITS, "fast_cold", tmp_path)
    simulated, amplitude = figures["swing"], figures["amplitude"]
    prediction = fast_cold.current * fast_cold.reff
    assert simulated <= prediction <= 1.3 * simulated, (
        f"prediction {prediction:.4f} V ({1e3 * fast_cold.current:.2f} mA x {fast_cold.reff:.2f} ohm), simulated "
        f"{simulated:.4f} V ({simulated / amplitude:.2f} ohm at {1e3 * amplitude:.2f} mA)")
