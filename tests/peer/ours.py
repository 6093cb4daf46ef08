import json
import math
import subprocess
from pathlib import Path

TOLERANCE = 1e-9
COLUMNS = ("typ", "min", "max")
ABSENT = object()  # a value that one of the two parses does not hold
IV_KEYWORDS = {
    "pulldown": "[Pulldown]", "pullup": "[Pullup]", "gnd_clamp": "[GND Clamp]", "power_clamp": "[POWER Clamp]",
}
PACKAGE_NAMES = ("R_pkg", "L_pkg", "C_pkg")
RAMP_EDGES = {"rising": "dV/dt_r", "falling": "dV/dt_f"}
OURS_KEYS = (
    "ibis_ver", "file_name", "file_rev", "source", "notes", "disclaimer",
    "component", "manufacturer", "package", "pins", "models",
)
MODEL_KEYS = (
    "name", "model_type", "polarity", "c_comp", "temperature_range", "voltage_range",
    "pulldown", "pullup", "gnd_clamp", "power_clamp", "ramp", "rising", "falling", "vinl", "vinh",
)


class OursError(Exception):
    pass


# VALUES

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def show(value):
    if value is ABSENT:
        return "nothing"
    if value is None:
        return "NA"
    return repr(value)


def agree(ours, peer):
    if ours is None or peer is None:
        return ours is None and peer is None
    if is_number(ours) and is_number(peer):
        return math.isclose(ours, peer, rel_tol=TOLERANCE, abs_tol=0.0)
    return type(ours) is type(peer) and ours == peer


def rows_of(value):
    return [] if value is ABSENT or value is None else value


# COMPARISON

class PeerComparison:
    "Our values against those of one peer, named in each line by PEER."

    PEER = "peer"
    NOT_RETURNED = "the peer did not return it"

    def __init__(self):
        self.compared = 0
        self.vt_compared = 0
        self.missing = []
        self.mismatches = []
        self.vt_mismatches = 0

    def value(self, place, ours, peer, reason=None, vt=False):
        if ours is ABSENT and peer is ABSENT:
            return
        if peer is ABSENT:
            if ours is not None and ours != "":
                self.missing.append(f"{place}: ours {show(ours)}, {reason or self.NOT_RETURNED}")
            return
        if ours is ABSENT:
            self.mismatch(f"{place}: {self.PEER} {show(peer)}, ours has no such value", vt)
            return
        self.compared += 1
        if vt:
            self.vt_compared += 1
        if not agree(ours, peer):
            self.mismatch(f"{place}: ours {show(ours)}, {self.PEER} {show(peer)}", vt)

    def mismatch(self, line, vt=False):
        self.mismatches.append(line)
        if vt:
            self.vt_mismatches += 1


# OUR PARSE

def read_triple(value, place):
    if isinstance(value, dict):
        value = [value.get(column) for column in COLUMNS]
    if not isinstance(value, list) or len(value) != 3:
        raise OursError(f"{place} is not a typ, min, max triple: {value!r}")
    for entry in value:
        if entry is not None and not is_number(entry):
            raise OursError(f"{place} holds a value that is not a number: {entry!r}")
    return value


def read_rows(table, place, axis, quantity):
    "The rows (axis, typ, min, max) of a table of ours held as an axis list and three quantity columns."
    values = table.get(axis) if isinstance(table, dict) else None
    columns = table.get(quantity) if isinstance(table, dict) else None
    if not isinstance(values, list) or not isinstance(columns, list) or len(columns) != 3:
        raise OursError(f"{place} has no {axis} list and three {quantity} columns")
    if any(not isinstance(column, list) or len(column) != len(values) for column in columns):
        raise OursError(f"{place} has {quantity} columns of another length than its {len(values)} {axis}s")
    return [[values[row], *(column[row] for column in columns)] for row in range(len(values))]


def read_table(table, place):
    "The rows (voltage, I(typ), I(min), I(max)) of an I-V table of ours, none for a table we leave out."
    if table is None:
        return []
    return read_rows(table, place, "voltage", "current")


def read_waveform(table, place):
    if not isinstance(table, dict):
        raise OursError(f"{place} is not an object")
    rows = read_rows(table, place, "time", "voltage")
    fixture = read_triple(table.get("v_fixture"), f"{place} V_fixture")
    return table.get("r_fixture"), fixture, rows


def read_ramp(ramp, place):
    "The dv and dt triples of each edge of our [Ramp], NA (None) in a column of both or of neither."
    if not isinstance(ramp, dict):
        raise OursError(f"{place} is not an object: {ramp!r}")
    edges = {}
    for edge, label in RAMP_EDGES.items():
        if not isinstance(ramp.get(edge), dict):
            raise OursError(f"{place} has no {edge} edge with dv and dt")
        dv = read_triple(ramp[edge].get("dv"), f"{place} {label} dv")
        dt = read_triple(ramp[edge].get("dt"), f"{place} {label} dt")
        for column, dv_value, dt_value in zip(COLUMNS, dv, dt):
            if (dv_value is None) != (dt_value is None):
                raise OursError(f"{place} {label} {column}: dv {show(dv_value)} and dt {show(dt_value)}, "
                                "where a column is NA in both or in neither")
        if dv[0] is None:
            raise OursError(f"{place} {label} typ is NA")
        edges[edge] = (dv, dt)
    return edges


def external_model(model):
    "Whether our model holds an [External Model] block; the key is absent from an older dump."
    block = model.get("external_model")
    if block is not None and not isinstance(block, dict):
        raise OursError(f"model {model.get('name', '?')} external_model is neither null nor an object: {block!r}")
    return block is not None


def check_ours(ours):
    if not isinstance(ours, dict):
        raise OursError("the JSON is not an object")
    for key in OURS_KEYS:
        if key not in ours:
            raise OursError(f"the JSON has no {key}")
    if not isinstance(ours["package"], list) or len(ours["package"]) != 3:
        raise OursError("package is not three triples (R_pkg, L_pkg, C_pkg)")
    for model in ours["models"]:
        for key in MODEL_KEYS:
            if key not in model:
                raise OursError(f"model {model.get('name', '?')} has no {key}")


def run_plivet(plivet, file):
    try:
        result = subprocess.run([str(plivet), "dump", str(file)], capture_output=True, text=True, check=False)
    except OSError as error:
        raise OursError(f"cannot run {plivet}: {error}") from error
    if result.returncode != 0:
        raise OursError(f"{plivet} dump exited with {result.returncode}: {' '.join(result.stderr.split())}")
    return result.stdout


def load_ours(file, ours_path, plivet):
    if ours_path is None:
        text = run_plivet(plivet, file)
    else:
        try:
            text = Path(ours_path).read_text()
        except OSError as error:
            raise OursError(f"cannot read {ours_path}: {error}") from error
    try:
        ours = json.loads(text)
    except json.JSONDecodeError as error:
        raise OursError(f"the JSON does not parse: {error}") from error
    check_ours(ours)
    return ours
