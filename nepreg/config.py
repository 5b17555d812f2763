"""Sign-off configuration views."""

import re
import tomllib


class ConfigError(Exception):
    pass


def wired_configuration(text, source="configuration"):
    """The configuration without its drawn cells, so every leaf runs its wired netlist.

    Every [[cell]] table and the [library] layout key are dropped line by line, and the result
    is checked against the parsed original. Returns the text and the names of the dropped cells.
    """
    kept, table = [], None
    for raw in text.splitlines(keepends=True):
        stripped = raw.strip()
        header = re.match(r"^\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?", stripped)
        if header:
            table = "[[cell]]" if stripped.replace(" ", "") == "[[cell]]" else header.group(1)
        if table == "[[cell]]" or (table == "library" and re.match(r"^layout\s*=", stripped)):
            continue
        kept.append(raw)
    result = "".join(kept)

    try:
        before, after = tomllib.loads(text), tomllib.loads(result)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: {error}") from None
    dropped = [cell.get("name", "?") for cell in before.pop("cell", [])]
    before.get("library", {}).pop("layout", None)
    if after != before:
        raise ConfigError(f"{source}: the drawn cells can't be dropped line by line")
    return result, dropped
