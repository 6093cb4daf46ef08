import argparse
import logging
import sys
import tempfile
import time
from pathlib import Path

from pyibisami.ibis.parser import parse_ibis_file

import ecdtools_peer
from ours import (
    ABSENT, COLUMNS, IV_KEYWORDS, PACKAGE_NAMES, RAMP_EDGES, OursError, PeerComparison, agree, external_model,
    load_ours, read_ramp, read_table, read_triple, rows_of, show,
)

ROOT = Path(__file__).resolve().parents[2]
SKIPPED = "(Skipped.)"  # what pyibis-ami returns for a keyword it skips
OMITTED_PIN_MODELS = {"POWER", "GND", "NC", "CIRCUITCALL"}
RANGE_KEYWORDS = {"temperature_range": "[Temperature Range]", "voltage_range": "[Voltage Range]"}
WAVEFORM_KEYWORDS = ("rising_waveform", "falling_waveform")

STATEMENTS = (
    "pyibis-ami 10.1.0 skips the V-t tables ([Rising Waveform], [Falling Waveform]), so no V-t value is in "
    "values_compared or values_missing. The V-t tables are compared with ecdtools 0.7.0 instead.",
    "[Source], [Notes] and [Disclaimer] text is skipped by the peer and not compared.",
    "pyibis-ami gives [typ] alone for 'typ NA NA' and puts typ in place of a single NA min or max. An NA of ours "
    "in a typ, min, max triple is compared with the peer's value in its place and agrees only if that value "
    "equals our typ. A number of ours where the peer gives typ alone is a mismatch. A min or max written out "
    "equal to typ cannot be told from an NA this way. The peer keeps an NA in an I-V table as NA, and it is "
    "compared as NA.",
    "[Ramp] columns are compared as dv / dt of ours, the ratio that the peer returns. The peer keeps an NA "
    "column of [Ramp] as NA, and it is compared as NA.",
    "A value of ours that the peer does not return counts as missing (the peer leaves out pins on POWER, GND "
    "and NC). A value that the peer returns and ours lacks is a mismatch.",
)


class WarningLog(logging.Handler):
    "Collects what pyibis-ami logs at WARNING or above."

    def __init__(self):
        super().__init__(level=logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


# COMPARISON

class Comparison(PeerComparison):
    def __init__(self):
        super().__init__()
        self.warnings = []

    def triple(self, place, ours, peer):
        if peer is not ABSENT and not isinstance(peer, list):
            peer = [peer]
        if ours is ABSENT or peer is ABSENT:
            for index, column in enumerate(COLUMNS):
                ours_value = ABSENT if ours is ABSENT else ours[index]
                peer_value = ABSENT if peer is ABSENT or index >= len(peer) else peer[index]
                self.value(f"{place} {column}", ours_value, peer_value)
            return
        if len(peer) not in (1, 3):
            self.mismatches.append(f"{place}: peer gives {len(peer)} columns {peer!r}, ours {ours!r}")
            return

        self.value(f"{place} typ", ours[0], peer[0])
        for index in (1, 2):
            column = f"{place} {COLUMNS[index]}"
            if len(peer) == 1:
                self.compared += 1
                if ours[index] is not None:
                    self.mismatches.append(f"{column}: ours {show(ours[index])}, peer NA (typ alone)")
            elif ours[index] is None:
                self.compared += 1
                if not agree(ours[0], peer[index]):
                    self.mismatches.append(
                        f"{column}: ours NA (typ {show(ours[0])}), peer {show(peer[index])} in place of typ")
            else:
                self.value(column, ours[index], peer[index])

    def present(self, place, ours, peer):
        "A name both parses hold is no value compared; one that only one holds is missing or extra."
        if ours and not peer:
            self.missing.append(f"{place}: ours, the peer did not return it")
        elif peer and not ours:
            self.mismatches.append(f"{place}: the peer's, ours has no such name")

    def extra(self, place, peer):
        if peer == SKIPPED:
            return
        self.mismatches.append(f"{place}: peer {peer!r}, ours has no such value")


# PEER AGAINST OURS

def compare_table(comparison, place, ours, peer):
    if peer is not ABSENT and not isinstance(peer, list):
        comparison.extra(place, peer)
        peer = ABSENT
    ours_rows = rows_of(ours)
    peer_rows = rows_of(peer)
    for row in range(max(len(ours_rows), len(peer_rows))):
        ours_row = ours_rows[row] if row < len(ours_rows) else [ABSENT] * 4
        peer_row = peer_rows[row] if row < len(peer_rows) else (ABSENT, [ABSENT] * 3)
        comparison.value(f"{place} row {row + 1} voltage", ours_row[0], peer_row[0])
        for index, column in enumerate(COLUMNS):
            peer_value = peer_row[1][index] if index < len(peer_row[1]) else ABSENT
            comparison.value(f"{place} row {row + 1} I({column})", ours_row[1 + index], peer_value)


def ramp_ratio(dv, dt, place):
    "Our dv / dt, NA where the column is NA; read_ramp has made sure that dv and dt are NA together."
    if dv is None:
        return None
    if dt == 0:
        raise OursError(f"{place}: dt is 0, so dv / dt has no value")
    return dv / dt


def compare_ramp(comparison, place, ours, peer):
    if ours is None:
        ours = ABSENT
    if ours is ABSENT and peer is ABSENT:
        return
    if peer is not ABSENT and not isinstance(peer, dict):
        comparison.extra(place, peer)
        peer = ABSENT
    peer_items = {} if peer is ABSENT else dict(peer)
    ramp = {} if ours is ABSENT else read_ramp(ours, place)

    for edge, label in RAMP_EDGES.items():
        ratios = [ABSENT] * 3
        if ours is not ABSENT:
            dv, dt = ramp[edge]
            ratios = [ramp_ratio(dv[index], dt[index], f"{place} {label} {column}")
                      for index, column in enumerate(COLUMNS)]
        peer_ratios = peer_items.pop(edge, ABSENT)
        for index, column in enumerate(COLUMNS):
            peer_value = ABSENT if peer_ratios is ABSENT or index >= len(peer_ratios) else peer_ratios[index]
            comparison.value(f"{place} {label} {column}", ratios[index], peer_value)

    ours_load = ABSENT if ours is ABSENT else ours["r_load"]
    comparison.value(f"{place} R_load", ours_load, peer_items.pop("load", ABSENT))
    for key, value in peer_items.items():
        comparison.extra(f"{place} {key}", value)


def compare_model(comparison, name, ours, peer):
    place = f"model {name}"
    comparison.present(f"{place} name", ours is not ABSENT, peer is not ABSENT)
    ours_values = {} if ours is ABSENT else ours
    peer_values = {} if peer is ABSENT else dict(peer._subDict)

    def take(key):
        return peer_values.pop(key, ABSENT)

    def mine(key):
        return ours_values.get(key, ABSENT)

    comparison.value(f"{place} Model_type", mine("model_type"), take("model_type"))
    comparison.value(f"{place} Polarity", mine("polarity"), take("polarity"))
    for key, label in (("vinl", "Vinl"), ("vinh", "Vinh")):
        peer_value = take(key)
        if isinstance(peer_value, list):
            for index, entry in enumerate(peer_value):
                comparison.value(f"{place} {label} {COLUMNS[index]}", mine(key), entry)
        else:
            comparison.value(f"{place} {label}", mine(key), peer_value)

    ours_c_comp = ABSENT if ours is ABSENT else read_triple(ours["c_comp"], f"{place} C_comp")
    comparison.triple(f"{place} C_comp", ours_c_comp, take("c_comp"))
    for key, label in RANGE_KEYWORDS.items():
        ours_range = ABSENT if ours is ABSENT else read_triple(ours[key], f"{place} {label}")
        comparison.triple(f"{place} {label}", ours_range, take(key))

    for key, label in IV_KEYWORDS.items():
        ours_table = ABSENT if ours is ABSENT else read_table(ours[key], f"{place} {label}")
        compare_table(comparison, f"{place} {label}", ours_table, take(key))

    compare_ramp(comparison, f"{place} [Ramp]", mine("ramp"), take("ramp"))

    for key in WAVEFORM_KEYWORDS:
        peer_value = take(key)
        if peer_value is not ABSENT:
            comparison.extra(f"{place} [{key}]", peer_value)
    for key, value in peer_values.items():
        comparison.extra(f"{place} {key}", value)


def compare_pins(comparison, place, ours_pins, peer_pins):
    kept = []
    for row, pin in enumerate(ours_pins, start=1):
        if pin["model"].upper() in OMITTED_PIN_MODELS:
            for column in ("name", "signal", "model"):
                comparison.value(f"{place} [Pin] row {row} {column}", pin[column], ABSENT,
                                 f"the peer leaves out pins on {pin['model']}")
        else:
            kept.append((row, pin))

    peer_rows = list(peer_pins.items())
    for index in range(max(len(kept), len(peer_rows))):
        row, pin = kept[index] if index < len(kept) else (None, None)
        peer_key, (peer_model, rlc) = peer_rows[index] if index < len(peer_rows) else (ABSENT, (ABSENT, {}))
        row_place = f"{place} [Pin] row {row}" if pin else f"{place} [Pin] peer row {index + 1}"
        ours_key = ABSENT if pin is None else f"{pin['name']}({pin['signal']})"
        comparison.value(f"{row_place} name(signal)", ours_key, peer_key)
        comparison.value(f"{row_place} model", ABSENT if pin is None else pin["model"], peer_model)
        for name, value in rlc.items():
            comparison.extra(f"{row_place} {name}", value)


def compare_component(comparison, ours, peer_components):
    name = ours["component"]
    remaining = dict(peer_components)
    peer = remaining.pop(name, ABSENT)
    place = f"component {name}"
    comparison.present(f"{place} name", True, peer is not ABSENT)
    peer_values = {} if peer is ABSENT else dict(peer._subDict)

    comparison.value(f"{place} [Manufacturer]", ours["manufacturer"], peer_values.pop("manufacturer", ABSENT))

    peer_package = peer_values.pop("package", ABSENT)
    peer_package = {} if peer_package is ABSENT else dict(peer_package)
    for index, label in enumerate(PACKAGE_NAMES):
        ours_triple = read_triple(ours["package"][index], f"{place} {label}")
        comparison.triple(f"{place} [Package] {label}", ours_triple, peer_package.pop(label.lower(), ABSENT))
    for key, value in peer_package.items():
        comparison.extra(f"{place} [Package] {key}", value)

    compare_pins(comparison, place, ours["pins"], peer_values.pop("pin", {}))
    for key, value in peer_values.items():
        comparison.extra(f"{place} {key}", value)
    for key in remaining:
        comparison.extra(f"component {key}", key)


def compare_file(ours, peer):
    comparison = Comparison()
    peer = dict(peer)

    ibis_ver = ours["ibis_ver"]
    try:
        ibis_ver = float(ibis_ver) if ibis_ver else ibis_ver
    except (TypeError, ValueError):
        pass
    comparison.value("[IBIS Ver]", ibis_ver, peer.pop("ibis_ver", ABSENT))
    comparison.value("[File Name]", ours["file_name"], peer.pop("file_name", ABSENT))
    comparison.value("[File Rev]", ours["file_rev"], peer.pop("file_rev", ABSENT))

    peer_components = peer.pop("components", {})
    if ours["component"] or peer_components:
        compare_component(comparison, ours, peer_components)

    peer_models = dict(peer.pop("models", {}))
    for model in ours["models"]:
        compare_model(comparison, model["name"], model, peer_models.pop(model["name"], ABSENT))
    for name, model in peer_models.items():
        compare_model(comparison, name, ABSENT, model)

    warnings = peer.pop("warnings", [])
    for key in ("model_selectors", "submodels"):
        for name, value in peer.pop(key, {}).items():
            comparison.extra(f"{key} {name}", value)
    for key, value in peer.items():
        comparison.extra(key, value)
    return comparison, warnings


# ONE FILE

def read_pyibis(text):
    log = WarningLog()
    logger = logging.getLogger("pyibisami")
    logger.addHandler(log)
    start = time.perf_counter()
    try:
        message, peer = parse_ibis_file(text)
    except Exception as error:
        message, peer = f"{type(error).__name__}: {error}", {}
    finally:
        logger.removeHandler(log)
    return message, peer, log.messages, time.perf_counter() - start


def check_pyibis(file, ours, peer, logged, seconds):
    lines = []
    try:
        comparison, warnings = compare_file(ours, peer)
    except OursError as error:
        return None, [f"{file}: our parse failed: {error}"]
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        return None, [f"{file}: comparison failed: {type(error).__name__}: {error}"]

    lines.append(f"{file}: {comparison.compared} compared, {len(comparison.missing)} missing, "
                 f"{len(comparison.mismatches)} mismatches, {len(logged)} peer warnings logged")
    lines.append(f"  peer parse took {seconds:.3f} s")
    lines.extend(f"  mismatch: {line}" for line in comparison.mismatches)
    lines.extend(f"  missing: {line}" for line in comparison.missing)
    for line in logged:
        if line not in warnings:
            warnings.append(line)
    comparison.warnings = warnings
    lines.extend(f"  peer warning: {line}" for line in warnings)
    vt_tables = sum(len(model["rising"]) + len(model["falling"]) for model in ours["models"])
    lines.append(f"  {vt_tables} V-t tables of ours not compared by pyibis-ami")
    if comparison.compared == 0:
        lines.append("  no value was compared")
    return comparison, lines


class EcdtoolsResult:
    def __init__(self):
        self.comparison = None
        self.planted = 0
        self.planted_missed = 0
        self.failed = False
        self.vt_file = False
        self.external_models = 0


def check_ecdtools(file, ours, folder):
    result = EcdtoolsResult()
    result.vt_file = ecdtools_peer.holds_vt_table(Path(file).read_text())
    try:
        result.external_models = sum(external_model(model) for model in ours["models"])
        peer, seconds = ecdtools_peer.read(file)
    except OursError as error:
        result.failed = True
        return result, [f"{file}: our parse failed: {error}"]
    except Exception as error:
        result.failed = True
        return result, [f"{file}: ecdtools parse failed: {type(error).__name__}: {' '.join(str(error).split())}"]

    try:
        comparison = ecdtools_peer.compare_file(ours, peer)
    except OursError as error:
        result.failed = True
        return result, [f"{file}: our parse failed: {error}"]
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        result.failed = True
        return result, [f"{file}: ecdtools comparison failed: {type(error).__name__}: {error}"]
    result.comparison = comparison

    lines = [f"{file}: ecdtools {comparison.compared} compared ({comparison.vt_compared} in V-t tables), "
             f"{len(comparison.missing)} missing, {len(comparison.mismatches)} mismatches"]
    lines.append(f"  ecdtools parse took {seconds:.3f} s")
    lines.extend(f"  ecdtools mismatch: {line}" for line in comparison.mismatches)
    lines.extend(f"  ecdtools missing: {line}" for line in comparison.missing)
    if comparison.compared == 0:
        lines.append("  ecdtools: no value was compared")
    if comparison.mismatches or comparison.compared == 0:
        result.failed = True

    if result.vt_file:
        made, missed, unplanted, planted_lines = ecdtools_peer.check_planted(file, ours, folder)
        result.planted = made
        result.planted_missed = missed
        lines.extend(planted_lines)
        if missed or unplanted:
            result.failed = True
    else:
        lines.append("  ecdtools: the file holds no V-t table, so no planted copy was made")
    lines.append(f"  {result.external_models} [External Model] blocks of ours not compared")
    return result, lines


def check_file(file, ours_path, plivet, folder):
    path = Path(file)
    if not path.is_file():
        return None, None, [f"{file}: missing file"]
    text = path.read_text()

    message, peer, logged, seconds = read_pyibis(text)
    try:
        ours = load_ours(path, ours_path, plivet)
    except OursError as error:
        lines = [] if message == "Success!" else [f"{file}: peer parse failed: {message}"]
        return None, None, lines + [f"{file}: our parse failed: {error}"]

    if message == "Success!":
        comparison, lines = check_pyibis(file, ours, peer, logged, seconds)
    else:
        comparison, lines = None, [f"{file}: peer parse failed: {message}"]
    ecdtools_result, ecdtools_lines = check_ecdtools(file, ours, folder)
    return comparison, ecdtools_result, lines + ecdtools_lines


# MAIN

def main():
    parser = argparse.ArgumentParser(
        description="Compare the peer parses of pyibis-ami and ecdtools with the parse of plivet.")
    parser.add_argument("--plivet", default=str(ROOT / "target" / "release" / "plivet"))
    parser.add_argument("--ours", action="append", help="JSON of our parse in place of plivet dump, once per FILE")
    parser.add_argument("files", nargs="+", metavar="FILE")
    arguments = parser.parse_args()
    if arguments.ours is not None and len(arguments.ours) != len(arguments.files):
        parser.error("--ours must be given once per FILE, or not at all")
    logging.getLogger("pyibisami").propagate = False

    compared = missing = mismatches = warnings = 0
    ecdtools = dict.fromkeys(("compared", "vt_compared", "missing", "mismatches", "planted", "planted_missed"), 0)
    external_models = 0
    vt_files = 0
    failed = False
    with tempfile.TemporaryDirectory(prefix="peer-planted-") as folder:
        for index, file in enumerate(arguments.files):
            ours_path = None if arguments.ours is None else arguments.ours[index]
            file_folder = Path(folder) / str(index)
            file_folder.mkdir()
            comparison, ecdtools_result, lines = check_file(file, ours_path, arguments.plivet, file_folder)
            print("\n".join(lines))
            if comparison is None:
                failed = True
            else:
                compared += comparison.compared
                missing += len(comparison.missing)
                mismatches += len(comparison.mismatches)
                warnings += len(comparison.warnings)
                if comparison.mismatches or comparison.compared == 0:
                    failed = True

            if ecdtools_result is None:
                continue
            failed = failed or ecdtools_result.failed
            external_models += ecdtools_result.external_models
            vt_files += ecdtools_result.vt_file
            ecdtools["planted"] += ecdtools_result.planted
            ecdtools["planted_missed"] += ecdtools_result.planted_missed
            if ecdtools_result.comparison is not None:
                ecdtools["compared"] += ecdtools_result.comparison.compared
                ecdtools["vt_compared"] += ecdtools_result.comparison.vt_compared
                ecdtools["missing"] += len(ecdtools_result.comparison.missing)
                ecdtools["mismatches"] += len(ecdtools_result.comparison.mismatches)

    if vt_files == 0:
        print("No file given holds a V-t table, so no planted copy was made and the V-t check did not run.")
        failed = True

    for statement in STATEMENTS + ecdtools_peer.STATEMENTS:
        print(statement)
    print(f"values_compared = {compared}")
    print(f"values_missing = {missing}")
    print(f"mismatches = {mismatches}")
    print(f"peer_warnings = {warnings}")
    print(f"ecdtools_values_compared = {ecdtools['compared']}")
    print(f"ecdtools_vt_values_compared = {ecdtools['vt_compared']}")
    print(f"ecdtools_values_missing = {ecdtools['missing']}")
    print(f"ecdtools_mismatches = {ecdtools['mismatches']}")
    print(f"ecdtools_planted = {ecdtools['planted']}")
    print(f"ecdtools_planted_missed = {ecdtools['planted_missed']}")
    print(f"external_model_blocks_not_compared = {external_models}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
