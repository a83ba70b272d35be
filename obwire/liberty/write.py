import json
from pathlib import Path

from obwire import provenance
from obwire.kit import LIBRARY
from obwire.liberty.read import Cell, Header
from obwire.text import replace_text

CCS_TEMPLATE = "obwire_ccs"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Energies are stored in pJ and leakage in nW, which the header must name as its units.
POWER_UNITS = {"capacitive_load_unit": (1.0, "pf"), "voltage_unit": "1V", "leakage_power_unit": "1nW"}
# Receiver tables take the related pin's edge
RECEIVERS = {f"receiver_capacitance{number}_{edge}": (edge, f"c{number}")
             for number in (1, 2) for edge in ("rise", "fall")}


class WriteError(Exception):
    pass


def number(value: float) -> str:
    return f"{value:.7g}"


def joined(values) -> str:
    return ", ".join(number(v) for v in values)


def library_name(corner_name: str, cell: str) -> str:
    return f"obwire_{corner_name}__{cell.removeprefix(LIBRARY + '__')}"


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("    " * self.depth + text)

    def attribute(self, name: str, value, quoted: bool = False) -> None:
        if isinstance(value, float):
            value = number(value)
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, group: str, name: str = "") -> None:
        self.line(f'{group} ("{name}") {{' if name else f"{group} () {{")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


# HEADER

def driver_waveform(writer: Writer, header: Header, slews: list[float]) -> None:
    """The kit's straight ramp, written on the slews of our own tables."""
    wave = header.driver_waveform
    ratio = wave.times[-1][-1] / wave.slews[-1]
    writer.open("lu_table_template", "driver_waveform_template")
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "normalized_voltage")
    writer.line('index_1("1, 2");')
    writer.line('index_2("1, 2");')
    writer.close()
    writer.open("normalized_driver_waveform", "driver_waveform_template")
    writer.line(f'index_1("{joined(slews)}");')
    writer.line(f'index_2("{joined(wave.voltages)}");')
    writer.attribute("driver_waveform_name", wave.name, quoted=True)
    rows = [[v * s * ratio for v in wave.voltages] for s in slews]
    writer.line("values(" + ", \\\n    ".join(f'"{joined(row)}"' for row in rows) + ");")
    writer.close()


def header_lines(writer: Writer, header: Header, corner_name: str, vdd: float, templates: dict, slews) -> None:
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", header.delay_model)
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        writer.attribute(name, getattr(header, name), quoted=True)
    value, unit = header.capacitive_load_unit
    writer.line(f'capacitive_load_unit ({number(value)}, "{unit}");')
    for name, value in header.thresholds.items():
        writer.attribute(name, float(value))
    writer.attribute("slew_derate_from_library", float(header.slew_derate_from_library))
    writer.attribute("nom_process", float(header.nom_process))
    writer.attribute("nom_temperature", float(header.nom_temperature))
    writer.attribute("nom_voltage", float(header.nom_voltage))
    if abs(header.nom_voltage - vdd) > 1e-9:
        raise WriteError(f"shipped nom_voltage {header.nom_voltage} differs from the corner's {vdd} V")
    conditions = header.operating_conditions
    writer.open("operating_conditions", conditions["name"])
    for key in ("process", "temperature", "voltage"):
        writer.attribute(key, float(conditions[key]))
    writer.attribute("tree_type", conditions["tree_type"], quoted=True)
    writer.close()
    writer.attribute("default_operating_conditions", header.default_operating_conditions, quoted=True)
    names = dict(header.voltage_map)
    # OpenSTA's prima and ccs_ceff stop with "VDD not defined in library" without this entry.
    names.setdefault("VDD", vdd)
    for name, level in names.items():
        writer.line(f'voltage_map ("{name}", {number(level)});')
    for name, (slew_axis, load_axis) in templates.items():
        writer.open("lu_table_template", name)
        writer.attribute("variable_1", "input_net_transition")
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1("{joined(slew_axis)}");')
        writer.line(f'index_2("{joined(load_axis)}");')
        writer.close()
        writer.open("power_lut_template", power_template(name))
        writer.attribute("variable_1", "input_transition_time")
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1("{joined(slew_axis)}");')
        writer.line(f'index_2("{joined(load_axis)}");')
        writer.close()
    writer.open("output_current_template", CCS_TEMPLATE)
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.attribute("variable_3", "time")
    writer.close()
    driver_waveform(writer, header, slews)


# CELL

def power_template(delay_template: str) -> str:
    return f"{delay_template}_power"


def check_power_units(header: Header) -> None:
    for name, unit in POWER_UNITS.items():
        found = getattr(header, name)
        if isinstance(unit, tuple):
            same = abs(float(found[0]) - unit[0]) < 1e-12 and str(found[1]).lower() == unit[1]
        else:
            same = str(found).strip().lower() == unit.lower()
        if not same:
            raise WriteError(f"the header's {name} is {found}, but energies and leakage are stored for {unit}")


def leakage_lines(writer: Writer, data: dict) -> None:
    leakage = data.get("leakage")
    if not isinstance(leakage, dict) or not leakage.get("states"):
        raise WriteError(f"{data['cell']} has no leakage states; characterise it again")
    if len(leakage["states"]) != 2 ** len(data["inputs"]):
        raise WriteError(f"{data['cell']} has {len(leakage['states'])} leakage states, "
                         f"not one for each of the {2 ** len(data['inputs'])} input states")
    writer.attribute("cell_leakage_power", float(leakage["cell_leakage_power"]))
    for state in leakage["states"]:
        writer.open("leakage_power")
        writer.attribute("when", state["when"], quoted=True)
        writer.attribute("value", float(state["power"]))
        writer.close()


def internal_power(writer: Writer, arc: dict, template: str) -> None:
    tables = arc.get("power")
    if not isinstance(tables, dict) or set(tables) != {"rise", "fall"}:
        raise WriteError(f"arc {arc['related']} to {arc['output']} has no rise and fall energy tables")
    writer.open("internal_power")
    writer.attribute("related_pin", arc["related"], quoted=True)
    for edge in ("rise", "fall"):
        table(writer, f"{edge}_power", power_template(template), arc["slews"], arc["loads"], tables[edge])
    writer.close()


def table(writer: Writer, name: str, template: str, slews, loads, values) -> None:
    writer.open(name, template)
    writer.line(f'index_1("{joined(slews)}");')
    writer.line(f'index_2("{joined(loads)}");')
    writer.line("values(" + ", \\\n    ".join(f'"{joined(row)}"' for row in values) + ");")
    writer.close()


def current_vectors(writer: Writer, edge: str, slews, loads, vectors) -> None:
    writer.open(f"output_current_{edge}")
    for slew, row in zip(slews, vectors):
        for load, vector in zip(loads, row):
            writer.open("vector", CCS_TEMPLATE)
            writer.attribute("reference_time", float(vector["reference_time"]))
            writer.line(f'index_1("{number(slew)}");')
            writer.line(f'index_2("{number(load)}");')
            writer.line(f'index_3("{joined(vector["times"])}");')
            writer.line(f'values("{joined(vector["values"])}");')
            writer.close()
    writer.close()


def written_arcs(data: dict) -> list[dict]:
    """The stored arcs less those left out at the last check of refinement."""
    stored = {(arc["related"], arc["output"]) for arc in data["arcs"]}
    left_out = set()
    for entry in data.get("left_out") or []:
        key = (entry.get("related"), entry.get("output"))
        if key not in stored:
            raise WriteError(f"{data['cell']} leaves out {key[0]}->{key[1]}, which is not a stored arc")
        left_out.add(key)
    return [arc for arc in data["arcs"] if (arc["related"], arc["output"]) not in left_out]


def cell_lines(writer: Writer, data: dict, shipped: Cell, area: float, templates: dict) -> None:
    writer.open("cell", data["cell"])
    writer.attribute("area", float(area))
    if shipped.cell_footprint:
        writer.attribute("cell_footprint", shipped.cell_footprint, quoted=True)
    leakage_lines(writer, data)
    for name, pg in shipped.pg_pins.items():
        writer.open("pg_pin", name)
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if pg.get(key):
                writer.attribute(key, pg[key], quoted=key != "pg_type")
        writer.close()
    # Limits come from the written arcs, or from every stored arc where none is written
    written = written_arcs(data)
    max_slew = max(s for arc in written or data["arcs"] for s in arc["slews"])
    for pin in data["inputs"]:
        capacitance = data["input_capacitance"].get(pin)
        if capacitance is None:
            raise WriteError(f"{data['cell']} input {pin} has no measured capacitance")
        writer.open("pin", pin)
        writer.attribute("direction", "input")
        writer.attribute("capacitance", (capacitance["rise"] + capacitance["fall"]) / 2)
        writer.attribute("rise_capacitance", float(capacitance["rise"]))
        writer.attribute("fall_capacitance", float(capacitance["fall"]))
        writer.attribute("max_transition", float(max_slew))
        writer.attribute("related_power_pin", shipped.pins[pin].related_power_pin, quoted=True)
        writer.attribute("related_ground_pin", shipped.pins[pin].related_ground_pin, quoted=True)
        writer.close()
    for pin in data["outputs"]:
        arcs = [arc for arc in written if arc["output"] == pin]
        limits = arcs or [arc for arc in data["arcs"] if arc["output"] == pin]
        writer.open("pin", pin)
        writer.attribute("direction", "output")
        writer.attribute("function", data["functions"][pin], quoted=True)
        writer.attribute("max_capacitance", float(min(arc["loads"][-1] for arc in limits)))
        writer.attribute("related_power_pin", shipped.pins[pin].related_power_pin, quoted=True)
        writer.attribute("related_ground_pin", shipped.pins[pin].related_ground_pin, quoted=True)
        for arc in arcs:
            template = template_name(arc["slews"], arc["loads"], templates)
            writer.open("timing")
            writer.attribute("related_pin", arc["related"], quoted=True)
            writer.attribute("timing_sense", arc["sense"])
            writer.attribute("timing_type", arc.get("timing_type", "combinational"))
            for name in TABLES:
                table(writer, name, template, arc["slews"], arc["loads"], arc["tables"][name])
            for name, (edge, key) in RECEIVERS.items():
                table(writer, name, template, arc["slews"], arc["loads"], arc["receivers"][edge][key])
            for edge in ("rise", "fall"):
                current_vectors(writer, edge, arc["slews"], arc["loads"], arc["currents"][edge])
            writer.close()
        for arc in arcs:
            internal_power(writer, arc, template_name(arc["slews"], arc["loads"], templates))
        writer.close()
    writer.close()


def template_name(slews, loads, templates: dict) -> str:
    for name, (slew_axis, load_axis) in templates.items():
        if list(slew_axis) == list(slews) and list(load_axis) == list(loads):
            return name
    name = f"obwire_delay_{len(slews)}x{len(loads)}_{len(templates)}"
    templates[name] = (list(slews), list(loads))
    return name


def liberty_text(data: dict, header: Header, shipped: Cell, area: float) -> str:
    templates = {}
    written = written_arcs(data)
    for arc in written:
        template_name(arc["slews"], arc["loads"], templates)
    slews = sorted({s for arc in written or data["arcs"] for s in arc["slews"]})
    try:
        origin = provenance.checked(data.get("provenance"), f"the tables of {data['cell']}")
    except provenance.ProvenanceError as error:
        raise WriteError(str(error)) from error
    check_power_units(header)
    writer = Writer()
    writer.open("library", library_name(header.operating_conditions["name"], data["cell"]))
    writer.attribute("comment", f"Characterised by obwire in ngspice, tables of {provenance.describe(origin)}",
                     quoted=True)
    writer.attribute("revision", origin["commit"], quoted=True)
    writer.attribute("date", origin["written"], quoted=True)
    header_lines(writer, header, data["corner"], data["vdd"], templates, slews)
    cell_lines(writer, data, shipped, area, templates)
    writer.close()
    return writer.text()


def write_library(data: dict, header: Header, shipped: Cell, area: float, out_folder: Path) -> Path:
    """One cell's Liberty from its stored tables."""
    return replace_text(Path(out_folder) / f"{data['cell']}.lib", liberty_text(data, header, shipped, area))


# SAMPLE

def cut_tables(data: dict, slew_indexes: list[int], load_indexes: list[int]) -> dict:
    """Stored tables cut down to a few slews and loads of every arc, for a committed sample."""
    cut = dict(data, arcs=[])
    for arc in data["arcs"]:
        def rows(table):
            return [[table[i][j] for j in load_indexes] for i in slew_indexes]
        cut["arcs"].append(dict(
            arc,
            slews=[arc["slews"][i] for i in slew_indexes],
            loads=[arc["loads"][j] for j in load_indexes],
            tables={name: rows(table) for name, table in arc["tables"].items()},
            currents={edge: rows(table) for edge, table in arc["currents"].items()},
            power={edge: rows(table) for edge, table in arc.get("power", {}).items()},
            receivers={edge: {key: rows(table) for key, table in pair.items()} for edge, pair in arc["receivers"].items()},
            worst_state={edge: rows(table) for edge, table in arc["worst_state"].items()},
            **{key: {edge: rows(table) for edge, table in arc[key].items()}
               for key in ("worst_input_edge", "receiver_state", "transition_state", "transition_input_edge")
               if key in arc}))
    return cut


SAMPLE_SLEWS = [0, -1]
SAMPLE_LOADS = [0, -1]


def store_cut(data: dict, path: Path) -> Path:
    """The sample's cut of the stored tables, kept beside the tests so the sample can be written again."""
    cut = cut_tables(data, SAMPLE_SLEWS, SAMPLE_LOADS)
    return replace_text(path, json.dumps(cut, indent=1, sort_keys=True) + "\n")


def write_sample(tables_path: Path, header: Header, shipped: Cell, area: float, path: Path, command: str) -> Path:
    data = json.loads(Path(tables_path).read_text())
    data = cut_tables(data, SAMPLE_SLEWS, SAMPLE_LOADS)
    text = liberty_text(data, header, shipped, area)
    origin = data["provenance"]
    banner = (f"/* Generated by `{command}` from the stored tables of the characterisation run at commit "
              f"{origin['commit']}.\n"
              f"   A cut of the full library to the first and last slew and load of each arc. */\n")
    return replace_text(path, banner + text)
