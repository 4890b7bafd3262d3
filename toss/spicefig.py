"""Read the figures that a SPICE bench prints as `name = number` lines."""

import math
import re

# A line that starts like `name =`: a SPICE vector name, then an equals sign.
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")


def parse_figures(text: str) -> dict[str, float]:
    """Return {name: value} for every `name = number` line of text.

    Lines that do not start like `name =` are skipped. One that does but
    holds no finite number raises ValueError. A name printed twice keeps
    its last value.
    """
    figures = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match:
            name, rest = match.groups()
            figures[name] = _number(name, rest)
    return figures


def figure(text: str, name: str) -> float:
    """Return the one figure called name; ValueError if it is not printed."""
    figures = parse_figures(text)
    if name not in figures:
        raise ValueError(f"no line `{name} = number` in the output")
    return figures[name]


def signoff_summary(stdout: str, bench: str, corner: str) -> str:
    """Turn signoff sim's `BENCH CORNER: a=1, b=2` line into `name = number` lines.

    Raises ValueError if signoff printed no such line.
    """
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
