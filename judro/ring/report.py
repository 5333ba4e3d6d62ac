# ----------------------------------------------------------------------------
# report.py  Tables of ring figures and signoff bench lines
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from judro.core.files import save_figure

COLUMNS = (
    ("d_ring (ps)", "d_ring", 1e12, "{:.2f}"),
    ("d_stage (ps)", "d_stage", 1e12, "{:.2f}"),
    ("d_ring/d_stage", "ratio", 1, "{:.4f}"),
    ("d_direct (ps)", "d_direct", 1e12, "{:.2f}"),
    ("error (%)", "error_pct", 1, "{:+.2f}"),
    ("IDDA (uA)", "idda", 1e6, "{:.2f}"),
    ("IDDQ (nA)", "iddq", 1e9, "{:.4f}"),
    ("Cs (fF)", "cs", 1e15, "{:.3f}"),
    ("Rsw (kohm)", "rsw", 1e-3, "{:.3f}"),
)


def cell_label(result, home=None):
    """The cell's short name, with its library's last word where the cell
    is not of the reference library home, such as inv_4 (hdll)."""
    library, _, name = result["cell"].partition("__")
    if home and library != home:
        name = f"{name} ({library.rsplit('_', 1)[-1]})"
    return name + " (loaded)" if result.get("loaded") else name


def _row(result):
    if "failed" in result:
        return ["failed: " + result["failed"].splitlines()[0]] + [""] * (len(COLUMNS) - 1)
    return [form.format(result[key] * scale) for _, key, scale, form in COLUMNS]


EDGE_COLUMNS = (
    ("t_nand2 (ps)", lambda result: result["stage_delays"][0]),
    ("t_1 (ps)", lambda result: result["stage_delays"][1]),
    ("t_2 (ps)", lambda result: result["stage_delays"][2]),
    ("t_last (ps)", lambda result: result["stage_delays"][-1]),
    ("T (ps)", lambda result: result["period"]),
    ("direct rise (ps)", lambda result: result["d_direct_rise"]),
    ("direct fall (ps)", lambda result: result["d_direct_fall"]),
)


def corner_label(corner, flag=None, libraries=None):
    """The corner's name, marked when its temperature lies outside the
    models' range or its supply above the kit's highest shipped one for
    libraries."""
    words = flag(corner.temp, corner.vdd, libraries) if flag else ""
    return f"{corner.name} ({words})" if words else corner.name


def _table(corners, by_corner, titles, row, flag=None, home=None):
    header = ["corner", "cell"] + list(titles)
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in corners:
        for result in by_corner.get(corner.name, []):
            library = result["cell"].split("__", 1)[0]
            lines.append("| " + " | ".join([corner_label(corner, flag, library), cell_label(result, home)]
                                           + row(result)) + " |")
    return "\n".join(lines)


def rings_table(corners, by_corner, flag=None, home=None):
    return _table(corners, by_corner, [title for title, *_ in COLUMNS], _row, flag, home)


def edges_table(corners, by_corner, home=None):
    def row(result):
        if "failed" in result:
            return ["failed"] + [""] * (len(EDGE_COLUMNS) - 1)
        return [f"{value(result) * 1e12:.2f}" for _, value in EDGE_COLUMNS]
    return _table(corners, by_corner, [title for title, _ in EDGE_COLUMNS], row, home=home)


RSW_COLUMNS = (
    ("Rsw ring (kohm)", "rsw", 1e-3, "{:.3f}"),
    ("d_direct (ps)", "d_direct", 1e12, "{:.2f}"),
    ("d with added load (ps)", "d_added", 1e12, "{:.2f}"),
    ("Rsw added load (kohm)", "rsw_added", 1e-3, "{:.3f}"),
    ("ring/added", "rsw_ratio", 1, "{:.3f}"),
)


def rsw_table(corners, by_corner, home=None):
    def row(result):
        if "failed" in result:
            return ["failed"] + [""] * (len(RSW_COLUMNS) - 1)
        return [form.format(result[key] * scale) for _, key, scale, form in RSW_COLUMNS]
    return _table(corners, by_corner, [title for title, *_ in RSW_COLUMNS], row, home=home)


def twin_pairs(config, corners, by_corner):
    """(corner, twin result, home result) for every twin whose ring and its
    home cell's ring both ran at a corner."""
    found = []
    for corner in corners:
        results = [result for result in by_corner.get(corner.name, []) if not result.get("loaded")]
        for twin in results:
            home = config.twin_of(twin["cell"])
            other = next((result for result in results if home and result["cell"] == home.name), None)
            if other is not None:
                found.append((corner, twin, other))
    return found


def twins_table(config, corners, by_corner):
    from judro.ring.rings import twin_ratios

    header = ["corner", "cell", "d_stage (ps)", "hd d_stage (ps)", "d_stage ratio", "Cs ratio", "Rsw ratio"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    home = config.library_of(config.pair.cell).name
    for corner, twin, other in twin_pairs(config, corners, by_corner):
        label = [corner_label(corner, config.flag, config.library_of(twin["cell"])), cell_label(twin, home)]
        if "failed" in twin or "failed" in other:
            lines.append("| " + " | ".join(label + ["failed"] + [""] * 4) + " |")
            continue
        ratios = twin_ratios(twin, other)
        lines.append("| " + " | ".join(label + [f"{twin['d_stage'] * 1e12:.3f}", f"{other['d_stage'] * 1e12:.3f}",
                                               f"{ratios['d_stage']:.5f}", f"{ratios['cs']:.5f}",
                                               f"{ratios['rsw']:.5f}"]) + " |")
    return "\n".join(lines)


def netlists_table(config):
    """Each twin's devices and the total parasitic capacitance of each port
    net against its home cell's, from the extracted netlists."""
    from judro.core import extract

    header = ["cell", "devices", "hd devices", "net capacitance (fF)", "hd net capacitance (fF)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    home = config.library_of(config.pair.cell).name
    for cell in config.cells:
        other = config.twin_of(cell)
        if other is None:
            continue
        mine = extract.netlist_summary(extract.netlist_path(config, cell.name).read_text(), cell.name)
        theirs = extract.netlist_summary(extract.netlist_path(config, other.name).read_text(), other.name)
        nets = [net for net in mine["ports"] if net in theirs["ports"]]
        lines.append("| " + " | ".join([
            cell_label({"cell": cell.name}, home), _devices(mine["devices"]), _devices(theirs["devices"]),
            ", ".join(f"{net} {mine['net_caps'].get(net, 0) * 1e15:.3f}" for net in nets),
            ", ".join(f"{net} {theirs['net_caps'].get(net, 0) * 1e15:.3f}" for net in nets)]) + " |")
    return "\n".join(lines)


def _devices(found):
    return ", ".join(f"{count} {model.replace('sky130_fd_pr__', '')} W={w:g} L={l:g}"
                     for (model, w, l), count in sorted(found.items()))


def pair_table(corners, pair_rows, flag=None, home=None):
    header = ["corner", "Cg ring (fF)", "Cg charge (fF)", "difference (fF)", "share of bound"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in corners:
        row = pair_rows.get(corner.name)
        if row is None:
            continue
        if "failed" in row:
            cells = ["failed: " + row["failed"].splitlines()[0], "", "", ""]
        else:
            cells = [f"{row['cg_ring'] * 1e15:.3f}", f"{row['cg_direct'] * 1e15:.3f}",
                     f"{row['cg_error'] * 1e15:+.3f}", f"{row['error_share']:.2f}"]
        lines.append("| " + " | ".join([corner_label(corner, flag, home)] + cells) + " |")
    return "\n".join(lines)


HAND_PARTS = (
    ("extracted, A and Y to the rails", "parasitic_ground"),
    ("extracted, A to Y, counted 3 times", "parasitic_coupling"),
    ("gates of the next stage, Y-side overlap left out", "gate"),
    ("drain junctions on Y", "junction"),
    ("gate-drain overlap on Y, counted 3 times", "miller"),
)


def hand_table(hand):
    lines = ["| part | capacitance (fF) |", "|---|---|"]
    for name, key in HAND_PARTS:
        lines.append(f"| {name} | {hand[key] * 1e15:.3f} |")
    lines.append(f"| hand sum | {hand['cs_hand'] * 1e15:.3f} |")
    lines.append(f"| ring Cs | {hand['cs_ring'] * 1e15:.3f} |")
    return "\n".join(lines)


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    name = found.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def rings_report(config, corners, by_corner, pair_rows, hand, command, elapsed, counts):
    ring = config.ring
    pair = config.pair
    added = ring.added_load_f * 1e15
    home = config.library_of(pair.cell).name
    lines = [
        "<!-- Generated by judro rings --report (judro/ring/report.py); do not edit. -->",
        "# Ring benches",
        "",
        f"Made by `{command}` at commit {commit()}. The run took {elapsed:.0f} s with "
        f"{counts['loads']} model loads and {counts['runs']} ring transients, and "
        f"{counts['cached']} of {counts['points']} ring points came from the cache of earlier runs "
        f"with the same key. {counts['failed']} runs failed.",
        "",
        "## 1. Figures",
        "",
        f"Each ring holds the {ring.enable_cell} enable gate and {ring.like_stages} like stages "
        f"(N = {ring.stages}). The table gives d_ring = T/(2N), d_stage with the enable gate, the "
        "first two like stages and the last one removed, the direct chain's stage delay and the "
        "error of d_stage against it. The bound is "
        f"{ring.error_pct:g}% or {ring.error_ps:g} ps, whichever is larger. The loaded ring is the "
        f"{pair.cell.split('__')[-1]} ring of the differencing pair, and its direct chain carries "
        "the same gate loads.",
        "",
        rings_table(corners, by_corner, config.flag, home),
        "",
        "## 2. Edge stages",
        "",
        "The table gives the four stage delays that d_stage removes, the period and the direct "
        "chain's rising and falling output delays.",
        "",
        edges_table(corners, by_corner, home),
        "",
        "## 3. Switching resistance",
        "",
        "The ring's Rsw is d_stage/Cs. The second estimate follows the loaded-minus-unloaded "
        f"experiment of Figure 18(a) of the paper, with {added:g} fF added at the output of the "
        "direct chain's measured stage. It is the growth of that stage's delay over the added "
        "capacitance. The ring's figure is the whole stage delay over the whole switched charge, "
        "while the added-load figure is the slope of the delay against load alone. Part of the "
        "delay is set by the input slew whatever the load, so the ring's figure is the larger.",
        "",
        rsw_table(corners, by_corner, home),
        "",
    ]
    if pair_rows:
        lines += [
            "## 4. Differencing pair",
            "",
            f"The loaded ring carries one {pair.model} (W = {pair.w_um:g} um, L = {pair.l_um:g} um) "
            "with source, drain and body on ground on every stage output, the enable gate's "
            "included. Cg is Cs of the loaded ring less Cs of the reference ring. The charge run "
            f"ramps the same device's gate from 0 to Vdd in {pair.ramp_s * 1e9:g} ns and divides "
            f"the gate charge by Vdd. The bound is {pair.bound_ff:g} fF.",
            "",
            pair_table(corners, pair_rows, config.flag, home),
            "",
        ]
    if hand:
        lines += [
            "## 5. Hand check of Cs",
            "",
            f"The hand sum adds up the capacitance that one like stage of the {hand['cell'].split('__')[-1]} "
            f"ring switches at {hand['section']}, {hand['vdd']:.2f} V, {hand['temp']:g} C. The wiring "
            "comes from the extracted netlist, and the device capacitances come from the BSIM4 "
            "operating point of the ring held still, as the mean of a stage with its input high and "
            "its neighbour with the input low. A capacitor between a stage's input and output counts "
            "three times, because the input node is pulled up while the output falls through the "
            "full swing, and the output is pulled up while its input returns to where it started.",
            "",
            hand_table(hand),
            "",
            f"The hand sum is {hand['ratio']:.3f} of the ring's Cs. The ring also counts the "
            "crowbar charge of every edge and the overshoot that an input edge couples onto its "
            "output before the stage switches, and neither is a capacitance, so the hand sum is "
            "expected to lie below the ring's figure.",
            "",
        ]
    if twin_pairs(config, corners, by_corner):
        lines += [
            "## 6. Twins",
            "",
            f"Each twin of another library runs in the ring of its {home} cell, with the same switching "
            f"input and tied levels and the same {ring.enable_cell} enable gate. The table gives the "
            "twin's d_stage, Cs and Rsw over those of its cell, both rings at the same point.",
            "",
            twins_table(config, corners, by_corner),
            "",
            "## 7. Twin netlists",
            "",
            "The table gives each twin's extracted devices and the total parasitic capacitance on each "
            "port net, the sum of every extracted capacitor that touches the net, beside its cell's.",
            "",
            netlists_table(config),
            "",
        ]
    return "\n".join(lines)


def figure_lines(figures):
    """name = value lines, as signoff reads a bench's figures."""
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures)


def bench_lines(result):
    figures = (
        ("d_ring_ps", result["d_ring"] * 1e12),
        ("d_stage_ps", result["d_stage"] * 1e12),
        ("d_direct_ps", result["d_direct"] * 1e12),
        ("stage_error", result["error_ratio"]),
        ("stage_error_pct", result["error_pct"]),
        ("idda_ua", result["idda"] * 1e6),
        ("iddq_na", result["iddq"] * 1e9),
        ("cs_ff", result["cs"] * 1e15),
        ("rsw_kohm", result["rsw"] * 1e-3),
        ("rsw_added_kohm", result["rsw_added"] * 1e-3),
        ("rsw_ratio", result["rsw_ratio"]),
        ("temp_c", result["temp_in_force"]),
    )
    return figure_lines(figures)


def pair_bench_lines(reference, loaded, figures):
    values = (
        ("cg_ring_ff", figures["cg_ring"] * 1e15),
        ("cg_direct_ff", figures["cg_direct"] * 1e15),
        ("cg_error_ff", abs(figures["cg_error"]) * 1e15),
        ("cg_error_signed_ff", figures["cg_error"] * 1e15),
        ("reference_cs_ff", reference["cs"] * 1e15),
        ("loaded_cs_ff", loaded["cs"] * 1e15),
        ("reference_stage_error", reference["error_ratio"]),
        ("loaded_stage_error", loaded["error_ratio"]),
        ("loaded_d_stage_ps", loaded["d_stage"] * 1e12),
        ("temp_c", loaded["temp_in_force"]),
    )
    return figure_lines(values)


# ----------------------------------------------------------------------------
# Tracking report
# ----------------------------------------------------------------------------

def _temperature_heading(config, temp):
    return f"{temp:g} C" + (" (extrapolated)" if config.extrapolated(temp) else "")


def _supply_heading(config, vdd):
    return f"{vdd:.2f} V" + (" (extrapolated)" if config.supply_reason(vdd, config.sweep.libraries) else "")


def _grid_table(config, grid, value, form):
    """Rows of supplies by columns of temperatures; value(vdd, temp) may give
    None for a failed point."""
    temps = list(grid.temperatures) + list(grid.extrapolated)
    lines = ["| supply | " + " | ".join(_temperature_heading(config, temp) for temp in temps) + " |",
             "|---|" + "---|" * len(temps)]
    for vdd in grid.supplies:
        cells = []
        for temp in temps:
            found = value(vdd, temp)
            cells.append("failed" if found is None else form.format(found))
        lines.append(f"| {_supply_heading(config, vdd)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _point(point):
    return f"{point['vdd']:g} V, {point['temp']:g} C"


def _text(reason):
    """A reason fit for one table cell."""
    return reason.splitlines()[0].replace("|", "/") if reason else ""


def playback_table(analysis):
    header = ["ring", "held-out points", "worst ring error", "at", "share of bound",
              "worst fit error", "at", "share of bound"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name in analysis["rings"]:
        played = analysis["playback"][name]
        if "failed" in played:
            lines.append(f"| {name} | - | failed: {_text(played['failed'])} |" + " |" * (len(header) - 3))
            continue
        ring, fit = played["worst_ring"], played["worst_fit"]
        lines.append(f"| {name} | {len(played['points'])} | {ring['ring_pct']:+.2f}% | {_point(ring)} | "
                     f"{ring['ring_share']:.3f} | {fit['fit_pct']:+.2f}% | {_point(fit)} | "
                     f"{fit['fit_share']:.3f} |")
    return "\n".join(lines)


def inversion_table(analysis):
    lines = ["| ring | inversion supply | slope sign by supply, low to high |", "|---|---|---|"]
    for name in analysis["rings"]:
        found = analysis["inversion"][name]
        if "failed" in found:
            lines.append(f"| {name} | failed: {_text(found['failed'])} | |")
            continue
        signs = "".join({1: "+", -1: "-", 0: "0"}[sign] for sign in found["signs"])
        lines.append(f"| {name} | {found['text']} | `{signs}` |")
    return "\n".join(lines)


def zero_slope_table(grid, analysis):
    names = [name for name in analysis["rings"] if name in analysis["zero_slope"]]
    lines = ["| temperature | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for temp in grid.temperatures:
        cells = []
        for name in names:
            supplies = analysis["zero_slope"][name][temp]
            if isinstance(supplies, str):
                cells.append(_text(supplies))
            else:
                cells.append(", ".join(f"{vdd:.3f} V" for vdd in supplies) if supplies else "none")
        lines.append(f"| {temp:g} C | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def failed_lines(config, found):
    from judro.ring.rings import result_library

    lines = []
    for name, results in found["rings"].items():
        for (vdd, temp), result in sorted(results.items()):
            if "failed" in result:
                flag = config.flag(temp, vdd, result_library(config, result))
                lines.append(f"- {name} at {vdd:g} V, {temp:g} C{' (' + flag + ')' if flag else ''}: "
                             f"{result['failed'].splitlines()[0]}")
    for (vdd, temp), result in sorted(found["charge"].items()):
        if "failed" in result:
            flag = config.flag(temp, vdd, result_library(config, result))
            lines.append(f"- charge run at {vdd:g} V, {temp:g} C{' (' + flag + ')' if flag else ''}: "
                         f"{result['failed'].splitlines()[0]}")
    return lines


def tracking_report(config, grid, found, analysis, counts, command):
    from judro.ring.sweep import misses, ring_name

    reference = ring_name(config, config.pair.cell)
    low, high = config.temperature_range
    ring = config.ring
    section = config.sweep.section
    held_out = sum(1 for *_, role in grid.points() if role == "held_out")
    lines = [
        "<!-- Generated by judro sweep or judro benchmark with --report (judro/ring/report.py); do not edit. -->",
        "# Delay tracking over supply and temperature",
        "",
        f"Made by `{command}` at commit {commit()}. The {grid.name} grid has {len(grid.points())} points "
        f"of the {section} model section, and {len(analysis['rings'])} rings and the pair's charge run "
        f"were measured at each. The run took {counts['elapsed']:.0f} s with {counts['loads']} model "
        f"loads, {counts['ring_runs']} ring transients and {counts['chain_runs']} chain transients. "
        f"Of the {counts['points']} runs of a ring or the charge run at one point, {counts['cached']} "
        f"came from the cache and {counts['failed']} failed.",
        "",
        f"Temperatures outside {low:g} C to {high:g} C lie outside the models' range. Every column "
        "at such a temperature is marked extrapolated, and no fit, slope or held-out figure uses it.",
        "",
    ]
    above = [config.supply_reason(vdd, config.sweep.libraries) for vdd in grid.supplies]
    if any(above):
        lines += [f"Every row at a supply {above[-1]} is marked extrapolated as well, and such rows take "
                  "part in the fit like the others.", ""]
    if counts["points"] and counts["cached"] == counts["points"]:
        lines += ["Every result came from the cache of an earlier run with the same keys, so the run "
                  "time above is that of reading the cache.", ""]
    lines += [
        "## 1. Reference ring",
        "",
        f"The table gives d_stage of the {reference} ring in ps.",
        "",
        _grid_table(config, grid, lambda vdd, temp: _value(found["rings"].get(reference, {}), vdd, temp,
                                                             "d_stage", 1e12), "{:.2f}"),
        "",
        "## 2. Delay over the reference",
        "",
        f"Each table gives a ring's d_stage divided by the {reference} ring's at the same point.",
        "",
    ]
    for number, name in enumerate([name for name in analysis["rings"] if name != reference], 1):
        row = analysis["ratios"][name]
        lines += [f"### 2.{number} {name}", "",
                  _grid_table(config, grid, lambda vdd, temp: row.get((vdd, temp)), "{:.3f}"), ""]
    lines += [
        "## 3. Temperature inversion",
        "",
        "At each supply the slope of the measured d_stage against temperature is the least-squares "
        "slope over the temperatures of the grid inside the models' range. A slope smaller than its "
        "own standard error counts as zero. The inversion supply lies where the sign changes, by "
        "linear interpolation between neighbouring supplies, or in the middle of a run of zeros "
        "between opposite signs. A run of zeros at either end of the range is unresolved.",
        "",
        inversion_table(analysis),
        "",
        "The delay can turn within the temperature range, so the next table gives, for each "
        "temperature of the grid, the supplies at which the fit's dd/dT is zero.",
        "",
        zero_slope_table(grid, analysis),
        "",
        "## 4. Held-out playback",
        "",
        f"The fit is a tensor-product cubic interpolation of log(d_stage) on the "
        f"{len(grid.fit_supplies)} by {len(grid.fit_temperatures)} fit points. At each of the "
        f"{held_out} held-out points the ring's own d_stage and the fit's prediction are compared "
        "with the direct chain run at that point. The bound is "
        f"{ring.error_pct:g}% or {ring.error_ps:g} ps, whichever is larger, and the share is the "
        "error over it.",
        "",
        playback_table(analysis),
        "",
    ]
    missed = misses(analysis)
    if missed:
        lines += ["The rings below miss the bound, or have no fit or no worst error because a run "
                  "failed, so section 3 gives no zero-slope supplies of their fits:", ""]
        lines += [f"- {name}: {_text(reason)}" for name, reason in missed] + [""]
    else:
        lines += ["Every ring holds the bound at every held-out point.", ""]
    if analysis["pair"]:
        pair = config.pair
        rows = analysis["pair"]
        lines += [
            "## 5. Differencing pair",
            "",
            f"Cg of the {pair.model} gate load from the ring pair, less the charge run's, in fF at every "
            f"point. The bound is {pair.bound_ff:g} fF.",
            "",
            _grid_table(config, grid, lambda vdd, temp: _pair_error(rows.get((vdd, temp))), "{:+.3f}"),
            "",
        ]
        inside = {key: row for key, row in rows.items() if "failed" not in row and not config.extrapolated(key[1])}
        if inside:
            key = max(inside, key=lambda point: abs(inside[point]["cg_error"]))
            values = [row["cg_direct"] for row in inside.values()]
            lines += [f"Inside the models' temperature range the largest difference is "
                      f"{inside[key]['cg_error'] * 1e15:+.3f} fF at {key[0]:g} V, {key[1]:g} C, and Cg from "
                      f"the charge run lies between {min(values) * 1e15:.3f} and {max(values) * 1e15:.3f} fF.",
                      ""]
    if analysis.get("twins"):
        lines += twins_section(config, grid, analysis)
    failures = failed_lines(config, found)
    lines += ["## 7. Failed runs", ""]
    lines += failures if failures else ["No run failed."]
    lines.append("")
    return "\n".join(lines)


def twins_section(config, grid, analysis):
    """Each twin over its cell at five points, what the ratios show, and the
    inversion supplies side by side."""
    from judro.ring.sweep import twin_points, twin_trend

    twins = analysis["twins"]
    points = twin_points(grid)
    header = ["ring", "over"] + [f"{vdd:.2f} V, {temp:g} C" for vdd, temp in points]
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, twin in twins.items():
        values = [twin["ratios"].get(point) for point in points]
        table.append(f"| {name} | {twin['home']} | "
                     + " | ".join("failed" if value is None else f"{value:.3f}" for value in values) + " |")
    centre = points[-1]
    lines = [
        "## 6. Twins over their hd cells",
        "",
        "The table gives each twin's d_stage over that of its cell in the reference library at the four "
        f"corners of the grid inside the models' range and at its centre ({centre[0]:.2f} V, "
        f"{centre[1]:g} C). Section 2 gives every twin over the reference ring as well.",
        "",
        "\n".join(table),
        "",
    ]
    try:
        trend = twin_trend(grid, [twin["ratios"] for twin in twins.values()])
    except ValueError as error:
        lines += [f"The ratios are not summed up, because {error}.", ""]
    else:
        count = len(grid.supplies) * len(grid.temperatures)
        if trend["slower"] == trend["points"]:
            where = f"Every twin is slower than its cell at every one of the {count} grid points"
        elif trend["slower"] == 0:
            where = f"Every twin is faster than its cell at every one of the {count} grid points"
        else:
            where = (f"The twins are slower than their cells at {trend['slower']} of the {trend['points']} pairs "
                     f"of a twin and one of the {count} grid points")
        supply = "grows toward low supply" if trend["low_supply"] > trend["high_supply"] else \
            "shrinks toward low supply"
        heat = "grows toward high temperature" if trend["hot"] > trend["cold"] else \
            "shrinks toward high temperature"
        lines += [
            f"{where} inside the models' range, with ratios from {trend['least']:.3f} to "
            f"{trend['greatest']:.3f}. Averaged "
            f"over the twins, the ratio is {trend['low_supply']:.3f} at {grid.supplies[0]:.2f} V and "
            f"{trend['high_supply']:.3f} at {grid.supplies[-1]:.2f} V, so the twins' delay excess {supply}. "
            f"It is {trend['cold']:.3f} at {grid.temperatures[0]:g} C and {trend['hot']:.3f} at "
            f"{grid.temperatures[-1]:g} C, so it {heat}.",
            "",
        ]
    inversion = ["| ring | inversion supply | its cell | cell's inversion supply |", "|---|---|---|---|"]
    for name, twin in twins.items():
        own, home = analysis["inversion"].get(name, {}), analysis["inversion"].get(twin["home"], {})
        inversion.append(f"| {name} | {_inversion_text(own)} | {twin['home']} | {_inversion_text(home)} |")
    lines += ["The next table sets each twin's temperature-inversion supply, found as in section 3, beside "
              "its cell's.", "", "\n".join(inversion), ""]
    return lines


def _inversion_text(found):
    if not found:
        return "not run"
    return "failed: " + _text(found["failed"]) if "failed" in found else found["text"]


def _value(results, vdd, temp, key, scale):
    result = results.get((vdd, temp))
    if result is None or "failed" in result:
        return None
    return result[key] * scale


def _pair_error(row):
    if row is None or "failed" in row:
        return None
    return row["cg_error"] * 1e15


def tracking_summary(config, grid, analysis, counts):
    lines = [playback_table(analysis), "", inversion_table(analysis), ""]
    lines.append(f"{counts['points']} points, {counts['failed']} failed, {counts['cached']} from the cache, "
                 f"{counts['loads']} model loads, {counts['ring_runs']} ring transients, "
                 f"{counts['chain_runs']} chain transients, {counts['elapsed']:.1f} s")
    return "\n".join(lines)


def heat_maps(config, grid, found, analysis, folder):
    """PNG maps of the reference ring's d_stage, of every other ring's ratio
    to it and of every twin's ratio to its cell; returns the files."""
    from judro.ring.sweep import ring_name

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reference = ring_name(config, config.pair.cell)
    section = config.sweep.section
    maps = []
    for name in analysis["rings"]:
        if name == reference:
            results = found["rings"][name]
            maps.append((lambda vdd, temp: _value(results, vdd, temp, "d_stage", 1e12),
                         f"{name} d_stage (ps), {section}", f"tracking_{name}.png"))
        else:
            row = analysis["ratios"][name]
            maps.append((lambda vdd, temp, row=row: row.get((vdd, temp)),
                         f"{name} d_stage over {reference}, {section}", f"tracking_{name}.png"))
    for name, twin in analysis.get("twins", {}).items():
        maps.append((lambda vdd, temp, row=twin["ratios"]: row.get((vdd, temp)),
                     f"{name} d_stage over {twin['home']}, {section}", f"tracking_{name}_over_{twin['home']}.png"))
    return [_heat_map(config, grid, value, title, folder / file_name) for value, title, file_name in maps]


def _heat_map(config, grid, value, title, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    temps = list(grid.temperatures) + list(grid.extrapolated)
    table = [[float("nan") if value(vdd, temp) is None else value(vdd, temp) for temp in temps]
             for vdd in grid.supplies]
    figure, axes = pyplot.subplots(figsize=(7, 7))
    image = axes.imshow(table, origin="lower", aspect="auto", cmap="viridis")
    labels = [_temperature_heading(config, temp).replace(" (", "\n(") for temp in temps]
    axes.set_xticks(range(len(temps)), labels, fontsize=7)
    supplies = [_supply_heading(config, vdd).replace(" V", "", 1) for vdd in grid.supplies]
    axes.set_yticks(range(len(grid.supplies)), supplies, fontsize=7)
    axes.set_xlabel("temperature")
    axes.set_ylabel("supply (V)")
    axes.set_title(title)
    figure.colorbar(image, ax=axes)
    save_figure(figure, path, dpi=100, bbox_inches="tight")
    pyplot.close(figure)
    return path


def playback_lines(analysis, own):
    """Worst held-out errors of every ring and the pair's worst Cg error, as
    signoff reads them; the figures of ring own carry no prefix."""
    lines = []
    for name in analysis["rings"]:
        played = analysis["playback"][name]
        if "failed" in played:
            raise ValueError(f"{name}: {played['failed']}")
        prefix = "" if name == own else name.replace(own + "_", "", 1) + "_"
        lines.append(f"{prefix}ring_error = {played['worst_ring']['ring_share']:.6g}")
        lines.append(f"{prefix}ring_error_pct = {played['worst_ring']['ring_pct']:.6g}")
        lines.append(f"{prefix}fit_error = {played['worst_fit']['fit_share']:.6g}")
        lines.append(f"{prefix}fit_error_pct = {played['worst_fit']['fit_pct']:.6g}")
    if analysis["pair"]:
        failed = [row["failed"] for row in analysis["pair"].values() if "failed" in row]
        if failed:
            raise ValueError(f"pair: {failed[0]}")
        largest = max(abs(row["cg_error"]) for row in analysis["pair"].values())
        lines.append(f"pair_cg_error_ff = {largest * 1e15:.6g}")
    return "\n".join(lines)
