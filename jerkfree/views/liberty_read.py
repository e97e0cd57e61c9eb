# -----------------------------------------------------------------------------
# liberty_read.py    Groups and attributes of a Liberty file
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>    [ \t\r\f\n]+ | \\[ \t\r]*\n )
  | (?P<comment>  /\*.*?\*/ )
  | (?P<string>   " (?: [^"\\\n] | \\[ \t\r]*\n | \\. )* " )
  | (?P<symbol>   [(){}:;,] )
  | (?P<word>     (?: [^\s(){}:;,"\\/] | /(?!\*) )+ )
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
VARIABLE     = re.compile(r"variable_\d+")


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    value: object                                   # text of a simple attribute, tuple of a complex one
    line: int


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    end: int = 0                                    # line of the closing brace
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        return next((item for item in self.attributes if item.name == name), None)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    variables: tuple                                # template variables, variable_1 first
    indices: tuple                                  # numbers of each index, index_1 first
    rows: tuple                                     # rows over index_1 of values over index_2; one row if 1-D
    line: int


# -----------------------------------------------------------------------------
# Tokens
# -----------------------------------------------------------------------------

def _tokens(text, fail):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                fail(line, "comment is never closed")
            if text[position] == '"':
                fail(line, "string is not closed before its line ends")
            fail(line, f"unexpected character {text[position]!r}")
        kind, word = match.lastgroup, match.group()
        if kind == "string":
            yield "word", CONTINUATION.sub("", word[1:-1]), line
        elif kind in ("symbol", "word"):
            yield (word if kind == "symbol" else "word"), word, line
        line += word.count("\n")
        position = match.end()
    yield "end", "end of file", line


# -----------------------------------------------------------------------------
# Statements
# -----------------------------------------------------------------------------

class _Parser:
    def __init__(self, text, fail):
        self.tokens = list(_tokens(text, fail))
        self.index = 0
        self.fail = fail

    def take(self, kind, what):
        token = self.tokens[self.index]
        if token[0] != kind:
            # Blame a missing ';' or ')' on the line of the token before it, where it belongs.
            line = self.tokens[self.index - 1][2] if kind in (";", ")") else token[2]
            self.fail(line, f"expected {what}, found {token[1]!r}")
        self.index += 1
        return token

    def peek(self):
        return self.tokens[self.index][0]

    def statement(self, parent):
        _, name, line = self.take("word", "an attribute or group name")
        if self.peek() == ":":
            self.take(":", "':'")
            value = self.take("word", f"a value of {name}")[1]
            self.take(";", f"';' after the value of {name}")
            parent.attributes.append(Attribute(name, value, line))
            return

        self.take("(", f"':' or '(' after {name}")
        args = []
        while self.peek() != ")":
            if args:
                self.take(",", "',' or ')'")
            args.append(self.take("word", "a value or ')'")[1])
        self.take(")", "')'")
        if self.peek() == ";":
            self.take(";", "';'")
            parent.attributes.append(Attribute(name, tuple(args), line))
            return

        self.take("{", f"'{{' or ';' after {name} (...)")
        group = Group(name, tuple(args), line)
        while self.peek() != "}":
            if self.peek() == "end":
                self.fail(line, f"group {name} ({', '.join(args)}) is never closed")
            self.statement(group)
        group.end = self.take("}", "'}'")[2]
        parent.groups.append(group)


def read(path, error=LibertyError):
    """The top group of a Liberty file. A fault raises the given error class."""
    path = Path(path)

    def fail(line, reason):
        raise error(f"{path}:{line}: {reason}")

    if not path.is_file():
        raise error(f"{path}: Liberty file does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: not a readable Liberty file ({reason})") from None

    parser = _Parser(text, fail)
    top = Group("file", (), 1)
    parser.statement(top)
    _, word, line = parser.tokens[parser.index]
    if not top.groups:
        fail(top.attributes[0].line, "the file must hold one top group, not an attribute")
    if parser.peek() != "end":
        group = top.groups[0]
        fail(line, f"{word!r} follows the top group {group.kind} ({', '.join(group.args)}), "
                   f"which closes at line {group.end}")
    return top.groups[0]


# -----------------------------------------------------------------------------
# Attributes and tables
# -----------------------------------------------------------------------------
# fail(item, reason) raises, and item is the attribute or group at fault.

def simple_attributes(group, names, where, fail):
    """{name: Attribute} of a group that may hold only the given simple attributes, each once."""
    for child in group.groups:
        fail(child, f"{where} holds a {child.kind} group, which is not read")
    found = {}
    for attribute in group.attributes:
        if attribute.name not in names:
            fail(attribute, f"{where} has {attribute.name}, which is not read")
        if not isinstance(attribute.value, str):
            fail(attribute, f"{where} {attribute.name} must be a simple attribute ({attribute.name} : value ;)")
        if attribute.name in found:
            fail(attribute, f"{where} repeats {attribute.name}, first at line {found[attribute.name].line}")
        found[attribute.name] = attribute
    return found


def numbers(attribute, fail):
    """Rows of numbers of a complex attribute whose values are quoted lists."""
    if isinstance(attribute.value, str):
        fail(attribute, f"{attribute.name} must be a complex attribute")
    rows = []
    for text in attribute.value:
        row = []
        for word in text.split(","):
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(attribute, f"{word.strip()!r} is not a number")
            row.append(value)
        rows.append(row)
    return rows


def table(group, templates, where, fail):
    """A 1-D or 2-D table group, read against its lu_table_template."""
    if len(group.args) != 1 or group.args[0] not in templates:
        fail(group, f"{where} names no lu_table_template of the library")
    template = templates[group.args[0]]
    name = template.args[0]

    declared = sorted(item.name for item in template.attributes if VARIABLE.fullmatch(item.name))
    if declared not in (["variable_1"], ["variable_1", "variable_2"]):
        fail(template, f"template {name} of {where} declares {', '.join(declared) or 'no variable'}, "
                       f"expected variable_1 and at most variable_2")
    variables = []
    for number in range(1, len(declared) + 1):
        variable = template.attribute(f"variable_{number}")
        if not isinstance(variable.value, str):
            fail(variable, f"template {name} variable_{number} must be a simple attribute")
        variables.append(variable.value.strip())

    indices = []
    for number in range(1, len(variables) + 1):
        index = group.attribute(f"index_{number}") or template.attribute(f"index_{number}")
        if index is None:
            fail(group, f"{where} has no index_{number}")
        values = numbers(index, fail)
        if len(values) != 1:
            fail(index, f"{where} index_{number} must be one quoted list")
        if any(later <= earlier for earlier, later in zip(values[0], values[0][1:])):
            fail(index, f"{where} index_{number} does not rise from entry to entry")
        indices.append(tuple(values[0]))

    values = group.attribute("values")
    if values is None:
        fail(group, f"{where} has no values")
    rows = numbers(values, fail)
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        found = " ".join(str(len(row)) for row in rows)
        wanted = (f"{shape[0]} rows of {shape[1]} to match index_1 and index_2" if len(indices) == 2
                  else f"1 row of {shape[1]} to match index_1")
        fail(values, f"{where} has rows of {found} values, expected {wanted}")
    return Table(tuple(variables), tuple(indices), tuple(map(tuple, rows)), group.line)
