import math
import re

# LIBERTY TEXT
# Enough of Liberty for our own files: comments, groups, simple and complex attributes, quoted
# values and line continuations. Anything else is refused with its line.
TOKEN = re.compile(r'(/\*.*?\*/)|("(?:[^"\\\n]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"\\/]+)', re.S)
PLAIN = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def tokens(text, source):
    found = []
    at, line = 0, 1
    while True:
        while at < len(text) and text[at].isspace():
            line += text[at] == "\n"
            at += 1
        if at == len(text):
            return found
        match = TOKEN.match(text, at)
        if not match:
            raise ValueError(f"{source}:{line}: cannot read {text[at:at + 20]!r}")
        comment, quoted, _, mark, word = match.groups()
        if quoted is not None:
            found.append((quoted[1:-1], "word", line))
        elif mark is not None:
            found.append((mark, "mark", line))
        elif word is not None:
            found.append((word, "word", line))
        line += match.group(0).count("\n")
        at = match.end()


class Group:
    def __init__(self, kind, names, line):
        self.kind, self.names, self.line = kind, names, line
        self.attributes = {}
        self.groups = []

    def find(self, kind, **wanted):
        return [group for group in self.groups if group.kind == kind
                and all(group.attributes.get(key) == value for key, value in wanted.items())]


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.stream = tokens(text, source)
        self.position = 0

    def peek(self):
        if self.position >= len(self.stream):
            raise ValueError(f"{self.source}: the text ends inside a group")
        return self.stream[self.position]

    def take(self, kind, value=None):
        token = self.peek()
        if token[1] != kind or (value is not None and token[0] != value):
            raise ValueError(f"{self.source}:{token[2]}: expected {value or kind}, found {token[0]!r}")
        self.position += 1
        return token

    def arguments(self):
        found = []
        self.take("mark", "(")
        while self.peek()[0] != ")":
            found.append(self.take("word")[0])
            if self.peek()[0] == ",":
                self.take("mark", ",")
        self.take("mark", ")")
        return found

    def body(self, group):
        while self.peek()[0] != "}":
            name, _, line = self.take("word")
            if self.peek()[0] == ":":
                self.take("mark", ":")
                group.attributes[name] = self.take("word")[0]
                self.take("mark", ";")
                continue
            arguments = self.arguments()
            if self.peek()[0] == ";":
                self.take("mark", ";")
                group.attributes[name] = arguments
                continue
            self.take("mark", "{")
            child = Group(name, arguments, line)
            self.body(child)
            group.groups.append(child)
        self.take("mark", "}")

    def library(self):
        _, _, line = self.take("word", "library")
        library = Group("library", self.arguments(), line)
        self.take("mark", "{")
        self.body(library)
        if self.position != len(self.stream):
            raise ValueError(f"{self.source}:{self.stream[self.position][2]}: text after the library group")
        return library


def parse(text, source="liberty"):
    return Reader(text, source).library()


# TABLES
def numbers(text, where):
    values = []
    for word in re.split(r"[,\s]+", text.strip()):
        if not PLAIN.fullmatch(word) or not math.isfinite(float(word)):
            raise ValueError(f"{where}: {word!r} is not a finite number")
        values.append(float(word))
    return values


def table(group, where):
    for name in ("index_1", "index_2", "values"):
        if name not in group.attributes:
            raise ValueError(f"{where}: no {name}")
    index_1 = numbers(group.attributes["index_1"][0], where)
    index_2 = numbers(group.attributes["index_2"][0], where)
    rows = [numbers(row, where) for row in group.attributes["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ValueError(f"{where}: the values do not fit the index")
    return index_1, index_2, rows


def one(found, what):
    if len(found) != 1:
        raise ValueError(f"{len(found)} {what}")
    return found[0]


def arc_table(path, cell, pin, related_pin, name, timing_type=None, power=False):
    """The table NAME of CELL/PIN's timing group (or internal_power group) from RELATED_PIN."""
    library = parse(path.read_text(), str(path))
    owner = one([group for group in library.find("cell") if group.names == [cell]], f"cells {cell} in {path}")
    owner = one([group for group in owner.find("pin") if group.names == [pin]], f"pins {pin} of {cell}")
    wanted = {"related_pin": related_pin}
    if timing_type:
        wanted["timing_type"] = timing_type
    arc = one(owner.find("internal_power" if power else "timing", **wanted),
              f"arcs of {cell}/{pin} from {related_pin} {timing_type or ''}in {path}")
    tables = one([group for group in arc.groups if group.kind == name], f"tables {name} of {cell}/{pin}")
    return table(tables, f"{path}:{tables.line}")
