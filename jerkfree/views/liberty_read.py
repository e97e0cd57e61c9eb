# -----------------------------------------------------------------------------
# liberty_read.py    Groups and attributes of a Liberty file
# -----------------------------------------------------------------------------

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
