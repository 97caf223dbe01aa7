# ---------------------------------------------------------------------------
# libparse.py  small Liberty group reader
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyParseError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)       # simple: name -> text
    complex: dict = field(default_factory=dict)          # name -> list of argument lists
    groups: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def children(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        raise LibertyParseError(f"{self.kind} {self.name} has no {kind} {name}")

    def number(self, key: str) -> float:
        if key not in self.attributes:
            raise LibertyParseError(f"{self.kind} {self.name} has no attribute {key}")
        try:
            return float(self.attributes[key])
        except ValueError as error:
            raise LibertyParseError(f"{self.kind} {self.name}: {key} = {self.attributes[key]!r} is no number") from error


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text: str, source: str):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyParseError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        line += text.count("\n", position, match.end())
        position = match.end()
        if match.group(1) or match.group(2):
            continue
        token = match.group(3) or match.group(4) or match.group(5)
        if token is not None:
            yield token, line


def parse(text: str, source: str = "liberty") -> Group:
    tokens = list(_tokens(text, source))
    index = [0]

    def peek():
        return tokens[index[0]][0] if index[0] < len(tokens) else None

    def take(expected=None):
        if index[0] >= len(tokens):
            raise LibertyParseError(f"{source}: ends early{f', expected {expected!r}' if expected else ''}")
        token, line = tokens[index[0]]
        if expected is not None and token != expected:
            raise LibertyParseError(f"{source}:{line}: expected {expected!r}, found {token!r}")
        index[0] += 1
        return token

    def arguments():
        take("(")
        values = []
        current = []
        while peek() != ")":
            token = take()
            if token == ",":
                values.append(" ".join(current))
                current = []
            else:
                current.append(token.strip('"'))
        take(")")
        if current or values:
            values.append(" ".join(current))
        return values

    def body(group):
        take("{")
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                value = []
                while peek() not in (";", "}", None):
                    value.append(take().strip('"'))
                if peek() == ";":
                    take(";")
                group.attributes[name] = " ".join(value)
            elif peek() == "(":
                args = arguments()
                if peek() == "{":
                    child = Group(name, args)
                    body(child)
                    group.groups.append(child)
                else:
                    if peek() == ";":
                        take(";")
                    group.complex.setdefault(name, []).append(args)
            else:
                line = tokens[index[0]][1] if index[0] < len(tokens) else "end"
                raise LibertyParseError(f"{source}:{line}: {name!r} is neither attribute nor group")
        take("}")

    name = take()
    if name != "library":
        raise LibertyParseError(f"{source}: does not start with a library group")
    top = Group(name, arguments())
    body(top)
    if peek() is not None:
        raise LibertyParseError(f"{source}: text after the library group")
    return top


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyParseError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def floats(text: str) -> list:
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError as error:
        raise LibertyParseError(f"cannot read numbers from {text[:40]!r}") from error
