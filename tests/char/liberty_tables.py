"""Reads groups, attributes and lookup tables out of a Liberty file."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"[^"]*"|[{}();:,]|[^\s{}();:,"\\]+|\\', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"unreadable text at character {position}")
        word = match.group()
        position = match.end()
        if word.isspace() or word.startswith("/*") or word.startswith("\\"):
            continue
        found.append(word)
    return found


def unquoted(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') else word


def parse_body(words, position, group):
    while position < len(words):
        word = words[position]
        if word == "}":
            return position + 1
        if position + 1 >= len(words):
            raise LibertyError(f"{group.kind}: the file ends after {word}")
        after = words[position + 1]

        # simple attribute
        if after == ":":
            if position + 3 >= len(words) or words[position + 3] != ";":
                raise LibertyError(f"{group.kind}: attribute {word} is not one value and a semicolon")
            group.attributes[word] = unquoted(words[position + 2])
            position += 4
            continue

        # group or complex attribute
        if after != "(":
            raise LibertyError(f"{group.kind}: {word} is followed by {after}")
        close = position + 2
        arguments = []
        while close < len(words) and words[close] != ")":
            if words[close] != ",":
                arguments.append(unquoted(words[close]))
            close += 1
        if close + 1 >= len(words):
            raise LibertyError(f"{group.kind}: {word} is not closed")
        if words[close + 1] == "{":
            child = Group(word, arguments)
            position = parse_body(words, close + 2, child)
            group.groups.append(child)
        else:
            group.attributes[word] = arguments
            position = close + 2 if words[close + 1] == ";" else close + 1
    if group.kind != "file":
        raise LibertyError(f"{group.kind} ({', '.join(group.names)}) is not closed")
    return position


def parse(text):
    top = Group("file", [])
    parse_body(tokens(text), 0, top)
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text())


def children(group, kind, **attributes):
    return [child for child in group.groups if child.kind == kind
            and all(child.attributes.get(name) == value for name, value in attributes.items())]


def child(group, kind, name=None, **attributes):
    """The one child group of a kind, with the given name and attributes."""
    found = [each for each in children(group, kind, **attributes) if name is None or each.names == [name]]
    if len(found) != 1:
        wanted = kind + (f" ({name})" if name else "") + "".join(f" {key}={value}" for key, value in attributes.items())
        raise LibertyError(f"{group.kind} ({', '.join(group.names)}) has {len(found)} {wanted}, not one")
    return found[0]


def cell(library, name):
    return child(library, "cell", name)


def number(word, where):
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {word!r} is not a finite number")
    return value


def attribute(group, name):
    if name not in group.attributes:
        raise LibertyError(f"{group.kind} ({', '.join(group.names)}) has no {name}")
    return number(group.attributes[name], f"{group.kind} {name}")


def numbers(arguments, where):
    values = []
    for argument in arguments:
        values += [number(word.strip(), where) for word in argument.split(",")]
    return values


def table(group, name):
    """A two-index lookup table, with as many rows as index_1 has points and as many columns as index_2."""
    found = child(group, name)
    where = f"{group.kind} {name}"
    for key in ("index_1", "index_2", "values"):
        if key not in found.attributes:
            raise LibertyError(f"{where} has no {key}")
    index_1 = numbers(found.attributes["index_1"], where + " index_1")
    index_2 = numbers(found.attributes["index_2"], where + " index_2")
    rows = [numbers([row], where + " values") for row in found.attributes["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = "x".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where}: values are {len(rows)} rows of {shape}, not {len(index_1)} of {len(index_2)}")
    return Table(index_1, index_2, rows)


def leakage_states(cell_group):
    """leakage_power values by their when condition."""
    states = {}
    for group in children(cell_group, "leakage_power"):
        when = group.attributes.get("when")
        if when is None:
            raise LibertyError(f"cell ({', '.join(cell_group.names)}): a leakage_power has no when")
        states[when] = attribute(group, "value")
    if not states:
        raise LibertyError(f"cell ({', '.join(cell_group.names)}) has no leakage_power states")
    return states
