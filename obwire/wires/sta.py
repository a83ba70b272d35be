import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from obwire import tasks
from obwire.text import NUMBER, TclTemplate
from obwire.wires.spef import PICOFARAD, SpefError, read_spef

TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "wire.tcl"
RECEIVER_CELL = "sky130_fd_sc_hd__inv_1"
RECEIVER_PIN = "A"
RECEIVER_OUTPUT = "Y"
RECEIVER_TIES = ()
INPUT_PORT = "driver_in"
OUTPUT_PORT = "receiver_out"
SLEW = 0.1                   # ns at the driver input
TIMEOUT = 120                # s
EDGES = ("rise", "fall")
STAGES = ("before", "after")
FIGURES = "FIGURES"          # the line that ends the testbench's own report and opens a caller's


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Driver:
    input: str
    output: str
    ties: tuple[str, ...]    # side inputs tied to 1'b0
    raised: tuple[str, ...] = ()     # side inputs tied to 1'b1


DRIVERS = {
    "sky130_fd_sc_hd__buf_8": Driver("A", "X", ()),
    "sky130_fd_sc_hd__nor3_1": Driver("A", "Y", ("B", "C")),
}


@dataclass(frozen=True)
class Annotation:
    unannotated: tuple[str, ...]     # drivers without parasitics
    partial: tuple[str, ...]         # drivers with some load pins unreached

    def annotated(self, pin: str) -> bool:
        return pin not in self.unannotated and pin not in self.partial


@dataclass(frozen=True)
class WireTiming:
    net: str
    driver_cell: str
    before: dict             # output edge to delay in ns, without parasitics
    after: dict              # output edge to delay in ns, with the SPEF read
    annotation: Annotation
    wire_capacitance: float  # pF, as OpenSTA sums the SPEF
    driver_library: Path     # the library whose tables time the driver
    linked_library: Path
    log: Path
    total_capacitance: tuple = ()    # pF, the lowest and highest net load report_net gives
    figures: str = ""        # the log after the FIGURES line, which the caller's Tcl printed
    verilog: Path | None = None
    script: Path | None = None


# TESTBENCH

def verilog_text(design: str, net: str, driver_cell: str, driver: Driver) -> str:
    # Side inputs are tied here and not set by case analysis, which leaves stale slews on the output.
    driver_pins = [f".{driver.input}({INPUT_PORT})"] + [f".{pin}(1'b0)" for pin in driver.ties]
    driver_pins += [f".{pin}(1'b1)" for pin in driver.raised]
    driver_pins.append(f".{driver.output}({net})")
    receiver_pins = [f".{RECEIVER_PIN}({net})"] + [f".{pin}(1'b0)" for pin in RECEIVER_TIES]
    receiver_pins.append(f".{RECEIVER_OUTPUT}({OUTPUT_PORT})")
    return "\n".join([
        f"module {design} ({INPUT_PORT}, {OUTPUT_PORT});", f"  input {INPUT_PORT};", f"  output {OUTPUT_PORT};",
        f"  wire {net};", f"  {driver_cell} u_drv ({', '.join(driver_pins)});",
        f"  {RECEIVER_CELL} u_rcv ({', '.join(receiver_pins)});", "endmodule", ""])


def tcl_path(path: Path) -> str:
    text = str(path)
    if any(character in text for character in "{}\\"):
        raise StaError(f"path {text} cannot be quoted for Tcl")
    return "{" + text + "}"


def sta_script(design: str, net: str, driver_cell: str, driver: Driver, read_order: list[Path],
               verilog: str, spef: Path, slew: float) -> str:
    if not TEMPLATE.is_file():
        raise StaError(f"OpenSTA template missing: {TEMPLATE}")
    libraries = "\n".join(f"read_liberty {tcl_path(path)}" for path in read_order)
    try:
        return TclTemplate(TEMPLATE.read_text()).substitute(
            driver=driver_cell, receiver=RECEIVER_CELL, net=net, design=design, libraries=libraries,
            verilog=verilog, spef=tcl_path(spef), slew=f"{slew:.9g}", input_port=INPUT_PORT,
            input=driver.input, output=driver.output)
    except (KeyError, ValueError) as error:
        raise StaError(f"OpenSTA template: placeholder {error} has no value") from error


# OPENSTA LOG

CAPACITANCE = rf"{NUMBER}(?:-{NUMBER})?"
COMPLAINT = re.compile(r"error|warning", re.I)
HOLDS = re.compile(r"HOLDS (.+)")
LINKED = re.compile(r"LINKED (.+)")
DELAY = re.compile(rf"DELAY (before|after) (rise|fall) ({NUMBER})")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
LISTED_DRIVER = re.compile(r" (\S+)")
LISTED_LOAD = re.compile(r"  (\S+)")
NET_LINES = {
    "name": re.compile(r"Net (\S+)"),
    "pins": re.compile(rf" Pin capacitance: {CAPACITANCE}"),
    "wire": re.compile(rf" Wire capacitance: ({NUMBER})(?:-({NUMBER}))?"),
    "total": re.compile(rf" Total capacitance: ({NUMBER})(?:-({NUMBER}))?"),
    "counts": re.compile(r" Number of (?:drivers|loads|pins): \d+"),
    "heading": re.compile(r"(Driver|Load) pins"),
    "pin": re.compile(rf" (\S+) (?:input|output) \((\S+)\)(?: {CAPACITANCE})?"),
}


@dataclass
class Log:
    holders: list
    linked: list
    delays: dict
    found: dict
    unannotated: list
    partial: list
    net: list
    wire: list
    pins: dict
    total: list = field(default_factory=list)


def parse_log(text: str) -> Log:
    """Every line must be one the testbench prints; anything else stops the run."""
    # The testbench's own HOLDS and LINKED lines print library paths, which may contain either word.
    complaints = [line.strip() for line in text.splitlines()
                  if COMPLAINT.search(line) and not (HOLDS.fullmatch(line.rstrip()) or LINKED.fullmatch(line.rstrip()))]
    if complaints:
        raise StaError(f"OpenSTA complained: {'; '.join(complaints[:5])}")
    log = Log([], [], {}, {}, [], [], [], [], {"Driver": [], "Load": []})
    section, listing, heading = None, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        where = f"log line {number}"
        if not line:
            continue
        if line in ("ANNOTATION", "NET"):
            section = line
            continue
        found = DELAY.fullmatch(line)
        if found:
            stage, edge, value = found.groups()
            if (stage, edge) in log.delays:
                raise StaError(f"{where}: {stage} {edge} delay reported twice")
            log.delays[(stage, edge)] = float(value)
            section = None
            continue
        if section is None:
            if found := HOLDS.fullmatch(line):
                log.holders.append(Path(found.group(1)))
            elif found := LINKED.fullmatch(line):
                log.linked.append(Path(found.group(1)))
            else:
                raise StaError(f"{where}: cannot parse: {line}")
            continue
        if section == "ANNOTATION":
            if found := FOUND.fullmatch(line):
                listing = found.group(2)
                if listing in log.found:
                    raise StaError(f"{where}: {listing} drivers counted twice")
                log.found[listing] = int(found.group(1))
            elif listing == "partially unannotated" and LISTED_LOAD.fullmatch(line):
                continue     # a load pin the partially annotated driver above does not reach
            elif listing and (found := LISTED_DRIVER.fullmatch(line)):
                (log.unannotated if listing == "unannotated" else log.partial).append(found.group(1))
            else:
                raise StaError(f"{where}: cannot parse annotation report: {line}")
            continue
        if found := NET_LINES["name"].fullmatch(line):
            log.net.append(found.group(1))
        elif found := NET_LINES["wire"].fullmatch(line):
            low, high = found.groups()
            log.wire.append((float(low), float(high or low)))
        elif found := NET_LINES["total"].fullmatch(line):
            low, high = found.groups()
            log.total.append((float(low), float(high or low)))
        elif found := NET_LINES["heading"].fullmatch(line):
            heading = found.group(1)
        elif (found := NET_LINES["pin"].fullmatch(line)) and heading:
            log.pins[heading].append(found.group(1))
        elif not any(NET_LINES[key].fullmatch(line) for key in ("pins", "counts")):
            raise StaError(f"{where}: cannot parse net report: {line}")
    return log


def same(reported: float, wanted: float) -> bool:
    """Equal to the six decimals of a report, allowing for OpenSTA's single-precision floats."""
    return abs(reported - wanted) <= 5e-7 + 1e-6 * abs(wanted)


def judge(log: Log, net: str, driver: Driver, total_pf: float, driver_library: Path) -> None:
    missing = [f"{stage} {edge}" for stage in STAGES for edge in EDGES if (stage, edge) not in log.delays]
    if missing:
        raise StaError(f"no driver delay reported for {', '.join(missing)}")

    # LIBRARIES
    if len(log.linked) != 1 or not log.holders:
        raise StaError(f"driver library not reported ({len(log.holders)} holders, {len(log.linked)} links)")
    if log.holders[-1].resolve() != driver_library.resolve():
        raise StaError(f"driver is timed from {log.holders[-1]}, not {driver_library}")

    # ANNOTATION
    driver_pin = f"u_drv/{driver.output}"
    for listing, names in (("unannotated", log.unannotated), ("partially unannotated", log.partial)):
        if listing not in log.found:
            raise StaError(f"report_parasitic_annotation printed no count of {listing} drivers")
        if log.found[listing] != len(names):
            raise StaError(f"report_parasitic_annotation counts {log.found[listing]} {listing} drivers "
                           f"and lists {len(names)}")
    if driver_pin in log.unannotated or driver_pin in log.partial:
        raise StaError(f"{driver_pin} is not fully annotated")
    if sorted(log.unannotated) != sorted([INPUT_PORT, f"u_rcv/{RECEIVER_OUTPUT}"]) or log.partial:
        raise StaError(f"unexpected annotation: unannotated {log.unannotated}, partially {log.partial}")

    # NET
    if log.net != [net] or len(log.wire) != 1 or len(log.total) != 1:
        raise StaError(f"report_net printed nets {log.net} with {len(log.wire)} wire and {len(log.total)} total "
                       f"capacitances")
    if not all(same(value, total_pf) for value in log.wire[0]):
        seen = " to ".join(f"{value:g}" for value in dict.fromkeys(log.wire[0]))
        raise StaError(f"OpenSTA sees {seen} pF of wire on {net}, the SPEF holds {total_pf:g} pF")
    if log.pins != {"Driver": [driver_pin], "Load": [f"u_rcv/{RECEIVER_PIN}"]}:
        raise StaError(f"{net} connects {log.pins}")

    # DELAY
    # A SPEF read that annotates nothing leaves the bare delay, whatever else the log says.
    for edge in EDGES:
        if log.delays[("after", edge)] == log.delays[("before", edge)]:
            raise StaError(f"{edge} driver delay stays at {log.delays[('before', edge)]} ns with the SPEF read")


# MAIN

def run_testbench(spef_path, driver_cell: str, libraries, folder, slew: float = SLEW, driver: Driver | None = None,
                  figures: str = "", timeout: float = TIMEOUT) -> WireTiming:
    """The first library is the driver's own. It is read last so that its tables time the driver.

    A caller's Tcl in figures runs after the testbench's own report, and its output comes back unparsed.
    """
    spef_path, folder = Path(spef_path).resolve(), Path(folder)
    executable = shutil.which("sta")
    if executable is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if driver is None and driver_cell not in DRIVERS:
        raise StaError(f"no testbench for driver {driver_cell}; known: {', '.join(DRIVERS)}")
    libraries = [Path(path).resolve() for path in libraries]
    if not libraries:
        raise StaError("no Liberty library given")
    missing = [str(path) for path in libraries if not path.is_file()]
    if missing:
        raise StaError(f"library missing: {', '.join(missing)}")
    try:
        _, info = read_spef(spef_path)
    except SpefError as error:
        raise StaError(str(error)) from error
    if info.driver.cell != driver_cell or info.receiver.cell != RECEIVER_CELL:
        raise StaError(f"{spef_path}: cells {info.driver.cell} and {info.receiver.cell} are not "
                       f"the testbench's {driver_cell} and {RECEIVER_CELL}")

    driver = driver or DRIVERS[driver_cell]
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{info.net}.v"
    verilog.write_text(verilog_text(info.design, info.net, driver_cell, driver))
    script = folder / f"{info.net}.tcl"
    read_order = libraries[1:] + libraries[:1]
    text = sta_script(info.design, info.net, driver_cell, driver, read_order, verilog.name, spef_path, slew)
    if figures:
        text += f'\nputs "{FIGURES}"\n{figures}'
    script.write_text(text)
    log_path = script.with_suffix(".log")
    with open(log_path, "w") as stream:
        try:
            code = tasks.run([executable, "-no_init", "-no_splash", "-exit", script.name], folder, stream,
                             timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise StaError(f"OpenSTA ran past {timeout} s; see {log_path}") from error
    if code != 0:
        raise StaError(f"OpenSTA exited with {code}; see {log_path}")
    try:
        log, tail = read_testbench(log_path.read_text(errors="replace"), info.net, driver,
                                   info.total_capacitance / PICOFARAD, libraries[0], bool(figures))
    except StaError as error:
        raise StaError(f"{log_path}: {error}") from error
    return WireTiming(info.net, driver_cell, {edge: log.delays[("before", edge)] for edge in EDGES},
                      {edge: log.delays[("after", edge)] for edge in EDGES},
                      Annotation(tuple(log.unannotated), tuple(log.partial)), max(log.wire[0]), log.holders[-1],
                      log.linked[0], log_path, log.total[0], tail, verilog, script)


def read_testbench(text: str, net: str, driver: Driver, total_pf: float, driver_library: Path,
                   figures: bool = False) -> tuple[Log, str]:
    """The judged report of the testbench, and what a caller's Tcl printed after it."""
    own, tail = split_log(text, figures)
    log = parse_log(own)
    judge(log, net, driver, total_pf, driver_library)
    return log, tail


def split_log(text: str, figures: bool) -> tuple[str, str]:
    """The testbench's own report and what the caller's Tcl printed after it."""
    lines = text.splitlines(keepends=True)
    marks = [number for number, line in enumerate(lines) if line.rstrip() == FIGURES]
    if not figures:
        if marks:
            raise StaError(f"log holds a {FIGURES} line that no caller asked for")
        return text, ""
    if len(marks) != 1:
        raise StaError(f"log holds {len(marks)} {FIGURES} lines; the caller's figures need exactly one")
    return "".join(lines[:marks[0]]), "".join(lines[marks[0] + 1:])
