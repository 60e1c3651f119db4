import json
import math
import re

import numpy as np

from .checks import CAPACITANCE_BOUND, EFFORT_BOUNDS, EFFORT_REASON
from .flavour import kinds
from .plans import EDGES, TABLES

SIDES = ("nfet", "pfet")


class DatasheetError(Exception):
    pass


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} is {value!r}, not a finite number")
    return float(value)


def content(run):
    """Every figure of the datasheet, in ns, pF, ohm·um, uA/um and fF/um."""
    devices = {}
    for side in SIDES:
        entry = run.devices[side]
        devices[side] = {"device": entry["device"], "length_um": entry["length_um"], "width_um": entry["width_um"]}
        for key in ("isat_ua_per_um", "rd_ohm_um", "cg_ff_per_um", "cg_switch_ff_per_um", "cd_ff_per_um", "overlap_ff_per_um"):
            devices[side][key] = _finite(entry[key], f"{side} {key}")
        devices[side]["cd_opposite_ff_per_um"] = devices[side]["cd_ff_per_um"] + devices[side]["overlap_ff_per_um"]
        devices[side]["stack_factor"] = {str(height): _finite(value, f"{side} stack factor of {height}")
                                         for height, value in entry["stack_factor"].items()}

    level, stack = run.level, run.stack_level
    flavour, flavour_stack = ({"form": form.form, "beta": form.beta, "a": dict(form.delay_factor), "slew_factor": dict(form.slew_factor),
                               "tau_device_ns": dict(form.tau), "p_inverter": dict(form.parasitic), "tau_arc_ns": run.fit.tau}
                              for form in (level, stack))

    unseen = {}
    for points in run.unseen.values():
        for point in points:
            unseen.setdefault(point.arc, {})[point.table] = {"worst_pct": point.percent, "worst_ps": point.error * 1000,
                                                             "share": point.share}
    arcs = {}
    for cell in run.cells:
        for arc in run.arcs[cell.name]:
            entry = {"pin": arc.pin, "sense": arc.sense, "timing_type": arc.timing_type, "when": arc.when, "edges": {}}
            for edge in EDGES:
                parameters = run.fit.parameters[arc.name, edge]
                entry["edges"][edge] = {key: _finite(parameters[key], f"{arc.name} {edge} {key}") for key in ("g", "p", "q", "h")}
                for key, form in (("predicted", level), ("predicted_stack", stack)):
                    predicted = form.parameters.get(arc.name, {}).get(edge)
                    if predicted is not None:
                        entry["edges"][edge][key] = {figure: predicted[figure]["predicted"] for figure in ("g", "p")}
            entry["unseen"] = unseen[arc.name]
            entry["training_transients"] = arc.transients
            entry["refined"] = arc.refined
            entry["leave_one_out_share"] = _finite(arc.estimate, f"{arc.name} leave-one-out estimate")
            entry["flavour_level"] = level.errors.get(arc.name)
            entry["flavour_level_stack"] = stack.errors.get(arc.name)
            predicted, measured = level.capacitance[arc.cell, arc.pin]
            entry["capacitance_pf"] = {"measured": measured, "predicted": predicted}
            arcs[arc.name] = entry
    consistency = {"form": stack.form, "capacitance_bound": CAPACITANCE_BOUND, "bounds": dict(EFFORT_BOUNDS), "reason": EFFORT_REASON,
                   "worst": {figure: text for figure, (_, text) in run.consistency.worst.items()} if run.consistency else {}}
    output = run.fit.capacitance
    three_state = {f"{cell.name}/{cell.output}": _mean_pf(output[cell.name]["output"]) for cell in run.cells if cell.three_state}
    return {"flavour": run.flavour, "corner": run.corner, "run": run.name, "devices": devices, "flavour_level": flavour,
            "flavour_level_stack": flavour_stack, "kinds": {form.form: kinds(form, run.cells) for form in (level, stack)}, "arcs": arcs, "consistency": consistency, "three_state_capacitance_pf": three_state, "chain": chain_terms(arcs)}


def kind_lines(chapter, stack):
    """The table of each cell kind's median and worst flavour-level error in both forms."""
    lines = [f"{'kind':10} {'arcs':>5} {'chapter median %':>17} {'chapter worst':>14} {'stack median %':>15} {'stack worst':>12}"]
    for kind, entry in chapter.items():
        other = stack[kind]
        lines.append(f"{kind:10} {entry['arcs']:5d} {entry['median_abs_pct']:17.1f} {entry['worst_share']:14.2f} "
                     f"{other['median_abs_pct']:15.1f} {other['worst_share']:12.2f}")
    return lines


CHAIN = re.compile(r"^ibdel_\w+?__tgline(\d+)_1/A$")


def chain_terms(arcs):
    """g linear and p quadratic in the number of pass stages over the drive-1 tglines, as the wire terms of equation 7.6."""
    found = {int(match[1]): entry for name, entry in arcs.items() if (match := CHAIN.match(name))}
    if not found:
        return {}
    if len(found) < 4:
        raise DatasheetError(f"the pass chain needs four tgline lengths, found {sorted(found)}")
    lengths = np.array(sorted(found), float)
    terms = {}
    for edge in EDGES:
        g = np.array([found[int(length)]["edges"][edge]["g"] for length in lengths])
        p = np.array([found[int(length)]["edges"][edge]["p"] for length in lengths])
        g_terms = np.polyfit(lengths, g, 1)[::-1]
        p_terms = np.polyfit(lengths, p, 2)[::-1]
        terms[edge] = {"lengths": lengths.tolist(), "g": [float(value) for value in g_terms], "p": [float(value) for value in p_terms],
                       "g_residual": float(np.max(np.abs(np.polyval(g_terms[::-1], lengths) - g))),
                       "p_residual": float(np.max(np.abs(np.polyval(p_terms[::-1], lengths) - p)))}
    return terms


def _mean_pf(pair):
    return 0.5 * (pair[0] + pair[1])


def text(data, command):
    chapter, stack = data["flavour_level"], data["flavour_level_stack"]
    lines = [f"ibdel datasheet: {data['flavour']} at {data['corner']}, run {data['run']}", f"generated by: {command}", "",
             "Devices (Rd = VDD/Isat at |Vgs| = |Vds| = VDD; Cg, Cg switching (drain swinging against the gate) and Cd by",
             "charge over swing; Cd opposite is Cd with one more gate-drain overlap, for a drain whose gate sees the opposite",
             "edge, the overlap read from the operating point with the channel off; stack factor I_1/I_n of n series devices",
             "of the unit width with the gates at the rail and the top drain at VDD)", "",
             f"{'side':5} {'device':16} {'L um':>6} {'W um':>6} {'Isat uA/um':>11} {'Rd ohm.um':>10} {'Cg fF/um':>9} {'Cgsw fF/um':>10} "
             f"{'Cd fF/um':>9} {'ov fF/um':>9} {'Cd opp':>7} {'n=2':>6} {'n=3':>6} {'n=4':>6}"]
    for side in SIDES:
        entry = data["devices"][side]
        factors = " ".join(f"{entry['stack_factor'][str(height)]:6.3f}" for height in (2, 3, 4))
        lines.append(f"{side:5} {entry['device']:16} {entry['length_um']:6.3g} {entry['width_um']:6.3g} {entry['isat_ua_per_um']:11.1f} "
                     f"{entry['rd_ohm_um']:10.1f} {entry['cg_ff_per_um']:9.4f} {entry['cg_switch_ff_per_um']:10.4f} {entry['cd_ff_per_um']:9.4f} "
                     f"{entry['overlap_ff_per_um']:9.4f} {entry['cd_opposite_ff_per_um']:7.4f} {factors}")

    def pair(key, edge, scale=1.0, digits=4):
        return f"{chapter[key][edge] * scale:.{digits}g} / {stack[key][edge] * scale:.{digits}g}"

    lines += ["", "Flavour (the equivalent inverter of each arc from the cell list's sizes and the device figures, in the chapter's",
              "form, n.Rd/w for n in series and Cd held, and in the stack form, the stack factor times Rd/w and Cd opposite on a",
              "drain whose gate sees the opposite edge; chapter / stack)", "",
              f"beta, pfet/nfet width of the unit inverter     {chapter['beta']:.4g}",
              f"a, rise                                        {pair('a', 'rise')}",
              f"a, fall                                        {pair('a', 'fall')}",
              f"slew factor, rise                              {pair('slew_factor', 'rise')}",
              f"slew factor, fall                              {pair('slew_factor', 'fall')}"]
    if chapter["tau_device_ns"]:
        lines += [f"tau = a.Rd.(beta+1).Cg, rise ps               {pair('tau_device_ns', 'rise', 1000, 5)}",
                  f"tau = a.Rd.(beta+1).Cg, fall ps               {pair('tau_device_ns', 'fall', 1000, 5)}",
                  f"tau = a.Rd.(beta+1).Cg, mean ps               {chapter['tau_device_ns']['mean'] * 1000:.3f} / "
                  f"{stack['tau_device_ns']['mean'] * 1000:.3f}",
                  f"p of the unit inverter, rise                  {pair('p_inverter', 'rise')}",
                  f"p of the unit inverter, fall                  {pair('p_inverter', 'fall')}"]
    lines += [f"tau of the arc level (mean G.Cin of the inverters) ps  {chapter['tau_arc_ns'] * 1000:.3f}", "",
              "Flavour level by cell kind (every training and unseen point of every table of the kind's arcs, disable arcs",
              "left out: median absolute percentage and worst share of the gate bound)", "",
              *kind_lines(data["kinds"]["chapter"], data["kinds"]["stack"])]
    lines += ["", "Arcs (g and p against the arc-level tau, with the prediction of each form. Unseen: the worst unseen point of the",
              "arc-level model. Chapter and stack: the flavour level of each form over every training and unseen point. Share is",
              "the error over the gate bound, the larger of 4.5 percent and 1.8 ps. Estimate: the leave-one-out estimate on the",
              "first lattice, as a share of the bound; an arc past 0.5 is refined on the nested lattice. Count: the arc's",
              "training transients.)", "",
              f"{'arc':36} {'edge':5} {'g':>7} {'p':>7} {'g chap':>7} {'p chap':>7} {'g stack':>7} {'p stack':>7} {'table':16} "
              f"{'unseen %':>9} {'ps':>7} {'share':>6} {'chapter':>7} {'med %':>7} {'stack':>7} {'med %':>7} {'estimate':>8} {'count':>5}"]
    for name, entry in data["arcs"].items():
        for edge in EDGES:
            parameters = entry["edges"][edge]
            guesses = " ".join(f"{parameters[key]['g']:7.3f} {parameters[key]['p']:7.3f}" if parameters.get(key) else f"{'-':>7} {'-':>7}"
                               for key in ("predicted", "predicted_stack"))
            for number, table in enumerate(TABLES[edge]):
                unseen = entry["unseen"][table]
                head = (f"{name:36} {edge:5} {parameters['g']:7.3f} {parameters['p']:7.3f} {guesses}" if number == 0 else " " * 89)
                tails = []
                for key in ("flavour_level", "flavour_level_stack"):
                    errors = entry[key][table] if entry.get(key) else None
                    tails.append(f"{errors['worst_share']:7.2f} {errors['median_abs_pct']:7.1f}" if errors else f"{'-':>7} {'-':>7}")
                lines.append(f"{head} {table:16} {unseen['worst_pct']:+9.2f} {unseen['worst_ps']:+7.2f} {unseen['share']:6.2f} "
                             f"{' '.join(tails)} {entry['leave_one_out_share']:8.2f} {entry['training_transients']:5d}")
    lines += ["", "Pin capacitance (mean of rise and fall by charge over swing at the largest side state, against the prediction from the cell list's widths)", "",
              f"{'pin':30} {'measured fF':>12} {'predicted fF':>13} {'error %':>8}"]
    shown = set()
    for name, entry in data["arcs"].items():
        pin = name.split("[")[0]
        if pin in shown:
            continue
        shown.add(pin)
        measured, predicted = entry["capacitance_pf"]["measured"], entry["capacitance_pf"]["predicted"]
        lines.append(f"{pin:30} {measured * 1000:12.4f} {predicted * 1000:13.4f} {100 * (predicted / measured - 1):+8.1f}")
    for pin, value in data["three_state_capacitance_pf"].items():
        lines.append(f"{pin:30} {value * 1000:12.4f} {'(driver off)':>13}")

    if data["chain"]:
        lines += ["", "Pass chain (the wire terms of equation 7.6 over tgline1_1 to tgline4_1: g = g0 + g1.N, the series pass",
                  "resistance; p = p0 + p1.N + p2.N^2, with p2 the chain's distributed R.C over tau)", "",
                  f"{'edge':5} {'g0':>8} {'g1':>8} {'worst g':>8} {'p0':>8} {'p1':>8} {'p2':>8} {'worst p':>8}"]
        for edge, terms in data["chain"].items():
            lines.append(f"{edge:5} {terms['g'][0]:8.3f} {terms['g'][1]:8.3f} {terms['g_residual']:8.3f} {terms['p'][0]:8.3f} "
                         f"{terms['p'][1]:8.3f} {terms['p'][2]:8.3f} {terms['p_residual']:8.3f}")

    consistency = data["consistency"]
    lines += ["", f"Cell consistency (pin capacitance within {consistency['capacitance_bound'] * 100:g} percent of the prediction; "
              f"g within {consistency['bounds']['g'] * 100:g} and p within {consistency['bounds']['p'] * 100:g} percent of the",
              f"flavour-level prediction in the {consistency['form']} form)", "", *consistency["reason"].split("\n"), ""]
    for figure, text in consistency["worst"].items():
        lines.append(f"worst {figure}: {text}")
    return "\n".join(lines) + "\n"


def write(run, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    data = content(run)
    stem = folder / f"datasheet__{run.flavour}__{run.corner}"
    stem.with_suffix(".json").write_text(json.dumps(data, indent=1))
    path = stem.with_suffix(".txt")
    path.write_text(text(data, command))
    return path
