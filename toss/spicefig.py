# ==============================================================================
# spicefig.py
# Figures that SPICE benches print as name = number
# ==============================================================================

import math
import re

# SPICE vector name, then an equals sign
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")


def parse_figures(text: str) -> dict[str, float]:
    """{name: value} of the `name = number` lines, others skipped. ValueError if one holds no finite number."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match:
            name, rest = match.groups()
            # a name printed twice keeps its last value
            figures[name] = _number(name, rest)
    return figures


def figure(text: str, name: str) -> float:
    """The one figure called name, or ValueError if it is not printed."""
    figures = parse_figures(text)
    if name not in figures:
        raise ValueError(f"no line `{name} = number` in the output")
    return figures[name]


def signoff_summary(stdout: str, bench: str, corner: str) -> str:
    """signoff sim's `BENCH CORNER: a=1, b=2` line as `name = number` lines."""
    prefix = f"{bench} {corner}: "
    for line in stdout.splitlines():
        if line.startswith(prefix):
            return "\n".join(line[len(prefix):].split(", "))
    raise ValueError(f"signoff printed no line starting `{prefix}`")


def _number(name: str, rest: str) -> float:
    try:
        value = float(rest.strip())
    except ValueError:
        raise ValueError(f"`{name} =` is followed by no number: {rest.strip()!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"`{name} =` is not finite: {rest.strip()!r}")
    return value
