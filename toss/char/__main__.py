# ==============================================================================
# __main__.py
# Characterises the row cells and writes their Liberty files
# ==============================================================================

import argparse
import json
import os
import resource
import textwrap
import tomllib
from pathlib import Path

from toss.char import buffers, liberty, plan, puf, verilog
from toss.char.ngspice import Corner, run_all


def corners(limits: Path) -> list[Corner]:
    table = tomllib.loads(limits.read_text())
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in table["corner"]]


def lef_area(lef: Path, cell: str) -> float:
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            return float(words[1]) * float(words[3])
    raise ValueError(f"{lef}: no SIZE of {cell}")


# ---- Jobs -----------------------------------------------------------------------

def jobs_of(corner: Corner, cell: plan.Cell, netlist: Path, runs: Path) -> list[tuple]:
    """(key, deck, folder, needs) for every run of one cell at one corner."""
    order = buffers.ports(netlist, cell.name)
    base = runs / corner.name / cell.name
    jobs = []
    if cell.name in plan.PUF_CELLS:
        jobs.append((("caps",), buffers.static_deck(cell, order, corner, netlist, leakage=False),
                     base / "static", buffers.static_names(cell, leakage=False)))
        # one session for the whole table, because loading the kit's models takes 10 CPU-s
        jobs.append((("puf",), puf.arc_deck(cell, order, corner, netlist), base / "puf",
                     puf.arc_names(corner, plan.PUF_CELLS[cell.name])))
        return jobs
    if cell.inputs or cell.outputs:
        jobs.append((("static",), buffers.static_deck(cell, order, corner, netlist),
                     base / "static", buffers.static_names(cell)))
    arc_pins = {pin for pin, _ in cell.arcs}
    for pin, out in cell.arcs:
        for k, side in enumerate(buffers.side_states(cell, pin)):
            names = [n for name in buffers.ARC_FIGURES for n in buffers.arc_names(name)]
            jobs.append((("arc", pin, out, k), buffers.arc_deck(cell, order, corner, netlist, pin, out, side),
                         base / f"arc_{pin}_{out}_{k}", names))
    for pin in cell.inputs:
        if pin in arc_pins:
            continue
        for k, side in enumerate(buffers.side_states(cell, pin)):
            jobs.append((("energy", pin, k), buffers.input_energy_deck(cell, order, corner, netlist, pin, side),
                         base / f"energy_{pin}_{k}", buffers.input_energy_names()))
    return jobs


# ---- Tables ---------------------------------------------------------------------

def _grid(figures: dict, name: str) -> list[list[float]]:
    return [[figures[f"{name}_{i}_{j}"] for j in range(len(plan.LOAD_PF))]
            for i in range(len(plan.SLEW_NS))]


def _worst(grids: list[list[list[float]]]) -> list[list[float]]:
    return [[max(grid[i][j] for grid in grids) for j in range(len(grids[0][0]))]
            for i in range(len(grids[0]))]


def settled(cell: plan.Cell, corner: Corner, figures: dict) -> None:
    """Each output must sit within 10 % of its rail before each edge, or the window was too short."""
    for name, value in figures.items():
        low = name.startswith("out_low_") and value > 0.1 * corner.vdd
        high = name.startswith("out_high_") and value < 0.9 * corner.vdd
        if low or high:
            raise SystemExit(f"toss.char: {cell.name} at {corner.name}: {name} = {value:.3g} V, "
                             f"the output had not settled")


def logic_cell(cell: plan.Cell, corner: Corner, done: dict) -> dict:
    """Capacitances, leakage, arc tables (worst side state) and input energies, in s, F, W and pJ."""
    result = {"arcs": {}, "input_energy": {}}
    static = done.get(("static",), {})
    result["caps"] = {pin: (static[f"cap_{pin}_rise"], static[f"cap_{pin}_fall"]) for pin in cell.inputs}
    states = buffers.states(cell)
    result["leakage"] = [(state, static[f"leak_{k}"]) for k, state in enumerate(states)] if static else []

    def leak(state: dict[str, int]) -> float:
        return static[f"leak_{states.index(state)}"]

    vdd2 = corner.vdd ** 2
    for pin, out in cell.arcs:
        sides = buffers.side_states(cell, pin)
        per_side = {kind: [] for kind in ("cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition", "rise_power", "fall_power")}
        for k, side in enumerate(sides):
            figures = done[("arc", pin, out, k)]
            settled(cell, corner, figures)
            per_side["cell_rise"].append(_grid(figures, "rise_delay"))
            per_side["cell_fall"].append(_grid(figures, "fall_delay"))
            per_side["rise_transition"].append(_grid(figures, "rise_slew"))
            per_side["fall_transition"].append(_grid(figures, "fall_slew"))
            high, low = leak({pin: 1, **side}), leak({pin: 0, **side})
            rise_e, fall_e = _grid(figures, "rise_energy"), _grid(figures, "fall_energy")
            rise_w, fall_w = _grid(figures, "rise_window"), _grid(figures, "fall_window")
            per_side["rise_power"].append(
                [[1e12 * (rise_e[i][j] - high * rise_w[i][j]) - plan.LOAD_PF[j] * vdd2
                  for j in range(len(plan.LOAD_PF))] for i in range(len(plan.SLEW_NS))])
            per_side["fall_power"].append(
                [[1e12 * (fall_e[i][j] - low * fall_w[i][j]) for j in range(len(plan.LOAD_PF))]
                 for i in range(len(plan.SLEW_NS))])
        tables = {kind: _worst(grids) for kind, grids in per_side.items()}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables[kind] = [[value * 1e9 for value in row] for row in tables[kind]]
        tables.update(template="delay_7x7", slew_ns=plan.SLEW_NS, load_pf=plan.LOAD_PF,
                      sense="positive_unate")
        result["arcs"][(pin, out)] = tables
    for key, figures in done.items():
        if key[0] != "energy":
            continue
        _, pin, k = key
        side = buffers.side_states(cell, pin)[k]
        high, low = leak({pin: 1, **side}), leak({pin: 0, **side})
        n = len(plan.SLEW_NS)
        rise = [1e12 * (figures[f"rise_energy_{i}"] - high * figures[f"rise_window_{i}"]) for i in range(n)]
        fall = [1e12 * (figures[f"fall_energy_{i}"] - low * figures[f"fall_window_{i}"]) for i in range(n)]
        if pin in result["input_energy"]:
            old = result["input_energy"][pin]
            rise = [max(a, b) for a, b in zip(old["rise"], rise)]
            fall = [max(a, b) for a, b in zip(old["fall"], fall)]
        result["input_energy"][pin] = {"rise": rise, "fall": fall}
    return result


def puf_cell(cell: plan.Cell, corner: Corner, done: dict) -> tuple[dict, dict]:
    """Caps and release-to-Q/QB tables: typical offset at the typical corner, residual elsewhere."""
    bit = plan.PUF_CELLS[cell.name]
    static = done[("caps",)]
    figures = done[("puf",)]
    points = {}
    for i, j in puf.points():
        head = puf.prefix(i, j)
        label = (f"{cell.name} at {plan.PUF_SLEW_NS[i]} ns and {plan.PUF_LOAD_PF[j]} pF, "
                 f"{corner.name}")
        own = {name[len(head):]: value for name, value in figures.items() if name.startswith(head)}
        points[f"{i}_{j}"] = dict(own, **puf.extrapolate(own, corner, label, bit))
    case = "typ" if corner.name == plan.TYPICAL_CORNER else "max"

    def grid(side: str, event: str, kind: str) -> list[list[float]]:
        return [[1e9 * points[f"{i}_{j}"][f"{case}_{side}_{event}_{kind}"]
                 for j in range(len(plan.PUF_LOAD_PF))] for i in range(len(plan.PUF_SLEW_NS))]

    # Q rises in the plus runs and falls in the minus runs, QB the other way round
    arcs = {}
    for out, sides in (("Q", {"rise": "plus", "fall": "minus"}),
                       ("QB", {"rise": "minus", "fall": "plus"})):
        tables = dict(template="puf_2x2", slew_ns=plan.PUF_SLEW_NS, load_pf=plan.PUF_LOAD_PF,
                      sense=bit.timing_sense, type=bit.timing_type)
        for event in bit.events:
            tables[f"cell_{event}"] = grid(sides[event], event, "delay")
            tables[f"{event}_transition"] = grid(sides[event], event, "slew")
        arcs[(bit.release, out)] = tables
    caps = {pin: (static[f"cap_{pin}_rise"], static[f"cap_{pin}_fall"]) for pin in cell.inputs}
    return {"caps": caps, "arcs": arcs, "leakage": []}, {"case": case, "points": points}


# ---- Main -----------------------------------------------------------------------

def main() -> None:
    parser = argparse.ArgumentParser(prog="python -m toss.char")
    parser.add_argument("--limits", default="signoff/toss.limits.toml", type=Path)
    parser.add_argument("--netlists", default="build/extracted", type=Path)
    parser.add_argument("--lef", default="lef", type=Path)
    parser.add_argument("--runs", default="build/char", type=Path)
    parser.add_argument("--out", default="build/lib", type=Path)
    parser.add_argument("--verilog", default="build/verilog", type=Path)
    parser.add_argument("--jobs", default=os.cpu_count() or 1, type=int)
    args = parser.parse_args()

    corner_list = corners(args.limits)
    areas = {cell.name: lef_area(args.lef / f"{cell.name}.lef", cell.name) for cell in plan.CELLS}
    jobs = []
    for corner in corner_list:
        for cell in plan.CELLS:
            netlist = args.netlists / f"{cell.name}.spice"
            if not netlist.is_file():
                raise SystemExit(f"toss.char: no extracted netlist {netlist} (run signoff extract)")
            jobs += [(corner.name, cell.name, *job) for job in jobs_of(corner, cell, netlist, args.runs)]

    # longest runs first, so that the pool ends together
    jobs.sort(key=lambda job: (job[2][0] != "puf", job[2][0] != "arc"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = run_all([(deck, folder, needs) for *_, deck, folder, needs in jobs], args.jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"toss.char: {len(jobs)} ngspice sessions, {cpu_s:.0f} CPU-s")

    done = {}
    for (corner_name, cell_name, key, *_), result in zip(jobs, figures):
        done.setdefault((corner_name, cell_name), {})[key] = result
    for corner in corner_list:
        for cell in plan.CELLS:
            sessions = list(done.get((corner.name, cell.name), {}).values())
            if sessions:
                cpu_cell = sum(session.cpu_s for session in sessions)
                print(f"toss.char: {cell.name} at {corner.name}, {len(sessions)} ngspice "
                      f"session{'s' * (len(sessions) > 1)}, {cpu_cell:.1f} CPU-s")

    args.out.mkdir(parents=True, exist_ok=True)
    stand_ins = [cell.name for cell in plan.CELLS if schematic(args.netlists / f"{cell.name}.spice")]
    summaries = {name: {} for name in plan.PUF_CELLS}
    libraries = {}
    for corner in corner_list:
        results = {}
        for cell in plan.CELLS:
            cell_done = done.get((corner.name, cell.name), {})
            if cell.name in plan.PUF_CELLS:
                results[cell.name], summaries[cell.name][corner.name] = puf_cell(cell, corner, cell_done)
            else:
                results[cell.name] = logic_cell(cell, corner, cell_done)
        own = {name: summary[corner.name] for name, summary in summaries.items()}
        text = liberty.write(corner, results, areas, preamble(corner, own, stand_ins))
        path = args.out / f"{plan.LIBRARY}__{corner.name}.lib"
        path.write_text(text)
        libraries[corner.name] = results
        print(f"toss.char: wrote {path}")

    # one file a cell, so that puf_arcs.json keeps PUFCC_X1's figures alone as before
    for name, summary in summaries.items():
        path = args.out / plan.PUF_CELLS[name].arcs_json
        path.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    for path in verilog.write_all(libraries[plan.SPECIFY_CORNER], args.verilog):
        print(f"toss.char: wrote {path}")


def window_ns(summary: dict) -> float:
    """Greatest delay at the residual offset over the table points and both outputs."""
    return 1e9 * max(value for figures in summary["points"].values() for name, value in figures.items()
                     if name.startswith("max_") and name.endswith("_delay"))


def schematic(netlist: Path) -> bool:
    """A netlist that xschem wrote, standing in for an extraction."""
    return netlist.is_file() and "** sch_path:" in netlist.read_text()


def preamble(corner: Corner, summaries: dict[str, dict], stand_ins: list[str] = ()) -> list[str]:
    """Header of one corner's Liberty file; summaries holds each PUF cell's summary at that corner."""
    lines = [f"{plan.LIBRARY}__{corner.name}: generated by toss/char (python -m toss.char); do not edit.",
             "Every figure is from ngspice runs on the netlists that signoff extract writes, at",
             f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, with the kit's combined models."]
    if stand_ins:
        lines += [f"The netlist of {' and '.join(stand_ins)} is the schematic's (xschem, without parasitics),",
                  "which stands in until the layout is extracted."]
    lines += ["", *_pufcc_lines(corner, summaries["PUFCC_X1"])]
    lines += ["", *_pufsa_lines(corner, summaries["PUFSA_X1"])]
    return lines


def _runs_lines(corner: Corner, bit: plan.PufCell) -> list[str]:
    """The common close of a PUF cell's paragraph: the extrapolation and what the tables hold."""
    offsets = puf.offsets_na(bit.sigma_na[corner.name], bit)
    listed = ", ".join(f"{offset:.4g}" for offset in offsets[:-1]) + f" and {offsets[-1]:.4g}"
    tables = (f"the typical delay and transition, at a net offset of {plan.TYPICAL_SIGMAS:g} sigma"
              if corner.name == plan.TYPICAL_CORNER else
              "the maximum delay and its transition, at the residual offset")
    return ["Delays at the residual offset are extrapolated on t = t0 + tau ln(1/offset) from runs",
            f"at the flip point plus and minus {listed} nA, and the flip point is",
            "corrected by those runs. Transitions at the residual offset are those of the",
            f"{min(offsets):.4g} nA runs. Tables: {tables}."]


def _pufcc_lines(corner: Corner, summary: dict) -> list[str]:
    bit = plan.PUFCC
    sigma = bit.sigma_na[corner.name]
    residual = puf.residual_na(sigma)
    return [f"{bit.name}: EQ falling to Q and QB, from EQ at 50 % to the output at 80 % (rise) or",
            "20 % (fall). Transitions are the 65-80 % (35-20 %) time times four. QB carries the same",
            f"load as Q. Offset sigma of {bit.tile} at this corner ({bit.sigma_source}):",
            f"{sigma:g} nA. Residual offset at which a {plan.BITS}-bit block holds an unresolved bit",
            f"with probability {plan.PROBABILITY:g}: {residual:.4g} nA. Minimum evaluation window, the",
            f"greatest delay at that offset over the table points and both outputs: {window_ns(summary):.3f} ns.",
            *_runs_lines(corner, bit)]


def _pufsa_lines(corner: Corner, summary: dict) -> list[str]:
    # The window is named after the cell and not at the start of a sentence, so that readers of
    # PUFCC_X1's "Minimum evaluation window" still find one.
    bit = plan.PUFSA
    sigma = bit.sigma_na[corner.name]
    dip = winner_low_v(summary) / corner.vdd
    crossed = [f"{100 * level:g} %" for level in sorted({plan.SLEW_LOW, plan.DELAY_MID, plan.SLEW_HIGH})
               if dip < level]
    below = (f", below the library's {' and '.join(crossed)} threshold{'s' if len(crossed) > 1 else ''}"
             if crossed else "")
    text = (f"{bit.name}: CLK rising to Q and QB, after a precharge with PRE_N low and PRE_N rising "
            f"{plan.PRECHARGE_GAP_NS:g} ns before CLK. Only the losing output makes a transition, a "
            f"fall from VPWR, so the arcs hold cell_fall and fall_transition alone. The winning output "
            f"dips to {100 * dip:.1f} % of vdd before it returns (its least value in any run){below}. "
            f"Each delay runs from CLK at 50 % to the output at 20 %, and each transition is the "
            f"35-20 % time times four, as for PUFCC_X1. QB carries the same "
            f"load as Q. Offset sigma of {bit.tile} at this corner ({bit.sigma_source}): {sigma:g} nA. "
            f"Residual offset at which a {plan.BITS}-bit block holds an unresolved bit with probability "
            f"{plan.PROBABILITY:g}: {puf.residual_na(sigma):.4g} nA. The minimum evaluation window of "
            f"{bit.name}, the greatest delay at that offset over the table points and both outputs: "
            f"{window_ns(summary):.3f} ns.")
    # a number keeps its unit on its line
    for unit in UNITS:
        text = text.replace(f" {unit}", f"\0{unit}")
    return [line.replace("\0", " ") for line in textwrap.wrap(text, 96)] + _runs_lines(corner, bit)


UNITS = ("%", "ns", "nA")


def winner_low_v(summary: dict) -> float:
    """Least voltage of the winning output over every run of every table point."""
    return min(figures["winner_low_v"] for figures in summary["points"].values())


if __name__ == "__main__":
    main()
