from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # the shipped Liberty's corner, e.g. tt_025C_1v80
    short: str         # signoff's corner name
    process: str       # section of the combined model library
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", "tt", 1.80, 25.0),
    "ss": Corner("ss_100C_1v60", "ss", "ss", 1.60, 100.0),
    "ff": Corner("ff_n40C_1v95", "ff", "ff", 1.95, -40.0),
}


def corner(name: str) -> Corner:
    for item in CORNERS.values():
        if name in (item.short, item.name):
            return item
    raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
