import argparse
import json
import os
import re
import shlex
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from . import kit, proof, specification
from .model import immunity, moments, nets, reduce, thevenin, wires
from .simulation import align, cells, drivers, fit, measure, replay, spice
from .outputs import driver_report, histograms, report, spef

CONFIG = "signoff/crosstalk.toml"
PENDING = "signoff/pending"
DEFAULT_SETS = ("tests/cases/nets_development.toml", "tests/cases/nets_window_box.toml", "tests/cases/nets_proof.toml")
FIGURES = {"glitch": ("glitch_error_pct_vdd",), "delay": ("delay_error_ratio", "pushout_error_ratio")}
# The branch bench runs both kinds of scenario on the nets with branches, and
# the pair bench the glitches of nets with an opposed aggressor.
BENCH_KINDS = {"glitch": ("glitch",), "delay": ("delay",), "branch": nets.SCENARIO_KINDS, "pair": ("glitch",)}
BENCH_FIGURES = dict(FIGURES, branch=("glitch_error_pct_vdd", "delay_error_ratio"), pair=("glitch_error_pct_vdd",))
BENCH_NETS = {
    "branch": ("carry no branch", lambda net: bool(net.branches)),
    "pair": ("have no opposed aggressor", lambda net: any(line.opposed for line in net.lines)),
}
FORMS = (nets.PREDICTION, nets.FULL, nets.REFERENCE)
STEP_CHECK_PS = 0.5
CI_BUDGET = "doc/ci_budget.rst"
CI_WHOLE = "whole .ci/run"
DRIVER_BENCH = "replay"


class RunFailure(Exception):
    pass


def bounds(config):
    return {figure: specification.bound(config, figure) for kind in FIGURES.values() for figure in kind}


def write_spef_set(net_list, left_out, spef_dir, table):
    written = []
    for net in net_list:
        if net.name in left_out:
            # An earlier run's files of this net must not pass for proved ones.
            for suffix in (".spef", ".v"):
                (spef_dir / f"{net.name}{suffix}").unlink(missing_ok=True)
            continue
        circuit = nets.build(net, nets.PREDICTION, pin_ff=cells.average_pin_ff(net, table))
        spef.write_spef(circuit, spef_dir / f"{net.name}.spef")
        spef.write_verilog(circuit, spef_dir / f"{net.name}.v")
        written.append(net.name)
    return written


def read_spef_files(spef_dir, written, corner):
    liberty = kit.kit_liberty(corner)
    paths = [Path(spef_dir) / f"{name}.spef" for name in written]
    version = spef.read_spef_set(paths, [liberty])
    for path in paths:
        print(f"OpenSTA {version} read {path} with {path.with_suffix('.v').name}, linked against {liberty.name}",
              flush=True)
    return {"version": version, "liberty": liberty}


# RUN

def characterise(net_list, chosen, workers):
    drivers = {line.driver for net in net_list for line in net.lines}
    receiver_cells = {line.receiver for net in net_list for line in net.lines}
    receiver_cells |= {branch.receiver for net in net_list for branch in net.branches}
    return cells.characterise(drivers, receiver_cells, chosen, workers)


def driver_loads(net_list, table, liberty):
    loads = []
    for net in net_list:
        circuit = nets.build(net, nets.FULL)
        for line in net.lines:
            owners = {line.name} | {branch.name for branch in net.branches_of(line.name)}
            nodes = {node for owner in owners for node in circuit.nodes(owner)}
            wire = sum(value for _, _, value in circuit.owned(*owners)[1])
            wire += sum(value for _, a, b, value in circuit.coupling if a in nodes or b in nodes)
            receivers = [line.receiver] + [branch.receiver for branch in net.branches_of(line.name)]
            role = kit.driver(line.driver)
            loads.append({
                "net": net.name, "line": line.name, "driver": line.driver, "wire_ff": wire,
                "pins_ff": sum(table.pin(cell).average_ff for cell in receivers),
                "max_ff": kit.max_capacitance(liberty, line.driver, role.output),
            })
    return loads


def run(arguments):
    chosen = spice.setting(arguments.corner)
    net_sets = [(Path(path).stem, nets.read_net_set(path)) for path in arguments.nets]
    every_net = [net for _, net_list in net_sets for net in net_list]
    layers = list({nets.wire(net).table: nets.wire(net) for net in every_net}.values())
    table = characterise(every_net, chosen, arguments.workers)
    stub_checks = [
        proof.stub_check(net, branch.name, cells.average_pin_ff(net, table), chosen)
        for net in every_net
        for branch in net.branches
        if branch.name in nets.build(net, nets.PREDICTION, pin_ff=cells.average_pin_ff(net, table)).stubs
    ]
    stub_misses = proof.stub_misses(stub_checks)

    jobs = proof.jobs_for(every_net, nets.SCENARIO_KINDS, (nets.FULL, nets.PREDICTION, nets.REFERENCE))
    study = section_study(net_sets, arguments.section_study)
    jobs += study
    step_net = None
    if arguments.step_check:
        step_net = named_net(every_net, arguments.step_check, "--step-check")
        jobs += [
            proof.Job(step_net, nets.PREDICTION, scenario, STEP_CHECK_PS)
            for scenario in nets.scenarios(step_net)
        ]
    spacing = None
    if arguments.spacing_check:
        spacing_net = named_net(every_net, arguments.spacing_check, "--spacing-check")
        first_records = proof.spacing_study(spacing_net, chosen, table, arguments.workers)
        spacing = (spacing_net, reading_pairs(layers), first_records)
    start = None
    if arguments.start_check:
        study_nets = [named_net(every_net, name, "--start-check") for name in arguments.start_check]
        start = report.start_section(proof.start_study(study_nets, chosen, table, arguments.workers))

    simulation = proof.simulate(jobs, chosen, table, arguments.workers, progress=True)
    records = simulation.records
    rows = proof.compare(records, chosen.vdd)
    full_rows = proof.compare(records, chosen.vdd, nets.FULL)
    study_rows = {reduce.QUIET_SECTIONS: [row for row in rows if row["net"] in {job.net.name for job in study}]}
    for sections in sorted({job.sections for job in study}):
        study_rows[sections] = proof.compare(records, chosen.vdd, nets.PREDICTION, sections)

    limits = bounds(arguments.config)
    listed = specification.read_misses(arguments.pending, limits)
    # With every net failed there is no row to gate, and the report names the failures.
    kept, left_out = ([], []) if simulation.failed and not rows else proof.gate(rows, listed, limits)
    missed = proof.misses(kept, limits)
    spef_dir = Path(arguments.spef_dir)
    failed = set(left_out) | {row["net"] for row, _ in missed} | {check["net"] for check in stub_misses}
    failed |= set(simulation.failed)
    written = write_spef_set(every_net, failed, spef_dir, table)
    sta_read = read_spef_files(spef_dir, written, chosen.corner)

    if arguments.glitches:
        # Every net that ran is written, a listed miss too, since its margin
        # is still asked.
        paths = list(zip(arguments.nets, [net_list for _, net_list in net_sets]))
        proof.write_glitches(proof.glitch_entries(records, rows, paths), paths, arguments.glitches, chosen.corner)

    drawn = error_histograms(net_sets, rows, full_rows, listed, limits)
    # The CI sample and its time are read once the runs have ended, so that a
    # pinned CI run timed meanwhile is the one named.
    ci = (ci_sample(arguments.config), ci_budget(CI_BUDGET)) if arguments.ci_sample else None

    command = arguments.command_line or "python -m idle_aggressor.cli " + shlex.join(sys.argv[1:])
    text = report.coupled_net_report(
        command=command,
        when=datetime.now(timezone.utc),
        corner=chosen,
        net_sets=net_sets,
        layers=layers,
        cell_table=table,
        records=records,
        rows=rows,
        full_rows=full_rows,
        study_rows=study_rows if study else {},
        bounds=limits,
        missed=missed,
        listed={name: listed[name] for name in left_out},
        written=written,
        sta_read=sta_read,
        step_net=step_net,
        step_ps=STEP_CHECK_PS,
        loads=driver_loads(every_net, table, kit.kit_liberty(chosen.corner)),
        stub_checks=stub_checks,
        stub_misses=stub_misses,
        drawn=drawn,
        failed=simulation.failed,
        title=arguments.title,
        spacing=spacing if spacing and spacing[0].name not in simulation.failed else None,
        ci=ci,
        start=start,
    )
    kit.write_atomic(arguments.report, text)
    print(f"report written to {arguments.report}; SPEF of {len(written)} nets in {spef_dir}")
    for name in left_out:
        print(f"left out: {listed_text(listed[name], arguments.pending)}", file=sys.stderr)
    for row, figure in missed:
        print(f"miss: net {row['net']}, {row['scenario']}: {figure} {row[figure]:.6g} over {limits[figure]:g}, "
              f"and the net is not listed in {arguments.pending}", file=sys.stderr)
    for check in stub_misses:
        print(f"miss: net {check['net']}, branch {check['branch']}: the pi stub differs from the whole branch by "
              f"{check['error_share'] * 100:.3f}% of abs(Y) at {check['frequency_hz'] / 1e9:.1f} GHz, over "
              f"{measure.STUB_AC_SHARE * 100:g}%", file=sys.stderr)
    for failure in failures_of(simulation):
        print(f"failed: {failure_text(failure)}", file=sys.stderr)
    return 1 if missed or stub_misses or simulation.failed else 0


def named_net(every_net, name, option):
    found = next((net for net in every_net if net.name == name), None)
    if found is None:
        raise RunFailure(f"{option} names {name}, which is in none of the net sets")
    return found


def reading_pairs(layers):
    # Layers whose LEF spacing falls between rows read differently at the first row.
    pairs = []
    for layer in layers:
        first = wires.read_layer(layer.name, (layer.below, layer.above), wires.FIRST_ROW)
        if first.coupling_ff_per_um != layer.coupling_ff_per_um:
            pairs.append((layer, first))
    return pairs


def ci_sample(config):
    # The nets that each bench of the signoff configuration names.
    try:
        with open(config, "rb") as stream:
            benches = tomllib.load(stream).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunFailure(f"{config}: cannot read the benches: {error}") from None
    if not benches:
        raise RunFailure(f"{config} names no bench")
    sample = []
    for bench in benches:
        if not isinstance(bench.get("name"), str) or not isinstance(bench.get("command"), str) or not bench["command"].split():
            raise RunFailure(f"{config}: a bench has no name or no command")
        # The driver report gives the replay bench's own sample of points.
        if bench["name"] == DRIVER_BENCH:
            continue
        script = Path(bench["command"].split()[-1])
        if not script.is_file():
            raise RunFailure(f"{config}: bench {bench['name']} runs {script}, which is missing")
        names = re.findall(r"--net (\S+)", script.read_text())
        if not names:
            raise RunFailure(f"{script}: bench {bench['name']} names no net with --net")
        sample.append((bench["name"], names))
    return sample


def ci_budget(path):
    # The list-table row of the whole CI run: its part, minutes and what ran.
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(r"^   \* - " + re.escape(CI_WHOLE) + r"\n     - ([0-9.]+)\n     - (.+)$", text, re.MULTILINE)
    if not match:
        raise RunFailure(f"{path} has no list-table row of the {CI_WHOLE} with its minutes")
    return {"minutes": float(match.group(1)), "what": match.group(2).strip()}


HISTOGRAM_FIGURES = ("glitch_error_pct_vdd", "delay_error_ratio")


def error_histograms(net_sets, rows, full_rows, listed, limits):
    # Each net set, figure and form over the nets that are not listed.
    drawn = []
    for set_name, net_list in net_sets:
        names = {net.name for net in net_list} - set(listed)
        for figure in HISTOGRAM_FIGURES:
            for form, form_rows in ((nets.PREDICTION, rows), (nets.FULL, full_rows)):
                own = [row for row in form_rows if row["net"] in names and figure in row]
                if own:
                    path = kit.build_dir() / "reports" / "histograms" / f"{set_name}_{figure}_{form}.png"
                    drawn.append(dict(histograms.histogram(own, figure, form, limits[figure], path), net_set=set_name))
    return drawn


def section_study(net_sets, set_name):
    # The quiet-line section count is chosen on one set only: the reduced form
    # is run at every other count of the choices on its nets with a reducible
    # line, in the scenarios that need no alignment.
    if set_name is None:
        return []
    chosen = [net_list for name, net_list in net_sets if name == set_name]
    if not chosen:
        raise RunFailure(f"--section-study names {set_name}, which is none of the net sets")
    return [
        proof.Job(net, nets.PREDICTION, scenario, sections=sections)
        for net in chosen[0]
        if any(reduce.reducible(net, name) for name in net.quiet_lines())
        for scenario in nets.scenarios(net)
        if not nets.windowed(net, scenario)
        for sections in reduce.SECTION_CHOICES
        if sections != reduce.QUIET_SECTIONS
    ]


def failures_of(simulation):
    return [failure for own in simulation.failed.values() for failure in own]


def failure_text(failure):
    return f"net {failure.net}, deck {failure.deck}: {failure.reason()}"


def listed_text(miss, pending):
    return (f"net {miss.name} is listed in {pending}: {miss.figure} {miss.value:g} over {miss.bound:g}, "
            f"measured by {miss.run}")


# BENCH

def bench(arguments):
    corner_name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    chosen = spice.setting(corner_name)
    net_list = [net for path in arguments.nets for net in nets.read_net_set(path)]
    if arguments.net:
        strangers = sorted(set(arguments.net) - {net.name for net in net_list})
        if strangers:
            raise RunFailure(f"bench {arguments.kind}: no net set holds {', '.join(strangers)}")
        net_list = [net for net in net_list if net.name in arguments.net]
    if arguments.kind in BENCH_NETS:
        lacking, fits = BENCH_NETS[arguments.kind]
        plain = sorted(net.name for net in net_list if not fits(net))
        if arguments.net and plain:
            raise RunFailure(f"bench {arguments.kind}: {', '.join(plain)} {lacking}")
        net_list = [net for net in net_list if fits(net)]
    # A bench whose nets use none of signoff's cells would prove nothing of them.
    defined = spice.signoff_cells(chosen)
    used = {line.driver for net in net_list for line in net.lines} | {line.receiver for net in net_list for line in net.lines}
    if chosen.signoff_netlist is not None and not defined & used:
        raise RunFailure(f"bench {arguments.kind}: SIGNOFF_NETLIST defines none of the cells its nets use, {sorted(used)}")
    table = characterise(net_list, chosen, arguments.workers)
    simulation = proof.simulate(proof.jobs_for(net_list, BENCH_KINDS[arguments.kind]), chosen, table, arguments.workers)
    # Signoff must see a failed simulation, so one failed net fails the bench.
    if simulation.failed:
        raise RunFailure(f"bench {arguments.kind}: "
                         + "; ".join(failure_text(failure) for failure in failures_of(simulation)))
    rows = proof.compare(simulation.records, chosen.vdd)
    if not rows:
        raise RunFailure(f"bench {arguments.kind}: the net sets give no {arguments.kind} scenario")
    limits = bounds(arguments.config)
    listed = specification.read_misses(arguments.pending, limits)
    rows, left_out = proof.gate(rows, listed, limits)
    for name in left_out:
        print(f"left out: {listed_text(listed[name], arguments.pending)}", file=sys.stderr)

    figures = BENCH_FIGURES[arguments.kind]
    for row in rows:
        stem = f"{row['net']}_{row['scenario']}"
        stem += f"_{row['pin']}" if row["pin"] != spice.RECEIVER_PIN else ""
        stem += f"_{row['sense']}" if "sense" in row else ""
        for figure in figures:
            if figure in row:
                print(f"{stem}_{figure} = {row[figure]:.6g}")
    for figure in figures:
        candidates = [row for row in rows if figure in row]
        if not candidates:
            raise RunFailure(f"bench {arguments.kind}: no row gives {figure}")
        print(f"{figure} = {measure.worst(candidates, figure)[figure]:.6g}")

    # SPEF of the gated nets
    gated = {row["net"] for row in rows}
    spef_dir = bench_spef_dir(arguments.kind)
    written = write_spef_set(net_list, {net.name for net in net_list} - gated, spef_dir, table)
    read_spef_files(spef_dir, written, chosen.corner)
    return 0


def bench_spef_dir(kind):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "spef"
    return kit.build_dir() / "benches" / kind / "spef"


# DRIVERS

def replay_bounds(config):
    return {figure: specification.figure_bound(config, f"replay.{figure}") for figure in replay.FIGURES}


def strange_drivers(listed):
    return sorted(name for name in listed if name.split("/")[0] not in kit.DRIVERS)


def listed_drivers(arguments, limits):
    listed = specification.read_misses(arguments.pending, limits, specification.MISSED_DRIVER)
    strangers = strange_drivers(listed)
    if strangers:
        raise RunFailure(f"{arguments.pending} lists {', '.join(strangers)}, which is not a driver we model")
    return listed


def left_out_pairs(names):
    return [tuple(name.split("/")) for name in names]


def point_stem(row):
    # Signoff's figure names hold no dot, so a decimal point is written as p.
    return f"{row['cell']}_{row['edge']}_{row['slew_ps']:g}ps_{row['load_ff']:g}ff".replace(".", "p")


def replay_bench(arguments):
    # The fixed sample, fitted afresh on the grid slews about its points only
    chosen = spice.setting(os.environ.get("SIGNOFF_CORNER", arguments.corner))
    cells_used = sorted({cell for cell, _, _ in replay.SAMPLE})
    if chosen.signoff_netlist is not None and not spice.signoff_cells(chosen) & set(cells_used):
        raise RunFailure(f"bench replay: SIGNOFF_NETLIST defines none of the drivers it replays, {cells_used}")
    limits = replay_bounds(arguments.config)
    listed = listed_drivers(arguments, limits)
    grids = {cell: drivers.grid(cell, chosen.corner) for cell in cells_used}
    points = replay.sample_points(grids)
    if {f"{found.cell}/{edge}" for found in points for edge in drivers.EDGES} <= set(listed):
        raise RunFailure("bench replay: every driver and edge of the sample is listed, so nothing is replayed")
    slews = {cell: replay.needed_slews(grids[cell], [found for found in points if found.cell == cell])
             for cell in cells_used}
    table = fit.characterise(slews, chosen, arguments.workers, names=False)
    fit.write_table(table, left_out_pairs(listed))
    rows, left_out = replay.gate(replay.replay(points, table, chosen, arguments.workers, names=False), listed)
    for name in left_out:
        miss = listed[name]
        print(f"left out: driver {name} is listed in {arguments.pending}: {miss.figure} {miss.value:g} over "
              f"{miss.bound:g}, measured by {miss.run}", file=sys.stderr)
    for row in rows:
        for figure in replay.FIGURES:
            print(f"{point_stem(row)}_{figure} = {row[figure]:.6g}")
    for figure in replay.FIGURES:
        print(f"{figure} = {measure.worst(rows, figure)[figure]:.6g}")
    return 0


def driver_proof(arguments):
    # Every driver on its whole grid, replayed at every unseen point
    chosen = spice.setting(arguments.corner)
    limits = replay_bounds(arguments.config)
    listed = listed_drivers(arguments, limits)
    table = fit.characterise({cell: None for cell in sorted(kit.DRIVERS)}, chosen, arguments.workers)
    points = [found for cell in sorted(table.grids) for found in replay.unseen_points(table.grids[cell])]
    every_row = replay.replay(points, table, chosen, arguments.workers)
    rows, left_out = replay.gate(every_row, listed)
    met = replay.met_listings(every_row, listed)
    if met:
        raise RunFailure(f"{', '.join(met)} meet every bound at every unseen point, so their rows must come off "
                         f"{arguments.pending}")
    missed = replay.misses(rows, limits)
    missed_pairs = sorted({(row["cell"], row["edge"]) for row, _ in missed})
    written = fit.write_table(table, left_out_pairs(left_out) + missed_pairs)
    picture = Path(arguments.picture)
    worst = driver_report.draw_worst(rows or every_row, chosen, picture)
    command = arguments.command_line or "python -m idle_aggressor.cli " + shlex.join(sys.argv[1:])
    text = driver_report.drivers_report(command, datetime.now(timezone.utc), chosen, table, every_row, limits,
                                        {name: listed[name] for name in left_out}, missed, worst, picture, written)
    kit.write_atomic(arguments.report, text)
    print(f"report written to {arguments.report}; driver tables in {written}")
    for row, figure in missed:
        print(f"miss: driver {row['cell']} {row['edge']} at {row['slew_ps']:g} ps and {row['load_ff']:g} fF: "
              f"{figure} {row[figure]:.6g} over {limits[figure]:g}, and it is not listed in {arguments.pending}",
              file=sys.stderr)
    return 1 if missed else 0


# CHARLIB

def charlib_proof(arguments):
    # CharLib beside our driver tables, or what it printed where it cannot run.
    # These modules load liberty-parser and sympy, a second at every start, so
    # only this command imports them.
    from .outputs import charlib_report
    from .simulation import charlib, peer, point

    chosen = spice.setting(arguments.corner)
    cells = sorted(kit.DRIVERS)
    try:
        check = charlib.measure_check()
        if check.returned:
            raise RunFailure(charlib.returned_text(check))
        simulator, tried = charlib.first_working(chosen, cells)
        attempts, comparisons, constraints = tried, [], []
        if simulator:
            path = fit.table_path(chosen.corner)
            if not path.is_file():
                raise RunFailure(f"our driver table {path} is missing; cli drivers writes it")
            data = json.loads(path.read_text())
            attempts = charlib.run_all(chosen, cells, simulator)
            comparisons = charlib.compare(chosen, data, attempts)
            constraints = charlib.constraints(attempts)
    except (charlib.CharlibError, peer.PeerError, point.PointError) as error:
        raise RunFailure(str(error)) from None
    command = arguments.command_line or "python -m idle_aggressor.cli " + shlex.join(sys.argv[1:])
    text = charlib_report.report(command, datetime.now(timezone.utc), chosen, check, tried, attempts, comparisons,
                                 constraints)
    kit.write_atomic(arguments.report, text)
    ran = sum(attempt.ran for attempt in attempts)
    print(f"report written to {arguments.report}; CharLib wrote a Liberty in {ran} of {len(attempts)} runs")
    return 0


# CAPTURE

def direct_nets(entries):
    # Every net that an entry names, from its own set as it stands
    found = {}
    for path in dict.fromkeys(entry["set"] for entry in entries):
        for net in nets.read_net_set(path):
            if net.name in found:
                raise RunFailure(f"net {net.name} is in {found[net.name][0]} and in {path}")
            found[net.name] = (path, net)
    return {name: net for name, (_, net) in found.items()}


def capture_proof(arguments):
    from .outputs import capture_report
    from .simulation import capture

    chosen = spice.setting(arguments.corner)
    vdd = chosen.vdd
    bound_v = bounds(arguments.config)["glitch_error_pct_vdd"] / 100 * vdd
    listed = specification.read_capture_misses(arguments.pending)
    if not arguments.glitches and not arguments.nets:
        raise RunFailure("capture needs a glitch file of a proof run, a capture set of its own, or both")
    entries = [entry for path in arguments.glitches for entry in proof.read_glitches(path, chosen.corner)]
    own_sets = [(path, nets.read_net_set(path)) for path in dict.fromkeys(arguments.nets or ())]
    own_nets = [net for _, net_list in own_sets for net in net_list]
    allowance_nets = nets.read_net_set(arguments.allowance)
    try:
        proof.allowance_searches(allowance_nets)

        # THRESHOLDS
        table = capture.build_table(sorted(kit.RECEIVERS), chosen, arguments.workers)
        table_file = capture.write_table(table, capture.table_path(chosen))
        checks = capture.setting_check(table, chosen, arguments.workers)

        # OWN CAPTURE NETS
        every_net = list(direct_nets(entries + [{"set": path} for path, _ in own_sets]).values())
        cell_table = characterise(every_net + allowance_nets, chosen, arguments.workers)
        if own_nets:
            simulation = proof.simulate(proof.jobs_for(own_nets, ("glitch",)), chosen, cell_table, arguments.workers,
                                        progress=True)
            if simulation.failed:
                raise RunFailure("a glitch run of the capture nets failed: "
                                 + "; ".join(failure_text(failure) for failure in failures_of(simulation)))
            records = simulation.records
            entries += proof.glitch_entries(records, proof.compare(records, vdd), own_sets)

        # SHAPE AND SOURCE ALLOWANCE
        boundaries = proof.measure_allowance(allowance_nets, table, chosen, cell_table, capture.CLOCK_RAMP_PS,
                                             arguments.workers)
        allowance = proof.allowance_of(boundaries)
        boundary_check = proof.allowance_check(boundaries, allowance_nets, table, chosen, cell_table,
                                               capture.CLOCK_RAMP_PS, arguments.workers)

        # MARGINS AND DIRECT RUNS
        rows = proof.margins(entries, table, bound_v, allowance)
        choice = proof.direct_choice(rows, {path for path, _ in own_sets})
        direct = proof.direct_runs(choice, {net.name: net for net in every_net}, chosen, cell_table,
                                   capture.CLOCK_RAMP_PS, arguments.workers)
    except (capture.CaptureError, immunity.ImmunityError) as error:
        raise RunFailure(str(error)) from None

    disagreeing = {row["key"]: row for row in direct if row.get("agrees") is False}
    agreed = sorted(set(listed) - set(disagreeing))
    if agreed:
        raise RunFailure(f"{', '.join(agreed)} are listed as capture misses, and their direct runs agree with the "
                         f"verdict or were not run; their rows must come off {arguments.pending}")
    picture = Path(arguments.picture)
    capture_report.draw(table, rows, picture)
    command = arguments.command_line or "python -m idle_aggressor.cli " + shlex.join(sys.argv[1:])
    text = capture_report.report(command, datetime.now(timezone.utc), chosen, table, table_file, checks, rows, direct,
                                 bound_v, picture, {key: listed[key] for key in disagreeing if key in listed},
                                 [path for path, _ in own_sets], arguments.glitches,
                                 (arguments.allowance, boundaries, allowance, boundary_check))
    kit.write_atomic(arguments.report, text)
    print(f"report written to {arguments.report}; thresholds in {table_file}")
    status = 0
    for row in direct:
        if "failed" in row:
            print(f"failed: direct run of net {row['net']}, {row['scenario']}, pin {row['pin']}: {row['failed']}",
                  file=sys.stderr)
            status = 1
    for key, row in disagreeing.items():
        if key not in listed:
            print(f"miss: {key}: verdict {row['verdict']}, and the direct run "
                  f"{'captured' if row['captured'] else 'left the value'}; it is not listed in {arguments.pending}",
                  file=sys.stderr)
            status = 1
    return status


# NEWTON TOLERANCE

def tolerance(arguments):
    chosen = spice.setting(arguments.corner)
    every_net = [net for path in arguments.nets for net in nets.read_net_set(path)]
    study_nets = [named_net(every_net, name, "--net") for name in dict.fromkeys(arguments.net)]
    table = characterise(study_nets, chosen, arguments.workers)
    study = proof.tolerance_study(study_nets, arguments.form or FORMS, chosen, table, arguments.workers)
    command = arguments.command_line or "python -m idle_aggressor.cli " + shlex.join(sys.argv[1:])
    kit.write_atomic(arguments.report, report.tolerance_report(command, datetime.now(timezone.utc), chosen, study))
    print(f"report written to {arguments.report}")
    for failure in study.failures:
        print(f"failed: {failure_text(failure)}", file=sys.stderr)
    if not study.verdict.agrees:
        print(f"error: {report.agreement_text(study.verdict)}", file=sys.stderr)
        return 1
    return 0


# WIRES AND PENDING

def wire_table(arguments):
    print(report.wire_table([wires.read_layer(name) for name in wires.LAYERS]))
    return 0


def pending_list(arguments):
    rows = specification.read_pending(arguments.file)
    print(Path(arguments.file).read_text(), end="")
    if arguments.check:
        standing = specification.accuracy_rows(rows, arguments.config)
        for key, reason in standing:
            print(f"error: accuracy row on the pending list: {key}  {reason}", file=sys.stderr)
        strangers = []
        if any(key.startswith(f"{specification.MISSED_NET}:") for key, _ in rows):
            known = {net.name for path in arguments.nets or DEFAULT_SETS for net in nets.read_net_set(path)}
            strangers = sorted(set(specification.read_misses(arguments.file, bounds(arguments.config))) - known)
        for name in strangers:
            print(f"error: {arguments.file} lists net {name} as a miss, and no net set holds it", file=sys.stderr)
        unknown = []
        if any(key.startswith(f"{specification.MISSED_DRIVER}:") for key, _ in rows):
            unknown = strange_drivers(specification.read_misses(
                arguments.file, replay_bounds(arguments.config), specification.MISSED_DRIVER))
        for name in unknown:
            print(f"error: {arguments.file} lists {name} as a missed driver, and it is not a driver we model",
                  file=sys.stderr)
        if standing or strangers or unknown:
            return 1
    return 0


def parser():
    top = argparse.ArgumentParser(prog="idle_aggressor")
    commands = top.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="predict and prove net sets, write the report and SPEF")
    run_parser.add_argument("--nets", action="append", required=True)
    run_parser.add_argument("--corner", default="tt")
    run_parser.add_argument("--workers", type=int, default=None)
    run_parser.add_argument("--report", required=True)
    run_parser.add_argument("--spef-dir", default=str(kit.build_dir() / "spef"))
    run_parser.add_argument("--step-check", help="net also run at a 0.5 ps step")
    run_parser.add_argument("--section-study", help="net set on which the reduced form is also run at other section counts")
    run_parser.add_argument("--command-line", help="the command to name in the report")
    run_parser.add_argument("--title", default="Coupled nets", help="the report's title, before the corner")
    run_parser.add_argument("--spacing-check", help="net also run with its rule table read at the first row")
    run_parser.add_argument("--ci-sample", action="store_true", help="give the CI sample and its last time")
    run_parser.add_argument("--start-check", action="append",
                            help="net also run from held storage nodes against the settling window")
    run_parser.add_argument("--config", default=CONFIG)
    run_parser.add_argument("--pending", default=PENDING)
    run_parser.add_argument("--glitches", help="file of every victim pin's glitch, for cli capture")
    run_parser.set_defaults(function=run)

    bench_parser = commands.add_parser("bench", help="a signoff bench: print figures as name = value")
    bench_parser.add_argument("kind", choices=tuple(BENCH_KINDS))
    bench_parser.add_argument("--nets", action="append", required=True)
    bench_parser.add_argument("--net", action="append", help="run only this net of the sets")
    bench_parser.add_argument("--corner", default="tt")
    bench_parser.add_argument("--workers", type=int, default=None)
    bench_parser.add_argument("--config", default=CONFIG)
    bench_parser.add_argument("--pending", default=PENDING)
    bench_parser.set_defaults(function=bench)

    tolerance_parser = commands.add_parser(
        "tolerance", help="run nets at ngspice's default Newton current tolerance and at the decks' own, and compare")
    tolerance_parser.add_argument("--nets", action="append", required=True)
    tolerance_parser.add_argument("--net", action="append", required=True, help="a net of the sets to run")
    tolerance_parser.add_argument("--form", action="append", choices=FORMS, help="a form to run; every form by default")
    tolerance_parser.add_argument("--corner", default="tt")
    tolerance_parser.add_argument("--workers", type=int, default=None)
    tolerance_parser.add_argument("--report", required=True)
    tolerance_parser.add_argument("--command-line", help="the command to name in the report")
    tolerance_parser.set_defaults(function=tolerance)

    replay_parser = commands.add_parser("replay", help="the replay bench: fit and replay the drivers' fixed sample")
    replay_parser.add_argument("--corner", default="tt")
    replay_parser.add_argument("--workers", type=int, default=None)
    replay_parser.add_argument("--config", default=CONFIG)
    replay_parser.add_argument("--pending", default=PENDING)
    replay_parser.set_defaults(function=replay_bench)

    drivers_parser = commands.add_parser(
        "drivers", help="fit every driver on its whole grid, replay it at every unseen point and write the report")
    drivers_parser.add_argument("--corner", default="tt")
    drivers_parser.add_argument("--workers", type=int, default=None)
    drivers_parser.add_argument("--report", required=True)
    drivers_parser.add_argument("--picture", required=True, help="PNG of the worst replay point's waveforms")
    drivers_parser.add_argument("--command-line", help="the command to name in the report")
    drivers_parser.add_argument("--config", default=CONFIG)
    drivers_parser.add_argument("--pending", default=PENDING)
    drivers_parser.set_defaults(function=driver_proof)

    charlib_parser = commands.add_parser(
        "charlib", help="run CharLib on the drivers and write its tables beside ours, or what it printed")
    charlib_parser.add_argument("--corner", default="tt")
    charlib_parser.add_argument("--report", required=True)
    charlib_parser.add_argument("--command-line", help="the command to name in the report")
    charlib_parser.set_defaults(function=charlib_proof)

    capture_parser = commands.add_parser(
        "capture", help="capture thresholds by bisection, each net's margin and verdict, and direct runs")
    capture_parser.add_argument("--glitches", action="append", default=[],
                                help="glitch file that cli run --glitches wrote")
    capture_parser.add_argument("--nets", action="append", help="a capture set of our own, run here")
    capture_parser.add_argument("--allowance", required=True,
                                help="nets whose length is searched for the margin at which their glitch is stored")
    capture_parser.add_argument("--corner", default="tt")
    capture_parser.add_argument("--workers", type=int, default=None)
    capture_parser.add_argument("--report", required=True)
    capture_parser.add_argument("--picture", required=True, help="PNG of thresholds against width with each net's glitch")
    capture_parser.add_argument("--command-line", help="the command to name in the report")
    capture_parser.add_argument("--config", default=CONFIG)
    capture_parser.add_argument("--pending", default=PENDING)
    capture_parser.set_defaults(function=capture_proof)

    wire_parser = commands.add_parser("wires", help="print the layer table with its sources")
    wire_parser.set_defaults(function=wire_table)

    pending_parser = commands.add_parser("pending", help="print the pending list")
    pending_parser.add_argument("--file", default=PENDING)
    pending_parser.add_argument("--config", default=CONFIG)
    pending_parser.add_argument("--check", action="store_true", help="fail if an accuracy figure stands on it")
    pending_parser.add_argument("--nets", action="append", help="net sets that a listed miss must come from")
    pending_parser.set_defaults(function=pending_list)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.function(arguments)
    except (kit.KitError, wires.WireError, nets.NetError, spice.SpiceError, measure.MeasureError,
            spef.SpefError, specification.SpecificationError, proof.GateError, reduce.ReductionError,
            moments.MomentError, cells.CellError, align.AlignmentError, drivers.DriverError, fit.FitError,
            replay.ReplayError, thevenin.ModelError, RunFailure) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
