import numpy

from .. import comparator as cells
from .comparator import verdict

SHOWN = ("input", "tail", "precharge", "latch_tail", "latch_p")


def _size(size):
    return f"{size.w:g} x {size.nf}, l {size.l:g}"


def _worst(values):
    return float(numpy.max(values))


def sizes_table(start, chosen):
    lines = ["| Group | Device | Start (w x fingers, l in um) | Sized |", "|---|---|---|---|"]
    for group in cells.GROUPS:
        if start[group] != chosen[group] or group in SHOWN:
            lines.append(f"| {group} | {chosen[group].device} | {_size(start[group])} | {_size(chosen[group])} |")
    return lines


def rounds_table(spec, rounds):
    lines = [
        "| Round | Input pair | Tail | Latch tail | Predicted sigma (mV) | ngspice sigma (mV) | Predicted decision (ns) "
        f"| ngspice decision (ns) | ngspice energy at {spec.energy_corner} (fJ) | Meets | In the band |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for done in rounds:
        sigma, sigma_corner = done.predicted.worst_sigma()
        decision, decision_corner = done.predicted.worst_decision()
        simulated = done.simulated
        meets, banded = verdict(spec, simulated)
        lines.append(
            f"| {done.number} | {_size(done.sizes['input'])} | {_size(done.sizes['tail'])} "
            f"| {_size(done.sizes['latch_tail'])} | {sigma * 1e3:.3f} ({sigma_corner}) "
            f"| {simulated.worst_sigma * 1e3:.3f} | {decision * 1e9:.2f} ({decision_corner}) "
            f"| {simulated.worst_decision * 1e9:.2f} | {simulated.corners[spec.energy_corner].energy * 1e15:.1f} "
            f"| {'yes' if meets else 'no'} | {'yes' if banded else 'no'} |")
    return lines


def corners_table(sized, sizes, simulated, fast, label):
    """Equations alone beside ngspice for one table, corner by corner."""
    spec = sized.spec
    lines = [
        f"| Corner | Energy, {label} (fJ) | Energy, ngspice (fJ) | Sigma, {label} (mV) | Sigma, ngspice (mV) "
        f"| Worst at (V) | Decision, {label} (ns) | Decision, ngspice (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, result in simulated.corners.items():
        energy = fast.energy(sizes, name, spec.energy_cm)
        figures = fast.corner(sizes, name, spec.common_modes, spec.common_modes)
        lines.append(
            f"| {name} | {energy * 1e15:.1f} | {result.energy * 1e15:.1f} | {_worst(figures.sigma) * 1e3:.3f} "
            f"| {result.sigma * 1e3:.3f} | {result.sigma_cm:g} | {_worst(figures.decision) * 1e9:.2f} "
            f"| {result.decision * 1e9:.2f} |")
    return lines


def before_after_table(before, after):
    """ngspice on the starting table and on the sized one, corner by corner."""
    lines = [
        "| Corner | Energy before (fJ) | Energy after (fJ) | Sigma before (mV) | Sigma after (mV) "
        "| Decision before (ns) | Decision after (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, result in after.corners.items():
        old = before.corners[name]
        lines.append(
            f"| {name} | {old.energy * 1e15:.1f} | {result.energy * 1e15:.1f} | {old.sigma * 1e3:.3f} "
            f"| {result.sigma * 1e3:.3f} | {old.decision * 1e9:.2f} | {result.decision * 1e9:.2f} |")
    return lines


def capacitance_lines(sized):
    spec = sized.spec
    found = sized.capacitance
    lines = [
        "| Input CM (V) | CLK low, after a reset (fF) | Evaluating (fF) |",
        "|---|---|---|",
    ]
    for index, cm in enumerate(found.cm):
        lines.append(f"| {cm:g} | {found.tracking[index] * 1e15:.2f} | {found.evaluating[index] * 1e15:.2f} |")
    if sized.measured_capacitance is not None:
        (tail_low, low), (_, high) = sized.measured_capacitance
        index = int(numpy.argmin(numpy.abs(found.cm - spec.energy_cm)))
        lines += [
            "",
            f"Extracted wiring on INP, as a differential input sees it: {sized.input_wiring * 1e15:.2f} fF.",
            f"ngspice on the extracted table at {spec.energy_corner} and {spec.energy_cm:g} V, per side with the "
            f"wiring: {high * 1e15:.2f} fF while evaluating with the Di nodes held at the mid-integration point, "
            f"against {(found.evaluating[index] + sized.input_wiring) * 1e15:.2f} fF from the device table and "
            f"the wiring, and {low * 1e15:.2f} fF with CLK held low (common source at {tail_low:.3f} V).",
        ]
    return lines


def text(sized, cpu_seconds, command):
    spec = sized.spec
    result = sized.result
    lines = [
        "# Comparator sizing",
        "",
        f"Made by `{command}`.",
        "",
        f"- model evaluations: {result.model_evaluations} size tables ({result.corner_runs} node-equation runs "
        f"of one table at one corner), of at most {spec.model_count}",
        f"- ngspice runs: {result.ngspice_runs} in {len(result.rounds)} rounds, of at most {spec.ngspice_count}",
        f"- CPU time of the command and its tools: {cpu_seconds:.0f} s",
    ]
    if result.chosen is None:
        lines.append("- ngspice was not run; the table is the optimum of the equations alone")
    else:
        lines.append(f"- chosen: round {result.chosen.number}, "
                     + ("within the noise band" if result.accepted else
                        "the least energy that met the limits, outside the noise band"))
    lines += ["", "## Sizes", ""] + sizes_table(sized.start, result.sizes)
    first = result.equations.assessment
    sigma, sigma_corner = first.worst_sigma()
    decision, decision_corner = first.worst_decision()
    lines += [
        "",
        "## Equations alone",
        "",
        f"The optimum of the equations with the present layout's wiring predicts {first.energy * 1e15:.1f} fJ at "
        f"{spec.energy_corner}, {sigma * 1e3:.3f} mV at {sigma_corner} and {decision * 1e9:.2f} ns at "
        f"{decision_corner}.",
    ]
    if result.rounds:
        lines += ["", "## Starting table and sized table, ngspice", ""]
        lines += before_after_table(result.start, result.chosen.simulated)
        lines += ["", "## Rounds", ""] + rounds_table(spec, result.rounds)
        first_round = result.rounds[0]
        lines += ["", "## First round, the equations' optimum", ""]
        lines += corners_table(sized, first_round.sizes, first_round.simulated, sized.fast, "equations")
        lines += ["", "## Sized table", ""]
        lines += corners_table(sized, result.sizes, result.chosen.simulated, sized.fast, "equations")
    lines += ["", f"## Input capacitance per side at {spec.energy_corner}", ""] + capacitance_lines(sized)
    return "\n".join(lines) + "\n"
