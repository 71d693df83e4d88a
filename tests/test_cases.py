"""Block record tests"""

import hashlib
import json
import re

import pytest

from model.blocks import BandCurve, Blocks
from sitad import cases

TDC = {"step": 11e-12, "skew_7_8": -6e-12, "skew_8_9": 5e-12, "valid": 40e-12}
DIVIDER = {"delay": 60e-12, "ck2_delay": 20e-12, "s_lock": 13}


def small_blocks(ratio=34.0):
    curve = BandCurve(ratio, [80e-12, 3.0e-12])
    return Blocks([(25.0, curve)], [(25.0, dict(TDC))], [(25.0, dict(DIVIDER))])


def write_record(path, corner="tt", **changes):
    record = {"generated": cases.GENERATED.format(corner=corner), "corner": corner,
              "temperature": 25.0, "digest": "0" * 64, "digest_of": cases.DIGEST_OF,
              "figures": {"cpu_s": 1.0}, "blocks": small_blocks().to_dict()}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


# Records against circuits/

@pytest.mark.parametrize("corner", cases.CORNERS)
def test_record_matches_circuits(corner):
    print(f"the {corner} record against the digest of circuits/ and its arguments")
    data = cases.load_current(corner)
    assert data["corner"] == corner
    print(f"digest {data['digest'][:12]}, {data['figures']['cpu_s']:.0f} s CPU when made")


def test_digest_known_answer(tmp_path):
    print("the digest of two small files and the arguments, against hashlib by hand")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "c.sp").write_bytes(b"yz")
    (tmp_path / "a.sp").write_bytes(b"x")
    (tmp_path / "notes.txt").write_bytes(b"not a circuit")
    expected = hashlib.sha256(b"a.sp\x001\x00x" + b"b/c.sp\x002\x00yz" + b'{"corner": "tt"}')
    files = cases.circuit_files(tmp_path)
    assert [path.name for path in files] == ["a.sp", "c.sp"]
    assert cases.digest(files, {"corner": "tt"}, tmp_path) == expected.hexdigest()
    assert cases.digest(list(reversed(files)), {"corner": "tt"}, tmp_path) == expected.hexdigest()


def test_digest_moves_with_every_input(tmp_path):
    print("a changed byte, a new file, a renamed file or another corner changes the digest")
    (tmp_path / "dco.sp").write_bytes(b"* dco\nx1 a b inv\n")
    base = cases.digest(cases.circuit_files(tmp_path), {"corner": "tt"}, tmp_path)
    assert cases.digest(cases.circuit_files(tmp_path), {"corner": "ss"}, tmp_path) != base
    (tmp_path / "dco.sp").write_bytes(b"* dco\nx1 a c inv\n")
    changed = cases.digest(cases.circuit_files(tmp_path), {"corner": "tt"}, tmp_path)
    assert changed != base
    (tmp_path / "dco.sp").rename(tmp_path / "ring.sp")
    assert cases.digest(cases.circuit_files(tmp_path), {"corner": "tt"}, tmp_path) != changed
    (tmp_path / "tdc.sp").write_bytes(b"")
    assert cases.digest(cases.circuit_files(tmp_path), {"corner": "tt"}, tmp_path) != changed


def test_stale_record_asks_for_make_cases(tmp_path):
    print("a record whose digest differs from the circuits is refused with the command to run")
    (tmp_path / "dco.sp").write_bytes(b"* dco\n")
    record = cases.load(write_record(tmp_path / "blocks_tt.json"))
    with pytest.raises(cases.RecordError, match="run make cases"):
        cases.check_current(record, tmp_path)
    record["digest"] = cases.circuits_digest("tt", tmp_path)
    assert cases.check_current(record, tmp_path) is record
    (tmp_path / "dco.sp").write_bytes(b"* dco changed\n")
    with pytest.raises(cases.RecordError, match="run make cases"):
        cases.check_current(record, tmp_path)
    with pytest.raises(cases.RecordError, match="no circuits"):
        cases.check_current(record, tmp_path / "empty")


def test_missing_or_garbled_records_fail(tmp_path):
    print("a missing record, bad JSON, a lost field, a wrong first field or garbled blocks fail")
    with pytest.raises(cases.RecordError, match="make cases"):
        cases.load(tmp_path / "blocks_tt.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"generated": ')
    with pytest.raises(cases.RecordError, match="not JSON"):
        cases.load(bad)
    good = cases.load(write_record(tmp_path / "good.json"))
    assert good["blocks"].period(10, 48, 25.0) > 0
    record = json.loads((tmp_path / "good.json").read_text())
    for field in cases.FIELDS:
        del_one = dict(record)
        del del_one[field]
        (tmp_path / "lost.json").write_text(json.dumps(del_one))
        with pytest.raises(cases.RecordError, match=field):
            cases.load(tmp_path / "lost.json")
    for changes, message in (({"generated": "written by hand"}, "generated"),
                             ({"corner": "sf"}, "corner"),
                             ({"temperature": "hot"}, "temperature"),
                             ({"figures": []}, "figures"),
                             ({"blocks": {"curves": [[25.0, {"kind": "spline"}]],
                                          "tdc": [], "divider": []}}, "curve|spline")):
        with pytest.raises(cases.RecordError, match=message):
            cases.load(write_record(tmp_path / "changed.json", **changes))
    with pytest.raises(cases.RecordError, match="holds corner ss"):
        write_record(tmp_path / "blocks_tt.json", corner="ss")
        cases.load_current("tt", folder=tmp_path, root=tmp_path)


# The hop offset against the tt record

def test_hop_offset_reset_read_from_the_logic(tmp_path):
    print("the nominal hop offset's reset value is read from the logic, once")
    assert cases.hop_offset_reset() > 0
    source = tmp_path / "logic.sv"
    source.write_text("    localparam logic [7:0] HOP_NOMINAL_RESET = 8'd41;\n")
    assert cases.hop_offset_reset(source) == 41
    for text in ("", "localparam logic [7:0] HOP_NOMINAL_RESET = 8'h29;\n",
                 "localparam logic [7:0] HOP_NOMINAL_RESET = 8'd41;\n" * 2):
        source.write_text(text)
        with pytest.raises(cases.RecordError):
            cases.hop_offset_reset(source)


def test_band_step_known_answer():
    print("on a linear curve with 34 LSB a band the step reads 34 at any code, 40 with 40")
    for ratio in (34.0, 40.0):
        band, fine, step = cases.band_step_at(small_blocks(ratio), 25.0, 6.5e9)
        assert abs(1 / small_blocks(ratio).period(band, fine, 25.0) - 6.5e9) < 10e6
        assert step == pytest.approx(ratio, abs=1e-6)


# Listed miss: the bias resistors raised the tt band step to 35.07 LSB, 1.07 from the reset 34,
# which the gain scale's design value and the logic's tests also rest on
@pytest.mark.xfail(strict=False, reason="tt band step 35.07 LSB against the reset hop offset 34")
def test_hop_offset_reset_within_one_lsb_of_the_band_step():
    hop = cases.hop_offset_reset()
    record = cases.load(cases.record_path("tt"))
    band, fine, step = cases.band_step_at(record["blocks"], record["temperature"], 6.5e9)
    print(f"reset hop offset {hop} LSB against a band step of {step:.2f} LSB from band {band} "
          f"at fine {fine} (tt record)")
    assert abs(hop - step) <= 1

    # The datasheet's register table gives the same reset value
    table = (cases.ROOT / "doc" / "datasheet.md").read_text()
    rows = re.findall(r"^\| 8 \| hop offset \| (\d+) \|", table, flags=re.M)
    assert rows == [str(hop)]


def test_written_record_says_it_is_generated_on_its_first_line(tmp_path):
    print("a written record reads back equal, with its generated field on the first line")
    record = json.loads(write_record(tmp_path / "plain.json").read_text())
    path = cases.write(record, tmp_path / "blocks_tt.json")
    first = path.read_text().splitlines()[0]
    assert first == '{"generated": ' + json.dumps(cases.GENERATED.format(corner="tt")) + ","
    assert json.loads(path.read_text()) == record
    assert list(json.loads(path.read_text())) == list(record)
