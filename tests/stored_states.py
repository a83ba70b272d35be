import json
from pathlib import Path

HEADER = Path(__file__).resolve().parent / "cases" / "receivers" / "sky130_fd_sc_hd__inv_1.lib"
REVISION = "0123abc"
DATE = "2026-12-23T12:00:00Z"
A21OI = "sky130_fd_sc_hd__a21oi_2"
A21OI_FUNCTION = "(!A1&!B1) | (!A2&!B1)"
A21OI_SUBCIRCUIT = f".subckt {A21OI} A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n"
SLEWS = (0.01, 0.5, 1.5)          # ns
LOADS = (0.0005, 0.05, 0.18)      # pF
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "receiver_capacitance1_rise",
          "receiver_capacitance2_rise", "receiver_capacitance1_fall", "receiver_capacitance2_fall")


def stamped(text: str, revision: str = REVISION, date: str = DATE) -> str:
    """A library with the revision and date that the writer copies from its tables' provenance."""
    first, rest = text.split("\n", 1)
    return f'{first}\n    revision : "{revision}";\n    date : "{date}";\n    voltage_map("VDD", 1.8);\n{rest}'


def numbers(values) -> str:
    return ", ".join(f"{value:.10f}" for value in values)


def table(name: str, base: float) -> str:
    """A 3 by 3 table whose every point differs."""
    rows = [[base * (1 + i + 0.3 * j + 0.05 * i * j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    body = ", \\\n".join(f'"{numbers(row)}"' for row in rows)
    return (f'                {name} ("del_1_2_2") {{\n                    index_1("{numbers(SLEWS)}");\n'
            f'                    index_2("{numbers(LOADS)}");\n                    values({body});\n'
            f'                }}\n')


def a21oi_library() -> str:
    """a21oi_2 with three arcs on SLEWS by LOADS, stamped with REVISION and DATE."""
    header = HEADER.read_text().split("    cell (")[0]
    pins = "".join(f'        pin ("{pin}") {{\n            capacitance : 0.004;\n            direction : "input";\n'
                   f'        }}\n' for pin in ("A1", "A2", "B1"))
    timings = ""
    for related in ("A1", "A2", "B1"):
        groups = "".join(table(name, 0.002 if "capacitance" in name else 0.05) for name in TABLES)
        timings += (f'            timing () {{\n                related_pin : "{related}";\n'
                    f'                timing_sense : "negative_unate";\n                timing_type : "combinational";\n'
                    f'{groups}            }}\n')
    cell = (f'    cell ("{A21OI}") {{\n        area : 7.5;\n{pins}        pin ("Y") {{\n'
            f'            direction : "output";\n            function : "{A21OI_FUNCTION}";\n{timings}'
            f'        }}\n    }}\n}}\n')
    return stamped(header + cell)


def uniform(state: dict, slews=SLEWS, loads=LOADS) -> list:
    return [[dict(state) for _ in loads] for _ in slews]


def a21oi_arcs(b1_fall=None) -> list[dict]:
    """Stored arcs of a21oi_2 with one state each, or B1's fall rows as given."""
    sides = {"A1": {"A2": 1, "B1": 0}, "A2": {"A1": 1, "B1": 0}, "B1": {"A1": 0, "A2": 0}}
    arcs = []
    for related, state in sides.items():
        worst = {"rise": uniform(state), "fall": uniform(state)}
        if related == "B1" and b1_fall is not None:
            worst["fall"] = b1_fall
        arcs.append({"related": related, "output": "Y", "sense": "negative_unate", "slews": list(SLEWS),
                     "loads": list(LOADS), "worst_state": worst})
    return arcs


def write_tables(path: Path, cell: str, arcs: list[dict], commit: str = REVISION, written: str = DATE) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "arcs": arcs, "provenance": {
        "commit": commit, "kit": "sky130A", "corner": "tt_025C_1v80", "simulator": "ngspice-45",
        "written": written}}))
    return path


MUX = "sky130_fd_sc_hd__mux2_1"
MUX_FUNCTION = "(A0&!S) | (A1&S)"
MUX_SUBCIRCUIT = f".subckt {MUX} A0 A1 S VGND VNB VPB VPWR X\n.ends\n"
POSITIVE = (("A0", 0), ("A1", 1))    # X follows S
NEGATIVE = (("A0", 1), ("A1", 0))    # X is the inverse of S


def mux_library() -> str:
    """mux2_1 on SLEWS by LOADS, A0 and A1 positive_unate and S non_unate, stamped with REVISION and DATE."""
    text = a21oi_library().replace(A21OI, MUX).replace(A21OI_FUNCTION, MUX_FUNCTION).replace('pin ("Y")', 'pin ("X")')
    for old, new in (("A1", "A0"), ("A2", "A1"), ("B1", "S")):
        text = text.replace(f'pin ("{old}")', f'pin ("{new}")').replace(f'related_pin : "{old}"',
                                                                        f'related_pin : "{new}"')
    text = text.replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"', 2)
    return text.replace('timing_sense : "negative_unate"', 'timing_sense : "non_unate"')


def edge_of(side, output_edge: str) -> str:
    """The select's input edge that gives this output edge in a side state."""
    return output_edge if tuple(side) == POSITIVE else ("fall" if output_edge == "rise" else "rise")


def mux_arcs(select_rise=None, receiver_rise=None) -> list[dict]:
    """Stored arcs of mux2_1, with the select's rising output and rising input receivers from the rows given.

    The rows hold side states, and each cause's edges follow from them.
    """
    found = []
    for related, side in (("A0", {"A1": 0, "S": 0}), ("A1", {"A0": 0, "S": 1})):
        found.append({"related": related, "output": "X", "sense": "positive_unate", "slews": list(SLEWS),
                      "loads": list(LOADS), "worst_state": {"rise": uniform(side), "fall": uniform(side)}})
    select_rise = select_rise or uniform(dict(NEGATIVE))
    receiver_rise = receiver_rise or uniform(dict(POSITIVE))
    worst = {"rise": select_rise, "fall": uniform(dict(POSITIVE))}

    def receiver_rows(rows, input_edge):
        return [[{"side": dict(side), "output_edge": edge_of(tuple(sorted(side.items())), input_edge)}
                 for side in row] for row in rows]
    found.append({"related": "S", "output": "X", "sense": "non_unate", "slews": list(SLEWS), "loads": list(LOADS),
                  "worst_state": worst,
                  "worst_input_edge": {edge: [[edge_of(tuple(sorted(side.items())), edge) for side in row]
                                              for row in rows] for edge, rows in worst.items()},
                  "receiver_state": {"rise": receiver_rows(receiver_rise, "rise"),
                                     "fall": receiver_rows(uniform(dict(POSITIVE)), "fall")}})
    return found
