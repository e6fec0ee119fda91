from pathlib import Path

from ..model import immunity
from ..simulation import capture, spice
from .driver_report import relative
from .report import table

VERDICT_COLOURS = {immunity.CAPTURED: "tab:red", immunity.UNDECIDED: "tab:orange", immunity.NOT_CAPTURED: "tab:green"}


def millivolts(volts):
    return f"{volts * 1e3:.2f}"


def short(cell):
    return cell.removesuffix("_ASAP7_75t_R")


# PICTURE

def draw(thresholds, rows, path):
    # One panel a receiver and sense: the smallest threshold over the
    # offsets against width, and each pin's predicted glitch on it.
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    kinds = thresholds.kinds()
    cells = sorted({cell for cell, _ in kinds})
    figure, axes = pyplot.subplots(len(cells), len(immunity.SENSES), figsize=(10, 3.2 * len(cells)), squeeze=False)
    for row_index, cell in enumerate(cells):
        for column, sense in enumerate(immunity.SENSES):
            axis = axes[row_index][column]
            if (cell, sense) in kinds:
                widths = thresholds.widths(cell, sense)
                axis.plot(widths, [thresholds.smallest(cell, sense, width).volts * 1e3 for width in widths],
                          "k.-", label="threshold")
            for verdict, colour in VERDICT_COLOURS.items():
                own = [row for row in rows if (row["receiver"], row["sense"], row["verdict"]) == (cell, sense, verdict)]
                if own:
                    axis.plot([row["predicted_width_s"] * 1e12 for row in own],
                              [row["predicted_peak_v"] * 1e3 for row in own], "o", color=colour, label=verdict)
            axis.set_xscale("log")
            axis.set_title(f"{short(cell)}, {sense} glitch", fontsize=9)
            axis.set_xlabel("width at half height (ps)")
            axis.set_ylabel("height (mV)")
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# TABLES

def immunity_tables(thresholds):
    parts = []
    for cell, sense in thresholds.kinds():
        shares = thresholds.shares(cell, sense)
        body = []
        for width in thresholds.widths(cell, sense):
            values = [thresholds.volts(cell, sense, width, share) for share in shares]
            smallest = thresholds.smallest(cell, sense, width)
            body.append([f"{width:g}"] + ["immune" if volts is None else millivolts(volts) for volts in values]
                        + [millivolts(smallest.volts), f"{smallest.share * width:+g}"])
        parts += [f"{cell}, {sense} glitch on D held {'low' if sense == 'rise' else 'high'}, threshold in mV by width "
                  f"(ps) and peak offset from the capturing edge (in widths):",
                  table(["Width"] + [f"{share:+g}" for share in shares] + ["Smallest", "Its offset (ps)"], body)]
    return parts


def check_table(checks):
    body = [[row["setting"], short(row["point"].cell), row["point"].sense, f"{row['point'].width_ps:g}",
             f"{row['point'].offset_ps:+g}", millivolts(row["coarse_v"]), millivolts(row["fine_v"]),
             f"{(row['fine_v'] - row['coarse_v']) * 1e3:+.3f}", f"{row['step_v'] * 1e3:.3f}"] for row in checks]
    return table(["Setting changed", "Receiver", "Sense", "Width (ps)", "Offset (ps)", "Threshold in the table (mV)",
                  "Threshold with the setting changed (mV)", "Difference (mV)", "Step (mV)"], body)


def set_name(path):
    return Path(path).stem


def margin_table(rows):
    body = []
    for row in sorted(rows, key=lambda row: (set_name(row["set"]), row["net"], row["scenario"], row["pin"])):
        body.append([
            set_name(row["set"]), row["net"], row["scenario"], row["pin"], short(row["receiver"]), row["sense"],
            millivolts(row["predicted_peak_v"]), f"{row['predicted_width_s'] * 1e12:.1f}",
            millivolts(row["threshold_v"]), f"{row['share']:+g}", millivolts(row["margin_v"]), row["verdict"],
            millivolts(row["reference_peak_v"]), f"{row['reference_width_s'] * 1e12:.1f}",
            millivolts(row["reference_margin_v"]), "yes" if row["sign_change"] else "no",
        ])
    return table(["Set", "Net", "Scenario", "Pin", "Receiver", "Sense", "Predicted peak (mV)", "Predicted width (ps)",
                  "Threshold (mV)", "Its offset (widths)", "Margin (mV)", "Verdict", "Reference peak (mV)",
                  "Reference width (ps)", "Reference margin (mV)", "Sign change"], body)


def stored_text(row):
    return "captured" if row["captured"] else "value kept"


# HISTORIES OF D

def histories_of(edges):
    # The histories that the runs hold, the operating point (None) first
    found = {edge["history_ps"] for edge in edges}
    return ([None] if None in found else []) + sorted(found - {None})


def history_heading(history_ps):
    if history_ps is None:
        return "From the operating point"
    return f"Launched, {history_ps:g} ps past settling"


def launch_words(launched):
    return (f"launched to its held level one settling window and "
            f"{' or '.join(f'{history:g}' for history in launched)} ps before the first switching")


def stored_edges(edges, histories):
    # The edges that stored, in widths after the peak, a cell a history
    cells = []
    for history in histories:
        own = [edge for edge in edges if edge["history_ps"] == history]
        shares = [f"{edge['share']:g}" for edge in own if edge["captured"]]
        cells.append(", ".join(shares) if shares else "none" if own else "not run")
    return cells


def direct_table(direct, histories):
    body = []
    for row in direct:
        common = [row["net"], row["scenario"], row["pin"], ", ".join(row["reasons"]), row["verdict"],
                  millivolts(row["margin_v"])]
        if "failed" in row:
            body.append(common + [""] * len(histories) + ["failed", "", ""])
            continue
        body.append(common + stored_edges(row["edges"], histories)
                    + [stored_text(row), "yes" if row["agrees"] else "no", f"{row['cpu_s']:.1f}"])
    return table(["Net", "Scenario", "Pin", "Chosen as", "Verdict", "Margin (mV)"]
                 + [f"{history_heading(history)}, edges that stored" for history in histories]
                 + ["Direct run", "Agrees", "CPU (s)"], body)


def history_table(direct, histories):
    # Each history's pins captured and edges that stored, over the direct runs
    rows = [row for row in direct if "failed" not in row]
    body = []
    for history in histories:
        own = [[edge for edge in row["edges"] if edge["history_ps"] == history] for row in rows]
        body.append([history_heading(history), f"{sum(any(edge['captured'] for edge in edges) for edges in own)}",
                     f"{sum(edge['captured'] for edges in own for edge in edges)}"])
    return table(["History of D", "Pins captured", "Edges that stored"], body)


def probe_cells(probe):
    return [f"{probe.length_um}", millivolts(probe.peak_v), f"{probe.width_s * 1e12:.1f}",
            millivolts(probe.threshold_v), millivolts(probe.margin_v)]


def boundary_table(boundaries, histories):
    body = []
    for boundary in boundaries:
        body.append([boundary.net, boundary.scenario, short(boundary.receiver), boundary.sense]
                    + probe_cells(boundary.kept) + probe_cells(boundary.stored)
                    + stored_edges(boundary.stored.edges, histories))
    return table(["Net", "Scenario", "Receiver", "Sense", "Kept at (um)", "Its peak (mV)", "Its width (ps)",
                  "Its threshold (mV)", "Its margin (mV)", "Stored at (um)", "Its peak (mV)", "Its width (ps)",
                  "Its threshold (mV)", "Its margin (mV)"]
                 + [f"{history_heading(history)}, edges that stored" for history in histories], body)


def allowance_lines(allowance_part):
    path, boundaries, allowance, (checked, again, check_step_ps) = allowance_part
    edges = sorted({edge["share"] for boundary in boundaries for edge in boundary.kept.edges})
    histories = histories_of([edge for boundary in boundaries for edge in boundary.kept.edges])
    launched = [history for history in histories if history is not None]
    return [
        "## Shape and source allowance",
        "",
        f"A net's glitch has a rounded top and a long tail, and it reaches D through the wire and the victim driver's "
        f"holding resistance, so a receiver may store it below the triangle's threshold. Each net of "
        f"`{relative(path)}` is searched over its length, one search a glitch scenario, by bisection in whole um "
        f"from its shortest to its longest length. Each length runs the reference net once for its glitch at the "
        f"victim's D pin, from the operating point, then once for each capturing edge "
        f"{', '.join(f'{share:g}' for share in edges)} widths after the glitch's peak with the victim held from "
        f"the operating point. "
        + (f"Where every one of those edges keeps the value, the same edges run again with the victim "
           f"{launch_words(launched)}, each edge moved with the switching. " if launched else "")
        + "A length is stored when any history at any edge stores the glitch. Each margin is the table's smallest "
        "threshold at the reference width less the reference peak.",
        "",
        boundary_table(boundaries, histories),
        "",
        f"The allowance runs from {millivolts(allowance.least_v)} mV, the least margin of a stored glitch, to "
        f"{millivolts(allowance.greatest_v)} mV, the greatest margin of a kept one.",
        "",
        f"The direct runs of both lengths of {checked.net}, {checked.scenario}, whose kept margin is the greatest, "
        f"were run again at a {check_step_ps:g} ps time step, their edges placed from the reference runs at the "
        f"{spice.MAX_STEP_PS:g} ps step, and each length gave the same outcome: "
        + "; ".join(f"{probe.length_um} um {'stored' if probe.stored else 'kept'} (peak {millivolts(probe.peak_v)} mV)"
                    for probe in again) + ".",
        "",
    ]


# REPORT

def report(command, when, chosen, thresholds, table_file, checks, rows, direct, bound_v, picture, listed, own_sets,
           glitch_files, allowance_part):
    step_v = thresholds.step_v()
    low_v, high_v = immunity.band(bound_v, step_v, allowance_part[2])
    widths = sorted({width for cell, sense in thresholds.kinds() for width in thresholds.widths(cell, sense)})
    shares = sorted({share for cell, sense in thresholds.kinds() for share in thresholds.shares(cell, sense)})
    changes = [row for row in rows if row["sign_change"]]
    transparent = sorted({row["net"] for row in rows if row["transparent"]})
    undecided = [row for row in rows if row["verdict"] == immunity.UNDECIDED]
    failed = [row for row in direct if "failed" in row]
    disagreeing = [row for row in direct if row.get("agrees") is False]
    counts = {verdict: sum(row["verdict"] == verdict for row in rows) for verdict in VERDICT_COLOURS}
    edge_shares = sorted({edge["share"] for row in direct for edge in row.get("edges", ())})
    histories = histories_of([edge for row in direct for edge in row.get("edges", ())])
    launched = [history for history in histories if history is not None]
    lines = [
        f"# Capture thresholds and margins at {chosen.corner}",
        "",
        f"This file is generated by `idle_aggressor.outputs.capture_report`. It was written by `{command}` on "
        f"{when:%Y-%m-%d} at {when:%H:%M} UTC, and every figure in it comes from that run. The glitch figures of "
        f"{', '.join(f'`{relative(path)}`' for path in glitch_files) or 'no earlier run'} come from the proof run "
        f"of the same command, and those of {', '.join(f'`{relative(path)}`' for path in own_sets) or 'no own set'} "
        f"from this step's own runs.",
        "",
        "## Thresholds",
        "",
        f"Each receiver's D pin is driven by an ideal source holding its level, with one triangular glitch whose "
        f"width is taken at half height. The capturing clock edge has a {capture.CLOCK_SLEW_PS:g} ps slew, and no "
        f"load sits on the output. A flip-flop clocks the held level in first. For each width and peak offset, "
        f"bisection on the height from 0 to VDD with {capture.STEPS} halvings at a {capture.MAX_STEP_PS:g} ps time "
        f"step finds the smallest glitch after which the stored value has changed once the output settles, "
        f"{capture.SETTLE_PS:g} ps after the glitch and the edge. The last step is {step_v * 1e3:.3f} mV. A second "
        f"pair of runs one step below and above each threshold gave the two outcomes at every point. A point where a "
        f"full-swing glitch leaves the stored value is immune, and every width has at least one offset that captures.",
        "",
        f"The widths run from {widths[0]:g} to {widths[-1]:g} ps, and the offsets of the glitch's peak from the "
        f"capturing edge are {', '.join(f'{share:+g}' for share in shares)} widths, negative before the edge. The "
        f"table file is `{relative(table_file)}`.",
        "",
        *[part + "\n" for part in immunity_tables(thresholds)],
        "## Settings",
        "",
        f"The table's runs take a {capture.MAX_STEP_PS:g} ps maximum time step and the net decks' Newton current "
        f"tolerance of {spice.ABSTOL_A * 1e12:g} pA. The narrowest and widest glitch of "
        f"{short(capture.STEP_CHECK_CELL)} in both senses were searched again at a {capture.STEP_CHECK_PS:g} ps step, "
        f"and the widest glitch of every receiver and sense, whose runs are the longest that bisect, at ngspice's "
        f"own tolerance of {spice.DEFAULT_ABSTOL_A * 1e12:g} pA. Each sits at the offset of its smallest threshold, "
        f"and every threshold stayed within one bisection step.",
        "",
        check_table(checks),
        "",
        *allowance_lines(allowance_part),
        "## Margins",
        "",
        f"A pin's margin is the smallest threshold over the offsets at its predicted glitch width, interpolated "
        f"linearly in width, less its predicted peak glitch. An immune entry enters the interpolation as VDD. The "
        f"verdict is captured below {millivolts(low_v)} mV and not captured above {millivolts(high_v)} mV, and "
        f"undecided between. Each edge of that band lies past the allowance, or past zero where the allowance does "
        f"not reach it, by the glitch bound of {bound_v * 1e3:.2f} mV and one step. The reference margin takes the "
        f"reference run's peak and width.",
        "",
        f"Verdicts: {counts[immunity.CAPTURED]} captured, {counts[immunity.UNDECIDED]} undecided and "
        f"{counts[immunity.NOT_CAPTURED]} not captured, of {len(rows)} pins and scenarios.",
        "",
        margin_table(rows),
        "",
        ("Margins that change sign between the prediction and the reference: "
         + "; ".join(f"{row['net']}, {row['scenario']}, pin {row['pin']} ({millivolts(row['margin_v'])} against "
                     f"{millivolts(row['reference_margin_v'])} mV)" for row in changes) + ".")
        if changes else "No margin changes sign between the prediction and the reference.",
        "",
        (f"The receivers of {', '.join(transparent)} are transparent during the glitch, so they pass it to their "
         f"outputs whatever the threshold.") if transparent else
        "No receiver of these nets is transparent during its glitch.",
        "",
        f"![Thresholds and predicted glitches]({relative(picture)})",
        "",
        "## Direct runs",
        "",
        f"Each chosen pin's reference net is run at transistor level at the reference's worst alignment, with the "
        f"receiver's capturing edge ({capture.CLOCK_SLEW_PS:g} ps slew) placed after the reference glitch's peak by "
        f"{', '.join(f'{share:g}' for share in edge_shares) or 'no'} widths of the reference glitch, one run an "
        f"edge. Each edge runs with the victim's D pin "
        + " and ".join((["held from the operating point"] if None in histories else [])
                       + ([f"{launch_words(launched)}, the edge moved with the switching"] if launched else []))
        + ". A latch is transparent until that edge, and a flip-flop clocks the held level in once the lines have "
        "settled. The stored value is read before the glitch and after the edge has settled, and a pin is captured "
        "when any history at any edge stores the glitch.",
        "",
        f"Undecided pins: {len(undecided)}. Direct runs: {len(direct)}, of which {len(failed)} failed and "
        f"{len(disagreeing)} disagree with their verdict.",
        "",
        direct_table(direct, histories),
        "",
        "Each history's pins and edges over the direct runs that did not fail:",
        "",
        history_table(direct, histories),
        "",
    ]
    if disagreeing:
        lines += ["Disagreeing pins, each listed in signoff/pending where it stands:", ""]
        lines += [f"- {row['net']}, {row['scenario']}, pin {row['pin']}: verdict {row['verdict']} at a margin of "
                  f"{millivolts(row['margin_v'])} mV, and the direct run {stored_text(row)}"
                  + (f" ({listed[row['key']]})" if row["key"] in listed else ", not listed") + "."
                  for row in disagreeing]
        lines.append("")
    if failed:
        lines += ["Failed direct runs:", ""]
        lines += [f"- {row['net']}, {row['scenario']}, pin {row['pin']}: {row['failed']}" for row in failed]
        lines.append("")
    return "\n".join(lines)
