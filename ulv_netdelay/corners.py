import functools
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .devices import on_currents
from .runner import build_dir

CELLS = ("inv_2", "nand3_1", "a222oi_1", "mux2i_2", "ebufn_4", "buf_8")
BUILT_CELLS = CELLS


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    abstol: float
    r_guess: float        # ohm, only seeds the first stop time; unsettled points are run longer

    @property
    def vntol(self):
        return 1e-6 * self.vdd


KIT_CORNERS = {"tt_025C_1v80": ("tt", 1.80, 25.0), "ss_n40C_1v28": ("ss", 1.28, -40.0)}
ABSTOL_MAX = 1e-12
ABSTOL_SHARE = 1e-5     # of the smallest on current of the cells' devices


def derived_corners():
    """Near-threshold and subthreshold corners from build/supplies.json, written by the supplies step."""
    path = build_dir() / "supplies.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run ulv-netdelay supplies first")
    report = json.loads(path.read_text())
    return {report["corners"][name]: ("tt", report["supplies"][name], 25.0) for name in ("near", "sub")}


def derived_corner(role):
    """The name of the derived corner of a role, "near" (near-threshold) or "sub" (subthreshold)."""
    path = build_dir() / "supplies.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run ulv-netdelay supplies first")
    try:
        return json.loads(path.read_text())["corners"][role]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no {role} corner ({error!r})") from None


def corner_names():
    names = list(KIT_CORNERS)
    if (build_dir() / "supplies.json").is_file():
        names += list(derived_corners())
    return names


def check_corner(name):
    """A corner that a command names must be one of the configured corners, since steps build paths from it."""
    known = corner_names()
    if name not in known:
        raise ValueError(f"unknown corner {name!r}; known: {' '.join(known)}")
    return name


@functools.lru_cache(maxsize=None)
def corner(name):
    table = dict(KIT_CORNERS)
    if name not in table:
        table.update(derived_corners())
    if name not in table:
        raise KeyError(f"unknown corner {name}; known: {' '.join(table)}")
    process, vdd, temp = table[name]
    currents = on_currents(vdd, process, temp)
    weakest = min(currents["nfet_01v8"], currents["pfet_01v8_hvt"])
    return Corner(name, process, vdd, temp, min(ABSTOL_MAX, ABSTOL_SHARE * weakest), 1.5 * vdd / weakest)


PENDING = Path("signoff/pending")
LIBERTY_KEY = "ulv_netdelay:liberty:"
SPEF_KEY = "spef:"
SPEF_FORMS = ("detailed", "reduced")
DRIVERS_KEY = "drivers:"
ARCS_KEY = "arcs:"
KINDS = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CORNER_NAME = re.compile(r"[a-z]{2}_(?:n\d{2,3}|\d{3})C_\d+v\d{2}")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class PendingRow:
    key: str
    reason: str
    line: int


@dataclass(frozen=True)
class LeftOut:
    corners: dict       # corner -> reason
    cells: dict         # (corner, short cell name) -> reason
    spef: dict = field(default_factory=dict)    # (corner, SPEF form) -> reason
    drivers: dict = field(default_factory=dict)  # (corner, "cell/pin/sense/edge") -> reason
    arcs: dict = field(default_factory=dict)     # (corner, "cell/pin/kind") -> reason, left out of the library


def _left_out_part(key):
    """(corner, short cell name or None) of a library row; raises ValueError on any other form."""
    parts = key[len(LIBERTY_KEY):].split("/")
    if len(parts) == 2 and parts[1] == "present":
        corner_name, cell = parts[0], None
    elif len(parts) == 3 and parts[2] == "present":
        cell_name, corner_name = parts[:2]
        cell = cell_name.removeprefix(kit.LIBRARY + "__")
        if cell == cell_name or cell not in CELLS:
            known = ", ".join(kit.cell_name(name) for name in CELLS)
            raise ValueError(f"{cell_name} is none of the cells characterised ({known})")
    else:
        raise ValueError(f"{key} is neither {LIBERTY_KEY}CORNER/present nor "
                         f"{LIBERTY_KEY}{kit.LIBRARY}__CELL/CORNER/present")
    if not CORNER_NAME.fullmatch(corner_name):
        raise ValueError(f"{corner_name} is not a corner name (process_temperatureC_supply, as tt_025C_1v80)")
    return corner_name, cell


def _spef_part(key):
    """(corner, form) of a SPEF row; raises ValueError on any other form."""
    parts = key[len(SPEF_KEY):].split("/")
    if len(parts) != 3 or parts[0] not in SPEF_FORMS or parts[2] != "present":
        raise ValueError(f"{key} is not {SPEF_KEY}FORM/CORNER/present with FORM one of {', '.join(SPEF_FORMS)}")
    if not CORNER_NAME.fullmatch(parts[1]):
        raise ValueError(f"{parts[1]} is not a corner name (process_temperatureC_supply, as tt_025C_1v80)")
    return parts[1], parts[0]


def _short_cell(cell_name, corner_name):
    """The short name of a characterised cell named in full in a row, whose corner name must be well formed."""
    cell = cell_name.removeprefix(kit.LIBRARY + "__")
    if cell == cell_name or cell not in CELLS:
        raise ValueError(f"{cell_name} is none of the cells characterised")
    if not CORNER_NAME.fullmatch(corner_name):
        raise ValueError(f"{corner_name} is not a corner name (process_temperatureC_supply, as tt_025C_1v80)")
    return cell


def _drivers_part(key):
    """(corner, "cell/pin/sense/edge") of a driver-model row; raises ValueError on any other form."""
    parts = key[len(DRIVERS_KEY):].split("/")
    shape = f"{DRIVERS_KEY}{kit.LIBRARY}__CELL/PIN/SENSE/EDGE/CORNER/present"
    if len(parts) != 6 or parts[5] != "present" or parts[2] not in SENSES or parts[3] not in ("rise", "fall"):
        raise ValueError(f"{key} is not {shape}")
    return parts[4], "/".join([_short_cell(parts[0], parts[4]), *parts[1:4]])


def _arcs_part(key):
    """(corner, "cell/pin/kind") of a row that leaves a cell's timing arcs of one kind from one pin out of a
    library; raises ValueError on any other form."""
    parts = key[len(ARCS_KEY):].split("/")
    shape = f"{ARCS_KEY}{kit.LIBRARY}__CELL/PIN/KIND/CORNER/present"
    if len(parts) != 5 or parts[4] != "present" or parts[2] not in KINDS:
        raise ValueError(f"{key} is not {shape} with KIND one of {', '.join(KINDS)}")
    return parts[3], "/".join([_short_cell(parts[0], parts[3]), *parts[1:3]])


# the sign-off's own checks of a kind models configuration, and the project's own keys that name no check
SIGNOFF_KEY = "ulv_netdelay:"
SIGNOFF_CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
OWN_NAME = re.compile(r"(build|miss):[a-z0-9][a-z0-9_.:/-]*")


def _key_shape(key):
    """Refuses a key that matches none of the documented shapes."""
    if key.startswith(LIBERTY_KEY):
        _left_out_part(key)
    elif key.startswith(SPEF_KEY):
        _spef_part(key)
    elif key.startswith(DRIVERS_KEY):
        _drivers_part(key)
    elif key.startswith(ARCS_KEY):
        _arcs_part(key)
    elif key.startswith(SIGNOFF_KEY):
        check = key[len(SIGNOFF_KEY):].split(":", 1)[0]
        if check not in SIGNOFF_CHECKS:
            raise ValueError(f"{key}: {check} is none of the sign-off's checks ({', '.join(SIGNOFF_CHECKS)})")
    elif not OWN_NAME.fullmatch(key):
        raise ValueError(f"{key} matches none of the key shapes: {LIBERTY_KEY}..., {SIGNOFF_KEY}CHECK..., "
                         f"{SPEF_KEY}FORM/CORNER/present, {DRIVERS_KEY}CELL/PIN/SENSE/EDGE/CORNER/present, "
                         f"{ARCS_KEY}CELL/PIN/KIND/CORNER/present, build:NAME "
                         f"or miss:NAME")


# a reason may open with one of these heads, but must say more than its head
REASON_HEAD = re.compile(r"^\s*(left out|not built yet|tool)\s*:", re.I)


def read_pending(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text: {error}") from None
    rows, seen = [], {}
    for number, line in enumerate(lines, 1):
        words = line.split(None, 1)
        if not words:
            continue
        key = words[0]
        if len(words) < 2 or not REASON_HEAD.sub("", words[1]).strip():
            raise PendingError(f"{path}:{number}: {key} has no reason")
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed again (first on line {seen[key]})")
        try:
            _key_shape(key)
        except ValueError as error:
            raise PendingError(f"{path}:{number}: {error}") from None
        seen[key] = number
        rows.append(PendingRow(key, words[1].strip(), number))
    return rows


def left_out(path=PENDING):
    """Corners, cells and arcs that the pending list keeps out of the libraries, SPEF forms left out at a corner,
    and driver models left out of a corner."""
    corners, cells, spef, drivers, arcs = {}, {}, {}, {}, {}
    for row in read_pending(path):
        if row.key.startswith(ARCS_KEY):
            arcs[_arcs_part(row.key)] = row.reason
        elif row.key.startswith(SPEF_KEY):
            spef[_spef_part(row.key)] = row.reason
        elif row.key.startswith(DRIVERS_KEY):
            drivers[_drivers_part(row.key)] = row.reason
        elif row.key.startswith(LIBERTY_KEY):
            corner_name, cell = _left_out_part(row.key)
            if cell is None:
                corners[corner_name] = row.reason
            else:
                cells[(corner_name, cell)] = row.reason
    return LeftOut(corners, cells, spef, drivers, arcs)


def signed_corners(left=None):
    """The corners that signoff/pending does not leave out."""
    dropped = (left_out() if left is None else left).corners
    corners = [name for name in corner_names() if name not in dropped]
    if not corners:
        raise ValueError("signoff/pending leaves every corner out")
    return corners
