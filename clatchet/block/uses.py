# Row cells in the block netlist

import argparse
import collections
import re
import sys
import tomllib

CONFIG = "signoff/clatchet.toml"

DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1"}

# Reserved words that can never name a cell, an instance or a net
KEYWORDS = DECLARATIONS | {
    "always", "and", "assign", "automatic", "begin", "buf", "case", "casex", "casez", "cell",
    "config", "deassign", "default", "defparam", "design", "disable", "else", "end", "endcase",
    "endconfig", "endfunction", "endgenerate", "endmodule", "endprimitive", "endspecify",
    "endtable", "endtask", "event", "for", "force", "forever", "fork", "function", "generate",
    "genvar", "if", "initial", "integer", "join", "localparam", "macromodule", "module", "nand",
    "negedge", "nor", "not", "or", "parameter", "posedge", "primitive", "real", "reg", "release",
    "repeat", "signed", "specify", "specparam", "table", "task", "time", "tri0", "tri1",
    "triand", "trior", "wand", "while", "wor", "xnor", "xor",
}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*)
  | (?P<escaped>\\[!-~]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|[0-9][0-9_]*)
  | (?P<punct>[()\[\]{};:,.=])
""", re.VERBOSE)

FLOW_VARIABLES = ("TAP_CELL_NAME", "FILL_CELLS")
CONDITIONAL = re.compile(r"^\s*(ifeq|ifneq|ifdef|ifndef)\b")
CONDITIONAL_END = re.compile(r"^\s*endif\b")


class NetlistError(ValueError):
    pass


Token = collections.namedtuple("Token", "kind text line")


# Row cells of the sign-off configuration

def row_cells(config_path):
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config_path}: not readable as TOML: {error}") from error

    # take the library's list, whose cells are row cells unless a [[cell]] says otherwise
    library = config.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise ValueError(f"{config_path}: no [library] cells list")
    if not all(isinstance(cell, str) and cell for cell in cells):
        raise ValueError(f"{config_path}: [library] cells holds something other than cell names")
    row = dict.fromkeys(cells, True)

    # apply each [[cell]] entry
    entries = config.get("cell", [])
    if not isinstance(entries, list):
        raise ValueError(f"{config_path}: cell must be an array of tables ([[cell]])")
    seen = set()
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise ValueError(f"{config_path}: a [[cell]] entry has no name")
        if name in seen:
            raise ValueError(f"{config_path}: [[cell]] {name} is given twice")
        seen.add(name)
        value = entry.get("row", True)
        if not isinstance(value, bool):
            raise ValueError(f"{config_path}: [[cell]] {name} has row = {value!r}, not true or false")
        row[name] = value

    return [name for name, is_row in row.items() if is_row]


# Netlist tokens

def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(located(text, line, f"unexpected character {text[position]!r}"))
        kind = match.lastgroup
        position = match.end()
        if kind == "newline":
            line += 1
        elif kind == "line_comment" or kind == "space":
            pass
        elif kind == "block_comment":
            end = text.find("*/", position)
            if end < 0:
                raise NetlistError(located(text, line, "comment /* is never closed"))
            line += text.count("\n", position, end)
            position = end + 2
        elif kind == "escaped":
            tokens.append(Token("escaped", match.group()[1:], line))
        else:
            tokens.append(Token(kind, match.group(), line))
    return tokens, line


def located(text, line, problem):
    lines = text.split("\n")
    source = lines[line - 1].strip() if line <= len(lines) else ""
    return f"line {line}: {problem}: {source!r}"


class Reader:
    def __init__(self, text):
        self.text = text
        self.tokens, self.last_line = tokenize(text)
        self.index = 0

    def done(self):
        return self.index >= len(self.tokens)

    def peek(self):
        return None if self.done() else self.tokens[self.index]

    def fail(self, problem, line=None):
        if line is None:
            token = self.peek()
            line = token.line if token else self.last_line
        raise NetlistError(located(self.text, line, problem))

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of the netlist")
        self.index += 1
        return token

    def at(self, punct):
        token = self.peek()
        return token is not None and token.kind == "punct" and token.text == punct

    def expect(self, punct, where):
        if not self.at(punct):
            token = self.peek()
            found = repr(token.text) if token else "the end of the netlist"
            self.fail(f"expected {punct!r} {where}, found {found}")
        return self.take()

    def identifier(self, what):
        token = self.peek()
        if token is None or not is_identifier(token):
            found = repr(token.text) if token else "the end of the netlist"
            self.fail(f"expected {what}, found {found}")
        return self.take().text

    def number(self, where):
        token = self.peek()
        if token is None or token.kind != "number" or not token.text.isdigit():
            found = repr(token.text) if token else "the end of the netlist"
            self.fail(f"expected a bit index {where}, found {found}")
        return self.take().text

    def bit_range(self, where):
        self.expect("[", where)
        self.number(where)
        if self.at(":"):
            self.take()
            self.number(where)
        self.expect("]", where)

    # A net, a bit or part of a bus, a constant or a concatenation of them
    def expression(self, where):
        if self.at("{"):
            self.take()
            self.expression(where)
            while self.at(","):
                self.take()
                self.expression(where)
            self.expect("}", where)
            return
        token = self.peek()
        if token is not None and token.kind == "number":
            self.take()
            return
        self.identifier(f"a net {where}")
        if self.at("["):
            self.bit_range(where)


def is_identifier(token):
    return token.kind == "escaped" or (token.kind == "name" and token.text not in KEYWORDS)


def is_keyword(token, word):
    return token.kind == "name" and token.text == word


# Cell instances of a flat netlist

def instances(netlist_text):
    reader = Reader(netlist_text)
    counts = collections.Counter()
    names = set()
    module = None
    inside = False

    while not reader.done():
        token = reader.peek()
        if is_keyword(token, "module"):
            if module is not None:
                reader.fail("a second module; the netlist must be flat with one module")
            reader.take()
            module = reader.identifier("a module name")
            start = token.line
            read_header(reader, module)
            inside = True
        elif is_keyword(token, "endmodule"):
            if not inside:
                reader.fail("endmodule without a module")
            reader.take()
            inside = False
        elif not inside:
            reader.fail(f"{token.text!r} outside a module")
        elif token.kind == "name" and token.text in DECLARATIONS:
            read_declaration(reader)
        elif is_keyword(token, "assign"):
            read_assign(reader)
        elif is_identifier(token):
            master, name = read_instance(reader)
            if name in names:
                reader.fail(f"instance {name} is given twice", token.line)
            names.add(name)
            counts[master] += 1
        else:
            reader.fail(f"cannot read a statement that starts with {token.text!r}")

    if module is None:
        raise NetlistError("no module in the netlist")
    if inside:
        reader.fail(f"module {module} has no endmodule", start)
    return counts


def read_header(reader, module):
    where = f"in the header of module {module}"
    if reader.at("("):
        reader.take()
        if not reader.at(")"):
            reader.identifier(f"a port name {where}")
            while reader.at(","):
                reader.take()
                reader.identifier(f"a port name {where}")
        reader.expect(")", where)
    reader.expect(";", where)


def read_declaration(reader):
    kind = reader.take().text
    where = f"in the {kind} declaration"
    if reader.at("["):
        reader.bit_range(where)
    reader.identifier(f"a net name {where}")
    while reader.at(","):
        reader.take()
        reader.identifier(f"a net name {where}")
    reader.expect(";", where)


def read_assign(reader):
    reader.take()
    reader.expression("on the left of assign")
    reader.expect("=", "in assign")
    reader.expression("on the right of assign")
    reader.expect(";", "after assign")


def read_instance(reader):
    master = reader.take().text
    name = reader.identifier(f"an instance name after {master}")
    where = f"in instance {name} of {master}"
    reader.expect("(", where)
    pins = set()
    if not reader.at(")"):
        while True:
            # read one named connection; positional ones are refused, as the pin is unknown
            reader.expect(".", f"before a pin {where} (only named connections are read)")
            pin = reader.identifier(f"a pin name {where}")
            if pin in pins:
                reader.fail(f"pin {pin} is connected twice {where}")
            pins.add(pin)
            reader.expect("(", f"after pin {pin} {where}")
            if not reader.at(")"):
                reader.expression(f"on pin {pin} {where}")
            reader.expect(")", f"after the net of pin {pin} {where}")
            if reader.at(")"):
                break
            reader.expect(",", f"or ')' after pin {pin} {where}")
    reader.expect(")", where)
    reader.expect(";", f"after instance {name} of {master}")
    return master, name


# Cells that are not used

def missing(cells, counts):
    return sorted(cell for cell in set(cells) if counts.get(cell, 0) == 0)


# Cells the flow places itself

def flow_cells(config_mk_text, source="config.mk"):
    values = {}
    depth = 0
    logical = []
    pending = ""
    start = 1

    # join continued lines, keeping the number of the first
    for number, text in enumerate(config_mk_text.split("\n"), start=1):
        if not pending:
            start = number
        if text.endswith("\\"):
            pending += text[:-1] + " "
            continue
        logical.append((start, pending + text))
        pending = ""
    if pending:
        logical.append((start, pending))

    assignment = re.compile(r"^\s*(?:export\s+)?(" + "|".join(FLOW_VARIABLES)
                            + r")\s*(=|:=|::=|\?=)(.*)$")
    for number, text in logical:
        text = text.split("#", 1)[0]
        if CONDITIONAL.match(text):
            depth += 1
            continue
        if CONDITIONAL_END.match(text):
            if not depth:
                raise ValueError(f"{source} line {number}: endif without a conditional")
            depth -= 1
            continue
        match = assignment.match(text)
        if match is None:
            # refuse any other way of setting the two, which this reader cannot follow
            words = re.sub(r"\$[({][A-Za-z_]+[)}]", " ", text).split()
            if any(word.strip(":+?=") in FLOW_VARIABLES for word in words):
                raise ValueError(f"{source} line {number}: cannot read {text.strip()!r}")
            continue
        variable, value = match.group(1), match.group(3).split()
        if depth:
            raise ValueError(f"{source} line {number}: {variable} is set inside a conditional")
        if variable in values:
            raise ValueError(f"{source} line {number}: {variable} is set twice")
        if not value or any("$" in word for word in value):
            raise ValueError(f"{source} line {number}: {variable} must list cell names, "
                             f"not {match.group(3).strip()!r}")
        if variable == "TAP_CELL_NAME" and len(value) != 1:
            raise ValueError(f"{source} line {number}: TAP_CELL_NAME must name one cell")
        values[variable] = value

    absent = [variable for variable in FLOW_VARIABLES if variable not in values]
    if absent:
        raise ValueError(f"{source} sets no {' and no '.join(absent)}")
    return set(values["TAP_CELL_NAME"]) | set(values["FILL_CELLS"])


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.block.uses",
                                     description="Instances of each row cell in a block netlist")
    parser.add_argument("netlist", help="flat gate-level Verilog of the block")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration with the row cells")
    options = parser.parse_args(argv)

    try:
        cells = row_cells(options.config)
    except (OSError, ValueError) as error:
        print(f"block: cannot read the row cells: {error}", file=sys.stderr)
        return 2

    try:
        with open(options.netlist, encoding="utf-8") as handle:
            text = handle.read()
        counts = instances(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"block: cannot read {options.netlist}: {error}", file=sys.stderr)
        return 2
    except NetlistError as error:
        print(f"block: {options.netlist} {error}", file=sys.stderr)
        return 2

    # list each row cell, then every one without an instance
    for cell in cells:
        print(f"{cell:24s} {counts.get(cell, 0):6d}")
    absent = missing(cells, counts)
    for cell in absent:
        print(f"block: no instance of {cell} in {options.netlist}", file=sys.stderr)
    if absent:
        return 1
    print(f"block: every row cell has an instance in {options.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
