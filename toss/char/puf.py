# ==============================================================================
# puf.py
# Evaluate arcs of the PUF bit and their extrapolation
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toss.char import plan
from toss.char.buffers import FIG, deck, net, ramp_ns
from toss.char.ngspice import Corner

T_POWER   = 1.0     # ns, VPWR ramp
T_RELEASE = 2.0     # ns, EQ starts to fall, or CLK to rise
STEP_NS   = 0.002   # ns, every run; the flip point moves with the step

SIDES  = ("plus", "minus")
EVENTS = ("rise", "fall")
KINDS  = ("delay", "slew")


def residual_na(sigma_na: float) -> float:
    """Offset at which a block of BITS bits holds an unresolved bit with probability PROBABILITY."""
    return plan.PROBABILITY * math.sqrt(2 * math.pi) / (2 * plan.BITS) * sigma_na


def offsets_na(sigma_na: float, bit: plan.PufCell = plan.PUFCC) -> list[float]:
    return [sigma_na / divisor for divisor in bit.offset_divisors]


def run_offsets(corner: Corner, bit: plan.PufCell = plan.PUFCC) -> dict[str, float]:
    """Offset of each pair of delay runs by tag, d0 the largest; typ only at the typical corner."""
    sigma = bit.sigma_na[corner.name]
    runs = {f"d{k}": offset for k, offset in enumerate(offsets_na(sigma, bit))}
    if corner.name == plan.TYPICAL_CORNER:
        runs["typ"] = plan.TYPICAL_SIGMAS * sigma
    return runs


def points() -> list[tuple[int, int]]:
    return [(i, j) for i in range(len(plan.PUF_SLEW_NS)) for j in range(len(plan.PUF_LOAD_PF))]


def prefix(i: int, j: int) -> str:
    return f"p{i}{j}_"


def precharged(bit: plan.PufCell) -> bool:
    """Outputs that start at VPWR, of which only the losing one makes a transition."""
    return bit.events == ("fall",)


# ---- Deck -------------------------------------------------------------------------

def _run(stop_ns: float, reads: list[str]) -> list[str]:
    """One first power-up with uic, its reads, then back to the const plot without the tran plot."""
    return [f"tran {STEP_NS}n {stop_ns:.6g}n 0 {STEP_NS}n uic", *reads,
            "set s_plot = $curplot", "setplot const", "destroy $s_plot"]


def _point(corner: Corner, i: int, j: int, bit: plan.PufCell) -> list[str]:
    """Flip estimate and delay runs of one table point."""
    slew_ns, load_pf = plan.PUF_SLEW_NS[i], plan.PUF_LOAD_PF[j]
    t_end = T_RELEASE + ramp_ns(slew_ns)
    t_from = T_RELEASE + ramp_ns(slew_ns) / 2 if bit.flip_from_mid else t_end
    t_stop = t_end + bit.run_ns[corner.name]
    release, q, qb = net(bit.release), net("Q"), net("QB")
    vdd = corner.vdd
    mid, near, far = plan.DELAY_MID * vdd, plan.PUF_NEAR * vdd, plan.PUF_FAR * vdd
    low_near, low_far = (1 - plan.PUF_NEAR) * vdd, (1 - plan.PUF_FAR) * vdd
    slew_scale = (plan.SLEW_HIGH - plan.SLEW_LOW) / (plan.PUF_FAR - plan.PUF_NEAR)
    name = prefix(i, j)

    control = ["",
               f"* ---- slew {slew_ns} ns, load {load_pf} pF",
               f"alter Cq = {load_pf}p",
               f"alter Cqb = {load_pf}p",
               f"alter @V{bit.release}[pwl] = [ {_release_pwl(bit, slew_ns, vdd)} ]"]

    # each later window starts from the estimate of the one before
    first, second = bit.flip_start_na
    for k, times in enumerate(bit.flip_times_ns[corner.name]):
        early, late = (t_from + t for t in times)
        start = ([f"let flip_last = {first}", f"let flip_next = {second}"] if k == 0 else
                 ["let flip_last = flip_na", f"let flip_next = flip_na + {bit.flip_step_na:g}"])
        control += ["", "* flip estimate" if k == 0 else f"* flip estimate, window {k + 1}",
                    *start, *_secant(early, late)]
    control.append(f"{FIG} {name}flip_na = $&flip_na")

    edge = bit.release_edge
    for tag, offset in run_offsets(corner, bit).items():
        for side, rising, falling in (("plus", q, qb), ("minus", qb, q)):
            run = f"{name}{tag}_{side}"
            crossings = {
                "rise": [f"meas tran rise_delay trig v({release}) val={mid:.6g} {edge}=1 targ v({rising}) val={far:.6g} rise=last",
                         f"meas tran rise_part trig v({rising}) val={near:.6g} rise=last targ v({rising}) val={far:.6g} rise=last",
                         f"let rise_slew = rise_part * {slew_scale:.6g}"],
                "fall": [f"meas tran fall_delay trig v({release}) val={mid:.6g} {edge}=1 targ v({falling}) val={low_far:.6g} fall=last",
                         f"meas tran fall_part trig v({falling}) val={low_near:.6g} fall=last targ v({falling}) val={low_far:.6g} fall=last",
                         f"let fall_slew = fall_part * {slew_scale:.6g}"]}
            # delays, then parts, then slews, in the order of EVENTS
            measures = [crossings[event][k] for k in range(3) for event in bit.events]
            figures = [f"{FIG} {run}_{event}_{kind} = $&{event}_{kind}" for event in bit.events for kind in KINDS]
            if precharged(bit):
                measures.append(f"meas tran winner_low min v({rising}) from={T_RELEASE:.6g}n to={t_stop:.6g}n")
                figures.append(f"{FIG} {run}_winner_low_v = $&winner_low")
            # a run that has not resolved measures nothing, so its crossings are missing figures
            control += [
                "",
                f"* {tag}, {side}",
                f"let amp_na = flip_na {'+' if side == 'plus' else '-'} {offset:.9g}",
                "alter Vamp dc = amp_na",
                f"{FIG} {run}_offset_na = {offset:.9g}",
                *_run(t_stop + 0.01, [
                    f"meas tran high_end find v({rising}) at={t_stop:.6g}n",
                    f"meas tran low_end find v({falling}) at={t_stop:.6g}n",
                    f"if high_end > {far:.6g} & low_end < {low_far:.6g}",
                    *[f"  {line}" for line in measures + figures],
                    "end"]),
            ]
    return control


def _secant(early: float, late: float) -> list[str]:
    """FLIP_RUNS short runs from flip_last and flip_next, placed by a secant on the growth of V(Q) - V(QB)."""
    # secant state lives in the const plot, so that each tran plot can be destroyed after its read
    growth_run = _run(late + 0.01, [
        f"meas tran early find v(split) at={early:.6g}n",
        f"meas tran late find v(split) at={late:.6g}n",
        "let growth = late - early",
        "set s_growth = \"$&growth\""])
    return ["alter Vamp dc = flip_last",
            *growth_run,
            "let growth_last = $s_growth",
            f"repeat {plan.FLIP_RUNS - 1}",
            "  alter Vamp dc = flip_next",
            *[f"  {line}" for line in growth_run],
            "  let growth_next = $s_growth",
            "  let flip_new = flip_next - growth_next * (flip_next - flip_last) / (growth_next - growth_last)",
            "  let flip_last = flip_next",
            "  let growth_last = growth_next",
            "  let flip_next = flip_new",
            "end",
            "let flip_na = flip_next"]


def _release_pwl(bit: plan.PufCell, slew_ns: float, vdd: float) -> str:
    t_end = T_RELEASE + ramp_ns(slew_ns)
    if bit.release_edge == "fall":
        return f"0 0 {T_POWER}n {vdd:g} {T_RELEASE}n {vdd:g} {t_end:.6g}n 0"
    return f"0 0 {T_RELEASE}n 0 {t_end:.6g}n {vdd:g}"


def _stimulus(bit: plan.PufCell, vdd: float) -> list[str]:
    """Sources of the inputs: EQ high from power-up, or a precharge with PRE_N low, and CLK low."""
    release = f"V{bit.release} {net(bit.release)} 0 pwl({_release_pwl(bit, plan.PUF_SLEW_NS[0], vdd)})"
    if not precharged(bit):
        return [release]
    t_pre = T_RELEASE - plan.PRECHARGE_GAP_NS
    pre_end = t_pre + ramp_ns(plan.PRE_N_SLEW_NS)
    return [f"VPRE_N {net('PRE_N')} 0 pwl(0 0 {t_pre:.6g}n 0 {pre_end:.6g}n {vdd:g})", release]


def arc_deck(cell: plan.Cell, order: list[str], corner: Corner, netlist: Path) -> str:
    """The release edge to Q and QB at every table point, each at its flip point plus and minus stated offsets.

    The injection flows from QB into Q from the start of release, so a positive one favours Q high
    (response 1). Figures, each prefixed pIJ_ for slew index I and load index J: flip_na, the
    estimate, then for each run tag and side the offset and, when the run resolved, the delays and
    transitions of the outputs that move and, for a precharged cell, the least voltage of the
    winning output."""
    bit = plan.PUF_CELLS[cell.name]
    q, qb = net("Q"), net("QB")
    lines = [f"Vpwr vpwr 0 pwl(0 0 {T_POWER}n {{vdd}})",
             *_stimulus(bit, corner.vdd),
             f"Cq {q} 0 {plan.PUF_LOAD_PF[0]}p",
             f"Cqb {qb} 0 {plan.PUF_LOAD_PF[0]}p",
             f"Vshape shape 0 pwl(0 0 {T_RELEASE}n 0 {T_RELEASE + 0.01}n 1)",
             "Vamp amp 0 dc 0",
             f"Binj {qb} {q} I = 1e-9 * v(amp) * v(shape)",
             f"Esplit split 0 {q} {qb} 1"]
    control = ["setplot const"]
    for i, j in points():
        control += _point(corner, i, j, bit)
    return deck(f"{cell.name} {bit.release} to Q and QB", cell, order, corner, netlist, lines, control)


def arc_names(corner: Corner, bit: plan.PufCell = plan.PUFCC) -> list[str]:
    """Figures that every deck prints; crossings are missing when a run has not resolved."""
    names = []
    for i, j in points():
        names.append(f"{prefix(i, j)}flip_na")
        names += [f"{prefix(i, j)}{tag}_{side}_offset_na" for tag in run_offsets(corner, bit) for side in SIDES]
    return names


# ---- Extrapolation to the residual offset -------------------------------------------

@dataclass(frozen=True)
class LogFit:
    """t = t0 + tau ln(1 / offset), least squares over three runs, and the middle run's residual."""
    t0: float
    tau: float
    residual: float

    def at(self, offset_na: float) -> float:
        return self.t0 + self.tau * math.log(1 / offset_na)


def fit_log(offsets: list[float], delays: list[float]) -> LogFit:
    xs = [math.log(1 / offset) for offset in offsets]
    x_mean, y_mean = sum(xs) / len(xs), sum(delays) / len(delays)
    sxx = sum((x - x_mean) ** 2 for x in xs)
    tau = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, delays)) / sxx
    t0 = y_mean - tau * x_mean
    middle = sorted(range(len(xs)), key=lambda k: xs[k])[len(xs) // 2]
    return LogFit(t0, tau, delays[middle] - (t0 + tau * xs[middle]))


def flip_error(offsets: list[float], plus: list[float], minus: list[float], tau: float) -> float:
    """Estimate less true flip point, from the plus and minus delays of one edge; tau is their mean.

    With the estimate off by e the runs sit at d + e and d - e, so to first order in e / d
    plus - minus = c + (tau_plus - tau_minus) ln(1/d) - 2 tau e / d. The difference is regressed
    on 1/d with ln(1/d) beside it, so that unequal taus are not taken for a flip error."""
    d = np.array(offsets)
    basis = np.column_stack([np.ones_like(d), np.log(1 / d), 1 / d])
    coefficients = np.linalg.lstsq(basis, np.array(plus) - np.array(minus), rcond=None)[0]
    return float(-coefficients[2] / (2 * tau))


def extrapolate(figures: dict, corner: Corner, label: str, bit: plan.PufCell = plan.PUFCC) -> dict:
    """Delays at the residual offset of one table point, from its runs, with the checks that allow it.

    figures are those of one point without the pIJ_ prefix, in s, nA and V. The result holds the
    flip point and its correction, each fit, and max_SIDE_EVENT_delay and _slew: the extrapolated
    delay and the transition of the smallest offset's run, with typ_ ones at the typical corner. A
    precharged cell adds winner_low_v, the least voltage of the winning output over the runs."""
    runs = run_offsets(corner, bit)
    moved = "fell" if bit.release_edge == "fall" else "rose"
    needed = [(event, kind) for event in bit.events for kind in KINDS]
    if precharged(bit):
        needed.append(("winner", "low_v"))
    for tag in runs:
        for side in SIDES:
            for event, kind in needed:
                if f"{tag}_{side}_{event}_{kind}" not in figures:
                    what = "least winning voltage" if event == "winner" else f"{event} {kind}"
                    raise SystemExit(
                        f"toss.char: {label}: the {side} run at {runs[tag]:.4g} nA has no {what}, "
                        f"it had not resolved {bit.run_ns[corner.name]:g} ns after {bit.release} {moved}")

    # the winner of a precharged cell dips as both outputs fall, and must stay clear of the thresholds
    if precharged(bit):
        floor = (1 - plan.PUF_NEAR) * corner.vdd
        for tag in runs:
            for side in SIDES:
                low = figures[f"{tag}_{side}_winner_low_v"]
                if low <= floor:
                    raise SystemExit(f"toss.char: {label}: the winning output of the {side} run at "
                                     f"{runs[tag]:.4g} nA dips to {low:.4g} V, through the "
                                     f"{100 * (1 - plan.PUF_NEAR):g} % threshold ({floor:.4g} V)")

    sigma = bit.sigma_na[corner.name]
    offsets = offsets_na(sigma, bit)
    tags = [f"d{k}" for k in range(len(offsets))]
    smallest = tags[offsets.index(min(offsets))]
    residual = residual_na(sigma)

    def delays(side: str, event: str) -> list[float]:
        return [figures[f"{tag}_{side}_{event}_delay"] for tag in tags]

    # flip error, one for the point, from every event
    errors = []
    for event in bit.events:
        tau = sum(fit_log(offsets, delays(side, event)).tau for side in SIDES) / 2
        errors.append(flip_error(offsets, delays("plus", event), delays("minus", event), tau))
    error = sum(errors) / len(errors)
    if abs(error) > plan.FLIP_ERROR_LIMIT * min(offsets):
        raise SystemExit(f"toss.char: {label}: the flip estimate is off by {error:.3g} nA, more than "
                         f"{plan.FLIP_ERROR_LIMIT:g} of the smallest offset")

    result = {"flip_estimate_na": figures["flip_na"], "flip_error_na": error,
              "flip_na": figures["flip_na"] - error, "residual_na": residual}
    for event in bit.events:
        fits = {"plus": fit_log([d + error for d in offsets], delays("plus", event)),
                "minus": fit_log([d - error for d in offsets], delays("minus", event))}
        for side, fit in fits.items():
            if fit.tau <= 0:
                raise SystemExit(f"toss.char: {label}: the {side} {event} delay does not grow as the "
                                 f"offset falls (tau = {fit.tau * 1e12:.4g} ps)")
            if abs(fit.residual) > plan.FIT_TOLERANCE * fit.tau:
                raise SystemExit(f"toss.char: {label}: the {side} {event} delays are not on "
                                 f"t0 + tau ln(1/offset), the middle one is {fit.residual * 1e12:.3g} ps "
                                 f"off (tau {fit.tau * 1e12:.4g} ps)")
            result[f"tau_{side}_{event}"] = fit.tau
            result[f"fit_residual_{side}_{event}"] = fit.residual
            result[f"max_{side}_{event}_delay"] = fit.at(residual)
            result[f"max_{side}_{event}_slew"] = figures[f"{smallest}_{side}_{event}_slew"]
        taus = [fit.tau for fit in fits.values()]
        if abs(taus[0] - taus[1]) > plan.TAU_TOLERANCE * sum(taus) / 2:
            raise SystemExit(f"toss.char: {label}: tau of the {event} differs between the sides, "
                             f"{taus[0] * 1e12:.4g} ps (plus) and {taus[1] * 1e12:.4g} ps (minus)")
    if "typ" in runs:
        result.update({f"typ_{side}_{event}_{kind}": figures[f"typ_{side}_{event}_{kind}"]
                       for side in SIDES for event in bit.events for kind in KINDS})
    if precharged(bit):
        result["winner_low_v"] = min(figures[f"{tag}_{side}_winner_low_v"] for tag in runs for side in SIDES)
    return result
