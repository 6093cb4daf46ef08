import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "peer" / "parse.py"
SAMPLE = ROOT / "tests" / "cases" / "peer" / "sample.ibs"
SAMPLE_JSON = ROOT / "tests" / "cases" / "peer" / "sample.json"
TWO_RISING = ROOT / "tests" / "cases" / "peer" / "two_rising.ibs"
TWO_RISING_JSON = ROOT / "tests" / "cases" / "peer" / "two_rising.json"
EXTERNAL = ROOT / "tests" / "cases" / "peer" / "ext_sample.ibs"
EXTERNAL_JSON = ROOT / "tests" / "cases" / "peer" / "ext_sample.json"
TYP_ONLY = ROOT / "tests" / "cases" / "ibis" / "typ_only.ibs"
TYP_ONLY_JSON = ROOT / "tests" / "cases" / "peer" / "typ_only.json"
SETUP = ROOT / "tests" / "peer" / "setup.sh"
PYIBIS_FIGURES = ["values_compared", "values_missing", "mismatches", "peer_warnings"]
ECDTOOLS_FIGURES = [
    "ecdtools_values_compared", "ecdtools_vt_values_compared", "ecdtools_values_missing", "ecdtools_mismatches",
    "ecdtools_planted", "ecdtools_planted_missed", "external_model_blocks_not_compared",
]
RISING_ROW = "2.000000000e-10   1.000000000e0     8.000000000e-1    1.200000000e0\n"
TEMPERATURE_LINE = "[Temperature Range] 2.500000000e1     1.250000000e2     -4.000000000e1\n"
FIXTURE_MIN_LINE = "V_fixture_min = 0.000000000e0\n"
NOTES_LINE = "                    A second line of notes.\n"
CURRENT_ROW = "1.650000000e0     3.500000000e-3    NA                4.400000000e-3\n"
COLUMNS = ("typ", "min", "max")
RAMP_MIN = "1.000000000e0/2.300000000e-10      "  # the min cell of dV/dt_r, padded to its column
RAMP_NA = "NA                                  "


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, check=False, cwd=ROOT)


def totals(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE)}


class PeerParseTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def write_plivet(self, body):
        path = self.write("plivet", f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
        return path

    def write_json(self, name, ours):
        return self.write(name, json.dumps(ours))

    def sample_with_ramp_na(self):
        "The sample with the min column of dV/dt_r written NA."
        text = SAMPLE.read_text()
        self.assertEqual(text.count(RAMP_MIN), 1)
        return self.write("ramp_na.ibs", text.replace(RAMP_MIN, RAMP_NA))

    def ours_with_ramp_na(self, keys=("dv", "dt")):
        "Our sample parse with the min column of dV/dt_r NA in the named keys, as the dump gives it."
        ours = json.loads(SAMPLE_JSON.read_text())
        edge = ours["models"][0]["ramp"]["rising"]
        for key in ("dv", "dt"):
            values = edge[key]
            if isinstance(values, dict):
                values = [values[column] for column in COLUMNS]
            if key in keys:
                values[1] = None
            edge[key] = dict(zip(COLUMNS, values))
        return self.write_json("ramp_na.json", ours)

    def rising_blocks(self, text):
        first = text.index("[Rising Waveform]")
        second = text.index("[Rising Waveform]", first + 1)
        end = text.index("[Falling Waveform]", second)
        return first, second, end

    def test_sample_passes(self):
        result = run("--ours", SAMPLE_JSON, SAMPLE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = totals(result.stdout)
        self.assertEqual(list(counts), PYIBIS_FIGURES + ECDTOOLS_FIGURES)
        self.assertGreater(counts["values_compared"], 0)
        self.assertEqual(counts["values_missing"], 0)
        self.assertEqual(counts["mismatches"], 0)
        self.assertEqual(counts["peer_warnings"], 0)
        self.assertIn(f"{SAMPLE}: {counts['values_compared']} compared, 0 missing, 0 mismatches", result.stdout)

        # two V-t tables of 3 rows: R_fixture, three V_fixture values and 12 cells each
        self.assertEqual(counts["ecdtools_vt_values_compared"], 32)
        self.assertEqual(counts["ecdtools_values_compared"], 178)
        self.assertEqual(counts["ecdtools_values_missing"], 0)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_planted"], 2)
        self.assertEqual(counts["ecdtools_planted_missed"], 0)
        self.assertEqual(counts["external_model_blocks_not_compared"], 0)
        self.assertIn(f"{SAMPLE}: ecdtools 178 compared (32 in V-t tables), 0 missing, 0 mismatches", result.stdout)

    def test_bracketed_notes_line_fails(self):
        text = SAMPLE.read_text()
        self.assertIn(NOTES_LINE, text)
        notes = text.replace(NOTES_LINE, "                    [Ramp] rates are into 50 ohm to ground.\n")

        result = run("--ours", SAMPLE_JSON, self.write("notes.ibs", notes))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("peer parse failed", result.stdout)

    def test_changed_current_fails(self):
        text = SAMPLE.read_text()
        self.assertIn(CURRENT_ROW, text)
        changed = text.replace(CURRENT_ROW, CURRENT_ROW.replace("3.500000000e-3", "3.535000000e-3"))

        result = run("--ours", SAMPLE_JSON, self.write("changed.ibs", changed))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(totals(result.stdout)["mismatches"], 1)
        self.assertIn("model sample_out [Pulldown] row 3 I(typ): ours 0.0035, peer 0.003535", result.stdout)
        self.assertEqual(totals(result.stdout)["ecdtools_mismatches"], 1)
        self.assertIn("ecdtools mismatch: model sample_out [Pulldown] row 3 I(typ): ours 0.0035, ecdtools 0.003535",
                      result.stdout)

    def test_peer_warning_is_counted(self):
        text = SAMPLE.read_text()
        without = re.sub(r"^Vinl = .*\n", "", text, flags=re.MULTILINE)
        self.assertNotEqual(without, text)
        ours = json.loads(SAMPLE_JSON.read_text())
        for model in ours["models"]:
            model["vinl"] = None

        result = run("--ours", self.write("ours.json", json.dumps(ours)), self.write("no_vinl.ibs", without))
        self.assertEqual(totals(result.stdout)["peer_warnings"], 1, result.stdout)
        self.assertIn("peer warning:", result.stdout)

    def test_missing_file_fails(self):
        result = run("--ours", SAMPLE_JSON, self.folder / "absent.ibs")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing file", result.stdout)

    def test_zero_values_compared_fails(self):
        empty = {"typ": None, "min": None, "max": None}
        ours = dict(json.loads(SAMPLE_JSON.read_text()), ibis_ver="", file_name="", file_rev="", component="",
                    manufacturer="", package=[empty, empty, empty], pins=[], models=[])
        text = "[Source]            Text alone, which the peer skips.\n[End]\n"

        result = run("--ours", self.write("empty.json", json.dumps(ours)), self.write("empty.ibs", text))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("peer parse failed", result.stdout)
        self.assertNotIn("our parse failed", result.stdout)
        self.assertIn("no value was compared", result.stdout)
        counts = totals(result.stdout)
        self.assertEqual({name: counts[name] for name in PYIBIS_FIGURES},
                         {"values_compared": 0, "values_missing": 0, "mismatches": 0, "peer_warnings": 0})

    def test_garbled_iv_table_fails_for_both_peers(self):
        ours = json.loads(SAMPLE_JSON.read_text())
        ours["models"][0]["pulldown"] = [1.65, 3.5e-3]

        result = run("--ours", self.write_json("garbled.json", ours), SAMPLE)
        self.assertNotEqual(result.returncode, 0)
        line = f"{SAMPLE}: our parse failed: model sample_out [Pulldown] has no voltage list and three current columns"
        self.assertEqual(result.stdout.splitlines().count(line), 2, result.stdout)

    def test_plivet_dump_is_read(self):
        plivet = self.write_plivet(f'[ "$1" = dump ] || exit 2\ncat "{SAMPLE_JSON}"')
        result = run("--plivet", plivet, SAMPLE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(totals(result.stdout)["mismatches"], 0)

    def test_failing_plivet_fails(self):
        plivet = self.write_plivet("echo 'no such command' >&2\nexit 1")
        result = run("--plivet", plivet, SAMPLE)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("our parse failed", result.stdout)


    # RAMP NA

    def test_ramp_na_on_both_sides_agrees(self):
        result = run("--ours", self.ours_with_ramp_na(), self.sample_with_ramp_na())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = totals(result.stdout)
        self.assertEqual((counts["mismatches"], counts["values_missing"]), (0, 0))
        self.assertEqual((counts["ecdtools_mismatches"], counts["ecdtools_values_missing"]), (0, 0))
        self.assertEqual(counts["ecdtools_values_compared"], 178, "NA is compared as NA")

    def test_ramp_na_in_ours_alone_is_a_mismatch(self):
        result = run("--ours", self.ours_with_ramp_na(), SAMPLE)
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual((counts["mismatches"], counts["ecdtools_mismatches"]), (1, 2), result.stdout)
        self.assertIn("mismatch: model sample_out [Ramp] dV/dt_r min: ours NA, peer 4347826086.95", result.stdout)
        self.assertIn("ecdtools mismatch: model sample_out [Ramp] dV/dt_r min dt: ours NA, ecdtools 2.3e-10",
                      result.stdout)

    def test_ramp_na_in_the_file_alone_is_a_mismatch(self):
        result = run("--ours", SAMPLE_JSON, self.sample_with_ramp_na())
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual((counts["mismatches"], counts["ecdtools_mismatches"]), (1, 2), result.stdout)
        self.assertIn("mismatch: model sample_out [Ramp] dV/dt_r min: ours 4347826086.95", result.stdout)
        self.assertIn("ecdtools mismatch: model sample_out [Ramp] dV/dt_r min dv: ours 1.0, ecdtools NA", result.stdout)

    def test_ramp_na_in_dv_alone_fails_our_parse(self):
        for keys, shown in ((("dv",), "dv NA and dt 2.3e-10"), (("dt",), "dv 1.0 and dt NA")):
            result = run("--ours", self.ours_with_ramp_na(keys), SAMPLE)
            self.assertNotEqual(result.returncode, 0)
            line = f"{SAMPLE}: our parse failed: model sample_out [Ramp] dV/dt_r min: {shown}"
            self.assertEqual(sum(found.startswith(line) for found in result.stdout.splitlines()), 2, result.stdout)

    def test_zero_ramp_time_fails_our_parse(self):
        ours = json.loads(SAMPLE_JSON.read_text())
        ours["models"][0]["ramp"]["falling"]["dt"] = {"typ": 0.0, "min": 3.1e-10, "max": 1e-10}

        result = run("--ours", self.write_json("zero.json", ours), SAMPLE)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("our parse failed: model sample_out [Ramp] dV/dt_f typ: dt is 0, so dv / dt has no value",
                      result.stdout)

    def test_typ_only_file_passes(self):
        result = run("--ours", SAMPLE_JSON, "--ours", TYP_ONLY_JSON, SAMPLE, TYP_ONLY)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = totals(result.stdout)
        self.assertEqual((counts["mismatches"], counts["ecdtools_mismatches"]), (0, 0))
        self.assertIn(f"{TYP_ONLY}: 445 compared, 6 missing, 0 mismatches", result.stdout)
        self.assertIn(f"{TYP_ONLY}: ecdtools 460 compared (0 in V-t tables), 0 missing, 0 mismatches", result.stdout)

    # ECDTOOLS

    def test_planted_vt_value_fails(self):
        text = SAMPLE.read_text()
        self.assertEqual(text.count(RISING_ROW), 1)
        changed = text.replace(RISING_ROW, RISING_ROW.replace("1.000000000e0", "1.000001000e0"))

        result = run("--ours", SAMPLE_JSON, self.write("changed.ibs", changed))
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual(counts["mismatches"], 0)
        self.assertEqual(counts["ecdtools_mismatches"], 1)
        self.assertIn("ecdtools mismatch: model sample_out [Rising Waveform] 1 row 2 V(typ): ours 1.0, ecdtools 1.000001",
                      result.stdout)

    def test_extra_vt_row_is_a_mismatch(self):
        text = SAMPLE.read_text()
        row = "1.000000000e-9    1.650000000e0     1.500000000e0     1.800000000e0\n"
        self.assertEqual(text.count(row), 1)
        longer = text.replace(row, row + "2.000000000e-9    1.650000000e0     1.500000000e0     1.800000000e0\n", 1)

        result = run("--ours", SAMPLE_JSON, self.write("longer.ibs", longer))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(totals(result.stdout)["ecdtools_mismatches"], 4)
        self.assertIn("ecdtools mismatch: model sample_out [Rising Waveform] 1 row 4 time: ecdtools 2e-09, "
                      "ours has no such value", result.stdout)

    def test_fixture_value_the_file_leaves_out_is_missing(self):
        text = SAMPLE.read_text()
        without = text.replace(FIXTURE_MIN_LINE, "", 1)
        self.assertNotEqual(without, text)

        result = run("--ours", SAMPLE_JSON, self.write("no_fixture_min.ibs", without))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(totals(result.stdout)["ecdtools_values_missing"], 1)
        self.assertIn("ecdtools missing: model sample_out [Rising Waveform] 1 V_fixture_min: ours 0.0, "
                      "ecdtools did not return it", result.stdout)

    def test_two_rising_sample_passes(self):
        result = run("--ours", TWO_RISING_JSON, TWO_RISING)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = totals(result.stdout)
        self.assertEqual(counts["ecdtools_vt_values_compared"], 48)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_planted"], 2)
        self.assertEqual(counts["ecdtools_planted_missed"], 0)
        self.assertIn("planted swap (the first two [Rising Waveform] blocks of [Model] 1 exchanged)", result.stdout)

    def test_swapped_rising_waveforms_fail(self):
        text = TWO_RISING.read_text()
        first, second, end = self.rising_blocks(text)
        swapped = text[:first] + text[second:end] + text[first:second] + text[end:]

        result = run("--ours", TWO_RISING_JSON, self.write("swapped.ibs", swapped))
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual(counts["mismatches"], 0)
        self.assertGreater(counts["ecdtools_mismatches"], 0)
        self.assertIn("ecdtools mismatch: model sample_out [Rising Waveform] 1 V_fixture: ours 0.0, ecdtools 3.3",
                      result.stdout)

    def test_swapped_rising_and_falling_tables_fail(self):
        text = SAMPLE.read_text()
        rising = text.index("[Rising Waveform]\n") + len("[Rising Waveform]\n")
        falling = text.index("[Falling Waveform]\n")
        falling_body = falling + len("[Falling Waveform]\n")
        end = text.index("[Model]", falling)
        swapped = text[:rising] + text[falling_body:end] + "[Falling Waveform]\n" + text[rising:falling] + text[end:]
        self.assertEqual(len(swapped), len(text))

        result = run("--ours", SAMPLE_JSON, self.write("swapped.ibs", swapped))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ecdtools mismatch: model sample_out [Rising Waveform] 1 row 1 V(typ): ours 0.0, ecdtools 1.65",
                      result.stdout)

    def test_swap_that_changes_nothing_is_a_missed_plant(self):
        text = TWO_RISING.read_text()
        first, second, end = self.rising_blocks(text)
        twice = text[:second] + text[first:second] + text[end:]
        ours = json.loads(TWO_RISING_JSON.read_text())
        model = ours["models"][0]
        model["rising"] = [model["rising"][0], model["rising"][0]]

        result = run("--ours", self.write_json("twice.json", ours), self.write("twice.ibs", twice))
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_planted"], 2)
        self.assertEqual(counts["ecdtools_planted_missed"], 1)
        self.assertIn("planted swap (the first two [Rising Waveform] blocks of [Model] 1 exchanged): MISSED",
                      result.stdout)

    def test_value_the_precision_cannot_change_fails(self):
        text = SAMPLE.read_text()
        coarse = text.replace(RISING_ROW, "2.000000000e-10   1.0               8.000000000e-1    1.200000000e0\n")
        self.assertNotEqual(coarse, text)

        result = run("--ours", SAMPLE_JSON, self.write("coarse.ibs", coarse))
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_planted"], 1)
        self.assertIn("planted value not made: 1.0 can't carry a change", result.stdout)

    def test_temperature_range_is_compared_by_position(self):
        text = SAMPLE.read_text()
        self.assertEqual(text.count(TEMPERATURE_LINE), 2)
        ours = json.loads(SAMPLE_JSON.read_text())
        self.assertNotEqual(ours["models"][0]["temperature_range"]["min"], ours["models"][0]["temperature_range"]["max"])

        result = run("--ours", SAMPLE_JSON, SAMPLE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("[Temperature Range]", "".join(re.findall(r"ecdtools (?:mismatch|missing): .*", result.stdout)))

        swapped = text.replace(TEMPERATURE_LINE, "[Temperature Range] 2.500000000e1     -4.000000000e1     1.250000000e2\n", 1)
        result = run("--ours", SAMPLE_JSON, self.write("swapped.ibs", swapped))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(totals(result.stdout)["ecdtools_mismatches"], 2)
        self.assertIn("ecdtools mismatch: model sample_out [Temperature Range] min (ecdtools maximum): ours 125.0, "
                      "ecdtools -40.0", result.stdout)
        self.assertIn("ecdtools mismatch: model sample_out [Temperature Range] max (ecdtools minimum): ours -40.0, "
                      "ecdtools 125.0", result.stdout)

    def test_file_ecdtools_cannot_parse_fails(self):
        text = SAMPLE.read_text()
        signed = text.replace("C_comp              9.900000000e-14", "C_comp              +9.900000000e-14")
        self.assertNotEqual(signed, text)

        result = run("--ours", SAMPLE_JSON, self.write("signed.ibs", signed))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(totals(result.stdout)["mismatches"], 0)
        self.assertNotIn("peer parse failed", result.stdout)
        self.assertIn("ecdtools parse failed: Error: Expected a numerical string, but got +9.900000000e-14.",
                      result.stdout)

    def test_file_without_vt_tables_alone_fails(self):
        result = run("--ours", EXTERNAL_JSON, EXTERNAL)
        self.assertNotEqual(result.returncode, 0)
        counts = totals(result.stdout)
        self.assertEqual(counts["mismatches"], 0)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_planted"], 0)
        self.assertIn("No file given holds a V-t table", result.stdout)

    # EXTERNAL MODEL

    def test_external_model_sample_passes(self):
        result = run("--ours", SAMPLE_JSON, "--ours", EXTERNAL_JSON, SAMPLE, EXTERNAL)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        counts = totals(result.stdout)
        self.assertEqual(counts["external_model_blocks_not_compared"], 1)
        self.assertEqual(counts["mismatches"], 0)
        self.assertEqual(counts["values_missing"], 0)
        self.assertEqual(counts["ecdtools_mismatches"], 0)
        self.assertEqual(counts["ecdtools_values_missing"], 0)
        self.assertIn("The [External Model] block has no peer reading", result.stdout)
        self.assertIn(f"  1 [External Model] blocks of ours not compared", result.stdout)

    def test_external_model_absent_null_or_object_passes(self):
        ours = json.loads(SAMPLE_JSON.read_text())
        for model in ours["models"]:
            model.pop("external_model", None)
        absent = self.write_json("absent.json", ours)
        for model in ours["models"]:
            model["external_model"] = None
        null = self.write_json("null.json", ours)
        derived = json.loads(SAMPLE_JSON.read_text())
        derived["ibis_ver"] = "5.0"
        derived["models"][0].update(rising=[], falling=[], external_model={"language": "Verilog-A(MS)"})

        result = run("--ours", absent, "--ours", null, "--ours", self.write_json("derived.json", derived),
                     SAMPLE, SAMPLE, EXTERNAL)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(totals(result.stdout)["external_model_blocks_not_compared"], 1)

    def test_garbled_external_model_fails(self):
        ours = json.loads(SAMPLE_JSON.read_text())
        ours["models"][0]["external_model"] = "Verilog-A(MS)"

        result = run("--ours", self.write_json("garbled.json", ours), SAMPLE)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("our parse failed: model sample_out external_model is neither null nor an object", result.stdout)

    # SETUP

    def fake_venv(self, ecdtools_version):
        root = self.folder / "root"
        (root / "tests" / "peer").mkdir(parents=True)
        shutil.copy(SETUP, root / "tests" / "peer" / "setup.sh")
        (root / "tests" / "peer" / "requirements.txt").write_text("pyibis-ami==10.1.0\necdtools==0.7.0\n")
        python = root / "build" / "peer-venv" / "bin" / "python"
        python.parent.mkdir(parents=True)
        python.write_text(f"""#!/bin/sh
if [ "$1" = -m ]; then echo "$@" >> "{self.folder}/pip.log"; exit 0; fi
case "$3" in
    pyibis-ami) echo 10.1.0 ;;
    ecdtools) echo {ecdtools_version} ;;
esac
""")
        python.chmod(0o755)
        return root / "tests" / "peer" / "setup.sh"

    def test_setup_does_nothing_when_both_versions_are_in_place(self):
        setup = self.fake_venv("0.7.0")
        result = subprocess.run(["bash", str(setup)], capture_output=True, text=True, check=False)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertFalse((self.folder / "pip.log").exists())

    def test_setup_fails_on_a_wrong_version(self):
        setup = self.fake_venv("0.6.0")
        result = subprocess.run(["bash", str(setup)], capture_output=True, text=True, check=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue((self.folder / "pip.log").exists())
        self.assertIn("setup.sh: ecdtools 0.6.0 in", result.stderr)
        self.assertIn("expected 0.7.0", result.stderr)


if __name__ == "__main__":
    unittest.main()
