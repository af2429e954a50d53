"""Command line of TATS: sizing, the cascode bound and static check, netlist, benches, layout and LEF."""

from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from tats import benches, laser, spec
from tats.bound import cascode, static
from tats.circuit import Subcircuit
from tats.sizing import cml, output_stage, swing_ref

LIMITS = Path("signoff/ldd.limits.toml")


class LayoutRefused(ValueError):
    pass


def _stage(limits: Path) -> output_stage.OutputStage:
    return output_stage.size(spec.from_limits(limits))


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def size(args: argparse.Namespace) -> None:
    stage = _stage(args.limits)
    print(f"groups: {stage.group_devices} x npn13G2 Nx={stage.choices.group_nx} a side")
    print(f"tail: {stage.tail_devices} x Nx={stage.choices.tail_nx}, reference {stage.choices.reference_devices} x "
          f"Nx={stage.choices.reference_nx}, gain {stage.gain:.2f}")
    print(f"mirror resistors: reference {stage.reference_resistor.value:.1f} ohm, tail {stage.tail_resistor.value:.2f} ohm")
    for name, connection in (("reference", stage.reference_connection), ("tail", stage.tail_connection)):
        cuts = ", ".join(f"{count} {level}" for level, count in connection.ground_cuts)
        print(f"{name} connection: {connection.resistance():.3f} ohm, emitter side {connection.emitter['Via1']} Via1, "
              f"ground side {cuts}")
    print(f"mismatch sigma {100 * stage.mismatch_sigma:.2f} %")
    for corner, amplitude in stage.amplitude.items():
        print(f"amplitude at {corner}: {1e3 * amplitude:.3f} mA in the netlist, "
              f"{1e3 * stage.connected_amplitude[corner]:.3f} mA with the own connections")
    print(f"snubbers: {stage.snubber_resistor.value:.2f} ohm and {1e12 * stage.snubber_cap.value:.3f} pF, "
          f"{1e3 * stage.snubber_current:.2f} mA rms")
    for figure in cascode.check(stage)[:len(stage.amplitude)]:
        print(_bound_line(figure))
    family = _family(args)
    ref, buffer = family.reference, family.buffer
    print(f"swing reference: R1 {ref.r1.value:.0f} ohm, R2 {ref.r2.value:.0f} ohm, PTAT {1e6 * ref.ptat_current:.2f} uA, "
          f"CTAT {1e6 * ref.ctat_current:.2f} uA, dVBE/dT {1e3 * ref.vbe_slope:.3f} mV/K")
    print(f"CML buffer: tail {1e3 * buffer.tail:.3f} mA for {1e15 * buffer.load_capacitance:.1f} fF, RL "
          f"{buffer.rl.value:.1f} ohm, degeneration {buffer.degeneration:.3f} V, swing {1e3 * cml.swing(family):.1f} mV")


def bound(args: argparse.Namespace) -> None:
    """The cascode bound of the sized stage at every corner, read from its netlist; a refusal exits 1."""
    for figure in cascode.check(_stage(args.limits)):
        print(_bound_line(figure))


def _bound_line(figure: output_stage.BoundFigure) -> str:
    return (f"bound at {figure.corner}: {1e3 * figure.current:.2f} mA against {1e3 * figure.limit:.2f} mA "
            f"(J {1e3 * figure.current_per_emitter:.3f} mA, Vsat {figure.vsat:.3f} V, tI {1e12 * figure.edge:.1f} ps, "
            f"ramp {1e12 * figure.ramp:.1f} ps, Reff {figure.reff:.2f} ohm with the laser {figure.laser_state}, "
            f"bond wire {1e12 * figure.bond_wire_edge:.1f} ps)")


def _checked(args: argparse.Namespace,
             folder: Path | None = None) -> tuple[Subcircuit, list[output_stage.BoundFigure], static.Report]:
    """The sized cell, once the cascode bound and the static check have passed."""
    driver = spec.from_limits(args.limits)
    stage = output_stage.size(driver)
    figures = cascode.check(stage)
    cell = output_stage.circuit(stage)
    return cell, figures, static.check(cell, static.ldd_out(cell, driver), driver, folder)


def check(args: argparse.Namespace) -> None:
    try:
        _, figures, report = _checked(args, args.runs)
    except static.StaticError as error:
        if error.report is not None:
            print(error.report.text())
        raise
    for figure in figures:
        print(_bound_line(figure))
    print(report.text())
    reports, _ = check_chains(_family(args), args.runs)
    for chain_report in reports:
        print(chain_report.text())


def _family(args: argparse.Namespace) -> cml.CmlFamily:
    return cml.size(spec.from_limits(args.limits))


def check_chains(family: cml.CmlFamily, folder: Path | None = None) -> tuple[list[static.Report], str]:
    """The static check of every CML chain, and their level table; a chain that breaks a limit raises."""
    reports, lines = [], [static.LEVELS_HEADER]
    with tempfile.TemporaryDirectory(prefix="tats_chains_") as scratch:
        for chain in cml.chains(family):
            fixture = static.cml_chain(chain, family.spec, family.choices.swing)
            points = static.simulate(chain.cell, fixture, family.spec, Path(folder or scratch) / chain.name)
            reports.append(static.judge(chain.cell, fixture, points, family.spec.breakdown).require())
            lines += [static.level_columns(chain), *static.level_table(chain, fixture, points)]
    return reports, "\n".join(lines) + "\n"


def netlist(args: argparse.Namespace) -> None:
    cell, _, report = _checked(args)
    print(f"cascode bound and static check of {cell.name} passed ({report.points} operating points, "
          f"{report.seconds:.1f} s)")
    family = _family(args)
    reports, levels = check_chains(family)
    for chain_report in reports:
        print(f"static check of {chain_report.cell} passed ({chain_report.points} operating points)")
    _write(args.out / "netlists" / f"{cell.name}.spice", cell.spice("tats netlist"))
    _write(args.out / "netlists" / "swing_ref.spice", swing_ref.circuit(family.reference).spice("tats netlist"))
    _write(args.out / "netlists" / "cml_buf.spice", cml.buffer_circuit(family).spice("tats netlist"))
    _write(args.out / "netlists" / "cml_levels.csv", levels)


def write_benches(args: argparse.Namespace) -> None:
    cell = output_stage.circuit(_stage(args.limits))
    _write(args.out / "benches" / "imod.sp", benches.imod(cell))
    _write(args.out / "benches" / "headroom.sp", benches.headroom(cell))
    _write(args.out / "benches" / "breakdown.sp", benches.breakdown(cell))
    _write(args.out / "benches" / "breakdown_static.sp", benches.breakdown_static(cell))
    _write(args.out / "benches" / "eye.sp", benches.eye(cell))
    _write(args.out / "benches" / benches.LOAD_FRAGMENT, benches.reference_load())
    _write(args.out / "benches" / "laser.inc", laser.library())
    _write(args.out / "benches" / "laser.sp", benches.laser_check(cell))
    family = _family(args)
    reference, buffer = swing_ref.circuit(family.reference), cml.buffer_circuit(family)
    _write(args.out / "benches" / "swing.sp", benches.swing(reference, buffer, family.choices.swing))
    _write(args.out / "benches" / "startup.sp", benches.startup(reference, buffer, family.choices.swing))


def layout(args: argparse.Namespace) -> None:
    from tats.layout import density, floorplan

    stage = _stage(args.limits)
    path = args.out / "gds" / "ldd_out.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    currents = floorplan.currents_beside(path)
    floorplan.write(stage, path, currents)
    print(f"wrote {path} and {currents}")
    reference, tail = stage.connections
    report = density.check(path, currents, stage.choices.degeneration, density.gain_budget(stage.choices),
                           density.Plan(tail=tail, reference=reference))
    for line in report.summary():
        print(line)
    if not report.passed:
        for finding in report.failures:
            print(f"tats: {finding}", file=sys.stderr)
        if report.ir_error:
            print(f"tats: the mirror's ground return was not solved: {report.ir_error}", file=sys.stderr)
        if report.ir is not None and not report.ir.shared_passed:
            print(f"tats: the mirror's ground return moves its gain by {100 * report.ir.gain_error:+.3f} %, past the "
                  f"budget of {100 * report.ir.budget:.2f} %", file=sys.stderr)
        if report.ir is not None and not report.ir.connection_passed:
            print(f"tats: the mirror resistors' own connections, as drawn against the sizing's plan, move its gain by "
                  f"{100 * report.ir.connection_gain_error:+.3f} %, past the budget of {100 * report.ir.budget:.2f} %",
                  file=sys.stderr)
        raise LayoutRefused(f"{path} fails its current-density or IR-drop check")
    _wide_spaces(path, "ldd_out")
    for circuit, plan, currents in _small_cells(args):
        _layout_small(args, circuit, plan, currents)


def _wide_spaces(path: Path, name: str) -> None:
    """Refuses a layout that breaks the space beside wide lines, which the kit's deck holds but does not report,
    and removes its GDS and current map."""
    from tats.layout import spacing

    findings = spacing.check(path, name)
    if findings:
        for finding in findings:
            print(f"tats: {name}: {finding}", file=sys.stderr)
        path.unlink()
        path.with_suffix(".currents.json").unlink(missing_ok=True)
        raise LayoutRefused(f"{path} breaks the space beside wide lines ({', '.join(f.rule.name for f in findings)})")
    print(f"space beside wide lines ({', '.join(rule.name for rule in spacing.rules())}): no breach in {name}")


def _small_cells(args: argparse.Namespace) -> list:
    """The cells drawn from a placement plan: each circuit with its plan and the design currents of its nets."""
    from tats.layout import plans

    family = _family(args)
    reference = swing_ref.circuit(family.reference)
    buffer = cml.buffer_circuit(family)
    return [(reference, plans.swing_ref(reference), plans.swing_ref_currents(family.reference, reference)),
            (buffer, plans.cml_buf(buffer), plans.cml_buf_currents(family, buffer))]


def _layout_small(args: argparse.Namespace, circuit: Subcircuit, plan, currents: dict[str, float]) -> None:
    from tats.layout import cell

    path = args.out / "gds" / f"{circuit.name}.gds"
    beside = path.with_suffix(".currents.json")
    try:
        drawn, report = cell.write(circuit, plan, currents, path, beside)
    except cell.LayoutRefused as error:
        raise LayoutRefused(str(error)) from None
    box = drawn.layout.top_cell().dbbox()
    print(f"wrote {path} and {beside}, {box.width():.2f} x {box.height():.2f} um")
    for line in report.summary():
        print(line)
    _wide_spaces(path, circuit.name)


def placement(args: argparse.Namespace) -> None:
    from tats.layout import cell

    for circuit, plan, _ in _small_cells(args):
        print(f"{circuit.name}\n")
        print(cell.picture(circuit, plan))


def lef(args: argparse.Namespace) -> None:
    from tats import lef as lef_writer

    gds = args.out / "gds" / "ldd_out.gds"
    _write(args.out / "lef" / "ldd_out.lef", lef_writer.abstract(gds, "ldd_out", output_stage.PORTS))
    family = _family(args)
    lines = {line.port: "OUTPUT" for line in family.reference.lines}
    for name, ports in (("swing_ref", swing_ref.ports(family.reference)), ("cml_buf", cml.BUFFER_PORTS)):
        _write(args.out / "lef" / f"{name}.lef",
               lef_writer.abstract(args.out / "gds" / f"{name}.gds", name, ports, lines))


def build(args: argparse.Namespace) -> None:
    netlist(args)
    write_benches(args)
    layout(args)
    lef(args)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tats", description="Sizes the laser driver and writes its views")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="locked limits file")
    parser.add_argument("--out", type=Path, default=Path("build"), help="folder for the views")
    commands = parser.add_subparsers(dest="command", required=True)
    checker = commands.add_parser("check", help="static check of every device against the breakdown limits")
    checker.add_argument("--runs", type=Path, help="keep the runs in this folder")
    checker.set_defaults(function=check)
    for name, function in (("size", size), ("bound", bound), ("netlist", netlist), ("benches", write_benches), ("layout", layout),
                           ("lef", lef), ("build", build), ("placement", placement)):
        commands.add_parser(name).set_defaults(function=function)
    args = parser.parse_args(argv)
    try:
        args.function(args)
    except (spec.SpecError, output_stage.SizingError, ValueError) as error:
        print(f"tats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
