import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from obwire.text import NUMBER

LAYERS = ("met1", "met2")
PICOFARAD = 1e-12
ATTRIBUTES = {                           # statement keywords to field
    ("RESISTANCE", "RPERSQ"): "sheet_resistance",
    ("CAPACITANCE", "CPERSQDIST"): "area_capacitance",
    ("EDGECAPACITANCE",): "edge_capacitance",
}
UNIT_LINES = {("CAPACITANCE", "PICOFARADS"): "capacitance", ("RESISTANCE", "OHMS"): "resistance",
              ("DATABASE", "MICRONS"): "database"}
REQUIRED_UNITS = ("capacitance", "resistance")
NAMED_BLOCKS = {"LAYER", "SITE", "VIA", "VIARULE", "NONDEFAULTRULE", "MACRO", "ARRAY"}
KEYWORD_BLOCKS = {"PROPERTYDEFINITIONS", "SPACING"}   # closed by END and the same keyword
NUMBER_PATTERN = re.compile(NUMBER)
TOKEN = re.compile(r'"[^"]*"|"[^"]*\Z|#[^\n]*|;|[^\s;"#]+')


class TechLefError(Exception):
    pass


@dataclass(frozen=True)
class LayerRC:
    layer: str
    sheet_resistance: float      # ohm per square
    area_capacitance: float      # F/um^2
    edge_capacitance: float      # F/um


@dataclass(frozen=True)
class TechLef:
    path: Path
    layers: dict[str, LayerRC]
    database: float              # database units per um, 100 when the file gives none

    def layer(self, name: str) -> LayerRC:
        if name not in self.layers:
            raise TechLefError(f"{self.path}: layer {name} was not read; read: {', '.join(self.layers)}")
        return self.layers[name]


# TOKENS

@dataclass(frozen=True)
class Token:
    text: str
    line: int


class _Located(Exception):
    def __init__(self, line: int, message: str):
        super().__init__(message)
        self.line = line


def tokens(text: str) -> list[Token]:
    starts = [match.end() for match in re.finditer("\n", text)]
    result = []
    for match in TOKEN.finditer(text):
        word = match.group(0)
        if word.startswith("#"):
            continue
        line = bisect.bisect_right(starts, match.start()) + 1
        if word.startswith('"') and (len(word) == 1 or not word.endswith('"')):
            raise _Located(line, "string is not closed")
        result.append(Token(word, line))
    return result


class _Reader:
    def __init__(self, words: list[Token]):
        self.words = words
        self.index = 0

    def done(self) -> bool:
        return self.index >= len(self.words)

    def last_line(self) -> int:
        return self.words[-1].line if self.words else 1

    def take(self, what: str) -> Token:
        if self.done():
            raise _Located(self.last_line(), f"file ends inside {what}")
        word = self.words[self.index]
        self.index += 1
        return word

    def peek(self, offset: int = 0) -> str | None:
        position = self.index + offset
        return self.words[position].text if position < len(self.words) else None

    def statement(self, what: str) -> list[Token]:
        """Tokens up to the next semicolon, which is consumed."""
        result = []
        while True:
            word = self.take(what)
            if word.text == ";":
                return result
            result.append(word)

    def at_end(self) -> bool:
        return self.peek() is not None and self.peek().upper() == "END"

    def skip_to_end(self, name: str, what: str, keyword: bool = False) -> None:
        while not (self.at_end() and self.peek(1) is not None
                   and (self.peek(1).upper() == name.upper() if keyword else self.peek(1) == name)):
            self.take(what)
        self.index += 2


# VALUES

def number(text: str, line: int, what: str) -> float:
    if not NUMBER_PATTERN.fullmatch(text):
        raise _Located(line, f"{what} value {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise _Located(line, f"{what} value {text} must be positive")
    return value


def _matches(words: list[Token], keywords: tuple[str, ...]) -> bool:
    return tuple(word.text.upper() for word in words[:len(keywords)]) == keywords


def _single_value(words: list[Token], keywords: tuple[str, ...], what: str) -> float:
    rest = words[len(keywords):]
    if len(rest) != 1:
        shown = " ".join(word.text for word in rest) or "nothing"
        raise _Located(words[0].line, f"{what} takes one number, found {shown}")
    return number(rest[0].text, rest[0].line, what)


# BLOCKS

def _units(reader: _Reader) -> dict[str, tuple[float, int]]:
    found = {}
    while not reader.at_end():
        words = reader.statement("UNITS")
        if not words:
            continue
        for keywords, key in UNIT_LINES.items():
            if words[0].text.upper() != keywords[0]:
                continue
            what = f"UNITS {' '.join(keywords)}"
            if not _matches(words, keywords):
                raise _Located(words[0].line, f"UNITS {keywords[0]} must be given in {keywords[1]}, "
                                              f"found {' '.join(word.text for word in words[1:])}")
            if key in found:
                raise _Located(words[0].line, f"{what} given twice (lines {found[key][1]} and {words[0].line})")
            found[key] = (_single_value(words, keywords, what), words[0].line)
    reader.take("UNITS")
    closing = reader.take("UNITS")
    if closing.text.upper() != "UNITS":
        raise _Located(closing.line, f"UNITS block closed by END {closing.text}")
    return found


def _layer(reader: _Reader, name: str, wanted: bool) -> dict[str, tuple[float, int]]:
    found = {}
    while True:
        if reader.at_end():
            end = reader.take(f"layer {name}")
            closing = reader.take(f"layer {name}")
            if closing.text != name:
                raise _Located(end.line, f"layer {name} closed by END {closing.text}")
            return found
        words = reader.statement(f"layer {name}")
        if not wanted or not words:
            continue
        for keywords, key in ATTRIBUTES.items():
            if not _matches(words, keywords):
                continue
            what = f"layer {name} {' '.join(keywords)}"
            if key in found:
                raise _Located(words[0].line, f"{what} given twice (lines {found[key][1]} and {words[0].line})")
            found[key] = (_single_value(words, keywords, what), words[0].line)


def _parse(text: str, wanted: tuple[str, ...]) -> tuple[dict, dict]:
    reader = _Reader(tokens(text))
    units = None
    layers, first_lines = {}, {}
    while not reader.done():
        word = reader.take("file")
        keyword = word.text.upper()
        if keyword == "END":
            closing = reader.take("END LIBRARY")
            if closing.text.upper() != "LIBRARY":
                raise _Located(word.line, f"END {closing.text} outside any block")
            break
        if keyword == "UNITS":
            if units is not None:
                raise _Located(word.line, "UNITS block given twice")
            units = _units(reader)
        elif keyword == "LAYER":
            name = reader.take("LAYER").text
            if name in first_lines:
                raise _Located(word.line, f"layer {name} defined twice (lines {first_lines[name]} and {word.line})")
            first_lines[name] = word.line
            layers[name] = _layer(reader, name, name in wanted)
        elif keyword in NAMED_BLOCKS:
            name = reader.take(keyword).text
            reader.skip_to_end(name, f"{keyword} {name}")
        elif keyword in KEYWORD_BLOCKS:
            reader.skip_to_end(keyword, keyword, keyword=True)
        elif keyword == "BEGINEXT":
            while reader.take("BEGINEXT").text.upper() != "ENDEXT":
                pass
        else:
            reader.index -= 1
            reader.statement(word.text)
    return units or {}, layers


# READER

def read(path, layers: tuple[str, ...] = LAYERS) -> TechLef:
    """Sheet resistance and area and edge capacitance of the given routing layers, in SI units.

    The UNITS convert factors set the database precision, not the scale, because LEF values are
    always in picofarads, ohms and microns. They are checked for a positive number and not applied.
    """
    path = Path(path)
    layers = (layers,) if isinstance(layers, str) else tuple(layers)
    try:
        text = path.read_text()
    except OSError as error:
        raise TechLefError(f"{path}: cannot read tech LEF ({error.strerror})") from error
    try:
        units, found = _parse(text, layers)
    except _Located as error:
        raise TechLefError(f"{path}:{error.line}: {error}") from None

    for key in REQUIRED_UNITS:
        if key not in units:
            keywords = next(words for words, name in UNIT_LINES.items() if name == key)
            raise TechLefError(f"{path}: UNITS has no {' '.join(keywords)} line")

    result = {}
    for name in layers:
        if name not in found:
            raise TechLefError(f"{path}: no layer {name}")
        values = found[name]
        for keywords, key in ATTRIBUTES.items():
            if key not in values:
                raise TechLefError(f"{path}: layer {name} has no {' '.join(keywords)}")
        result[name] = LayerRC(name, values["sheet_resistance"][0],
                               values["area_capacitance"][0] * PICOFARAD,
                               values["edge_capacitance"][0] * PICOFARAD)
    database = units["database"][0] if "database" in units else 100.0
    return TechLef(path, result, database)
