# ==============================================================================
# __init__.py
# Decks of tests/cases with their placeholders filled
# ==============================================================================

import re
from pathlib import Path

CASES       = Path(__file__).resolve().parent
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")


def filled(name: str, **values) -> str:
    """tests/cases/<name> with its @NAME@ placeholders filled, refusing missing or unknown ones."""
    text = (CASES / name).read_text()
    wanted = set(PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise KeyError(f"{name}: unfilled {sorted(wanted - set(values))}, "
                       f"unknown {sorted(set(values) - wanted)}")

    text = PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)
    if re.search(r"@[A-Z]", text):
        raise ValueError(f"{name}: a placeholder is left in the deck")
    return text
