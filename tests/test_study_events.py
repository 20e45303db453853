import json
import shutil
from pathlib import Path

import pytest
from conftest import trawlib

from trawlib.characterize.config import Config
from trawlib.checks.sta_power import StaPowerError
from trawlib.liberty import parse_text
from trawlib.power.simulate import library_cells
from trawlib.study.chains import Chain, ChainError, Stage, read_chains
from trawlib.study.events import EventError, EventLibrary, event_sum
from trawlib.study.opensta import sta_energy, vcd_times
from trawlib.study.report import ReportError, read_measured, run, summary
from trawlib.study.vectors import Vectors, read_vectors

ROOT = Path(__file__).parent.parent
HAND = ROOT / "tests" / "cases" / "study" / "hand.lib"
LIBRARY = ROOT / "lib" / "trawlib_sg13g2_typ_1p20V_25C.lib"
STUDY = {"spacing_ns": 2.0, "ramp_ns": 0.1, "last_load_ff": 10.0, "vectors": 4, "chains": 2}
CONFIG = Config(Path("hand.toml"), {"name": "hand", "cells": ["xnor", "nand", "leaky"], "study": STUDY})

# xnor drives input A of nand; nand drives y, which carries 10 fF
CHAIN = Chain("hand", (Stage("xnor", None), Stage("nand", "A")))
# i0_A rises, then i1_B falls, then i0_B rises
VECTORS = Vectors("hand", {"i0_A": 0, "i0_B": 0, "i1_B": 1}, ["i0_A", "i1_B", "i0_B"])


@pytest.fixture(scope="module")
def hand():
    return EventLibrary(HAND), library_cells(HAND)


def test_hand_calculation(hand):
    library, cells = hand
    prediction = event_sum(library, CHAIN, VECTORS, cells, CONFIG)

    # primary inputs: 0.6 of a 0.1 ns ramp, 0.4 of the way along the slew index 0.02 .. 0.12 ns
    # toggle 1 at 2 ns: xnor A rises with B = 0, n0 falls into nand A's fall capacitance 0.004 pF
    # (0.3 of the load index 0.001 .. 0.011 pF); the group when !B, fall_power, in fJ
    xnor_a = 0.6 * 0.7 * 10 + 0.4 * 0.7 * 20 + 0.6 * 0.3 * 30 + 0.4 * 0.3 * 60
    n0_fall_slew = 0.6 * 0.7 * 0.05 + 0.4 * 0.7 * 0.09 + 0.6 * 0.3 * 0.15 + 0.4 * 0.3 * 0.25
    # nand A falls with B = 1 at that slew, y rises into 10 fF (0.9 of the load index); group when B
    t = (n0_fall_slew - 0.02) / 0.1
    nand_a = (1 - t) * 0.1 * 40 + t * 0.1 * 60 + (1 - t) * 0.9 * 80 + t * 0.9 * 140
    y_rise = 0.010 * 1.2**2 * 1000
    # toggle 2 at 4 ns: nand B falls with A = 0, y stays; hidden group when !A, fall_power
    nand_b_hidden = 0.6 * 4 + 0.4 * 12
    # toggle 3 at 6 ns: xnor B rises with A = 1, n0 rises into nand A's rise capacitance 0.003 pF (0.2)
    xnor_b = 0.6 * 0.8 * 5 + 0.4 * 0.8 * 15 + 0.6 * 0.2 * 25 + 0.4 * 0.2 * 45
    n0_rise_slew = 0.6 * 0.8 * 0.04 + 0.4 * 0.8 * 0.10 + 0.6 * 0.2 * 0.14 + 0.4 * 0.2 * 0.30
    n0_rise = 0.003 * 1.2**2 * 1000
    # nand A rises with B = 0, y stays; hidden group when !B, rise_power at n0's new slew
    s = (n0_rise_slew - 0.02) / 0.1
    nand_a_hidden = (1 - s) * 7 + s * 17

    assert n0_fall_slew == pytest.approx(0.1032)
    assert n0_rise_slew == pytest.approx(0.092)
    rows = [event.row() for event in prediction.events]
    assert [(row["time_ns"], row["instance"], row["pin"], row["edge"], row["output"], row["group"],
             row["hidden_group"]) for row in rows] == [
        (2.0, "u0", "A", "rise", "fall", "!B", None),
        (2.0, "u1", "A", "fall", "rise", "B", None),
        (4.0, "u1", "B", "fall", "still", None, "!A"),
        (6.0, "u0", "B", "rise", "rise", "A", None),
        (6.0, "u1", "A", "rise", "still", None, "!B"),
    ]
    assert [row["state"] for row in rows] == [{"B": 0}, {"B": 1}, {"A": 0}, {"A": 1}, {"B": 0}]
    assert [row["slew"] for row in rows] == pytest.approx([0.06, n0_fall_slew, 0.06, 0.06, n0_rise_slew])
    assert rows[0]["load"] == pytest.approx(0.004)
    assert rows[1]["load"] == pytest.approx(0.010)
    assert rows[3]["load"] == pytest.approx(0.003)
    assert [row["energy_fj"] for row in rows] == pytest.approx(
        [xnor_a, nand_a + y_rise, nand_b_hidden, xnor_b + n0_rise, nand_a_hidden])

    assert prediction.kinds["xnor"]["internal"] == pytest.approx(xnor_a + xnor_b)
    assert prediction.kinds["xnor"]["switching"] == pytest.approx(n0_rise)
    assert prediction.kinds["nand"]["internal"] == pytest.approx(nand_a)
    assert prediction.kinds["nand"]["hidden"] == pytest.approx(nand_b_hidden + nand_a_hidden)
    assert prediction.kinds["nand"]["switching"] == pytest.approx(y_rise)
    assert prediction.total["leakage"] == 0
    assert not prediction.leakage_in_library
    expected = xnor_a + nand_a + y_rise + nand_b_hidden + xnor_b + n0_rise + nand_a_hidden
    assert prediction.energy_fj == pytest.approx(expected)
    assert prediction.vector(["leaky", "xnor", "nand"]) == pytest.approx(
        [0.0, xnor_a + xnor_b + n0_rise, nand_a + y_rise + nand_b_hidden + nand_a_hidden])
    assert prediction.duration_ns == 8.0


def test_leakage_of_each_state(hand):
    library, cells = hand
    chain = Chain("leak", (Stage("leaky", None),))
    prediction = event_sum(library, chain, Vectors("leak", {"i0_A": 0}, ["i0_A", "i0_A"]), cells, CONFIG)
    # A low 2 nW, high 5 nW, low 2 nW, each for 2 ns; 1 nW for 1 ns is 1e-3 fJ
    assert prediction.kinds["leaky"]["leakage"] == pytest.approx((2 + 5 + 2) * 2 * 1e-3)
    assert prediction.leakage_in_library


def test_event_without_a_table_fails(hand):
    library, cells = hand
    chain = Chain("gap", (Stage("xnor", None), Stage("nand_gap", "A")))
    with pytest.raises(EventError, match=r"cell nand_gap pin B fall with A=0: .*no hidden power group"):
        event_sum(library, chain, VECTORS, cells, CONFIG)


def _edited(old, new):
    text = HAND.read_text()
    assert text.count(old) == 1
    library = parse_text(text.replace(old, new), filename="hand (edited)")
    return EventLibrary(library), library_cells(library)


def test_output_event_without_a_group_fails():
    # B when A made never to hold: the third toggle finds no output table
    library, cells = _edited(
        'when : "A";\n        rise_power (energy_2x2) { values ("0.005, 0.025"',
        'when : "A&!A";\n        rise_power (energy_2x2) { values ("0.005, 0.025"')
    with pytest.raises(EventError, match="cell xnor pin B rise with A=1: no output power group"):
        event_sum(library, CHAIN, VECTORS, cells, CONFIG)


def test_two_groups_that_hold_fail():
    # A when B turned into a second group of A when !B
    library, cells = _edited(
        'when : "B";\n        rise_power (energy_2x2) { values ("0.5, 0.6"',
        'when : "!B";\n        rise_power (energy_2x2) { values ("0.5, 0.6"')
    with pytest.raises(EventError, match=r"cell xnor pin A rise with B=0: 2 output power groups hold"):
        event_sum(library, CHAIN, VECTORS, cells, CONFIG)


def test_spacing_must_be_whole_picoseconds():
    assert vcd_times(3, 2.0) == [0, 2000, 4000, 6000]
    with pytest.raises(StaPowerError, match="not a whole number of ps"):
        vcd_times(3, 2.0005)


def test_cell_not_in_library(hand):
    library, cells = hand
    chain = Chain("absent", (Stage("xnor", None), Stage("absent_cell", "A")))
    with pytest.raises(ChainError, match="absent_cell is not in"):
        event_sum(library, chain, VECTORS, cells, CONFIG)


def test_parts_add_up_on_the_committed_chains():
    cells = library_cells(LIBRARY)
    chains = read_chains(ROOT / "study" / "sg13g2_typ" / "chains.txt", cells)[:12]
    vectors = read_vectors(ROOT / "study" / "sg13g2_typ" / "vectors.txt", chains, cells, 24)
    library = EventLibrary(LIBRARY)
    config = Config(Path("typ.toml"), {"study": {**STUDY, "vectors": 24}})
    for chain in chains:
        prediction = event_sum(library, chain, vectors[chain.name], cells, config)
        kinds = sorted({stage.cell for stage in chain.stages})
        assert sum(prediction.vector(kinds)) == pytest.approx(prediction.energy_fj, rel=1e-12)
        assert sum(event.energy_fj for event in prediction.events) + prediction.total["leakage"] == pytest.approx(
            prediction.energy_fj, rel=1e-12)
        # 58 pW (inv_1) to 638 pW (buf_8) a cell over 48 ns
        assert prediction.leakage_in_library
        assert 0.002 * len(chain.stages) < prediction.total["leakage"] < 0.04 * len(chain.stages)


def test_opensta_switching_of_the_hand_chain(hand, tmp_path):
    _, cells = hand
    found = sta_energy(HAND, CHAIN, VECTORS, cells, CONFIG, tmp_path)
    # y toggles once with 10 fF, n0 twice with nand A's greater capacitance 0.004 pF, over 8 ns
    switching = 0.5 * 1.2**2 * (0.010 * 1 + 0.004 * 2) * 1000
    assert found.design["switching"] * 8e-9 / 1e-15 == pytest.approx(switching, rel=1e-4)
    assert found.energy_fj == pytest.approx(found.design["total"] * 8e-9 / 1e-15)
    assert found.annotated == 3 + 1 + 3 + 3


def test_summary_picks_the_greatest_magnitude_in_either_order():
    assert summary({"a": -7.0, "b": 3.0, "c": 1.0}) == (3.0, "a", -7.0)
    assert summary({"a": 1.0, "b": 3.0, "c": -7.0}) == (3.0, "c", -7.0)
    assert summary({"a": 2.0, "b": -1.0}) == (1.5, "a", 2.0)
    with pytest.raises(ReportError):
        summary({})


def measured(energies, failed=(), **settings):
    """A measured.json in the form trawlib study simulate writes."""
    cells = {"hand": ["xnor", "nand"], "second": ["nand", "xnor"], "third": ["xnor"]}
    return json.dumps({
        "command": "trawlib study simulate hand.toml",
        "study": {**STUDY, **settings},
        "chains": {name: {"cells": cells[name], "status": "ok", "energy_fj": value} for name, value in energies.items()},
        "failed": [{"chain": name, "reason": reason} for name, reason in failed],
    })


PAIR = [CHAIN, Chain("second", (Stage("nand", None), Stage("xnor", "B")))]


def test_measured_energies(tmp_path):
    path = tmp_path / "measured.json"
    path.write_text(measured({"second": 20.0, "hand": 10.5}))
    assert read_measured(path, PAIR, STUDY) == ({"hand": 10.5, "second": 20.0}, "trawlib study simulate hand.toml")
    third = Chain("third", (Stage("xnor", None),))
    fourth = Chain("fourth", (Stage("xnor", None),))
    with pytest.raises(ReportError, match="chains not in .*: third, fourth"):
        read_measured(path, [*PAIR, third, fourth], STUDY)
    path.write_text(measured({"hand": 10.5}, failed=[("second", "timestep too small")]))
    with pytest.raises(ReportError, match=r"without a measured energy: second \(timestep too small\)"):
        read_measured(path, PAIR, STUDY)
    path.write_text(measured({"hand": 10.5, "second": None}))
    with pytest.raises(ReportError, match=r"second \(status ok, energy_fj None\)"):
        read_measured(path, PAIR, STUDY)
    path.write_text(measured({"hand": 10.5, "second": 20.0}, spacing_ns=2.5))
    with pytest.raises(ReportError, match="other settings of spacing_ns"):
        read_measured(path, PAIR, STUDY)
    swapped = [CHAIN, Chain("second", (Stage("xnor", None), Stage("nand", "A")))]
    path.write_text(measured({"hand": 10.5, "second": 20.0}))
    with pytest.raises(ReportError, match=r"second \(measured on cells \['nand', 'xnor'\]"):
        read_measured(path, swapped, STUDY)
    path.write_text('{"chains": {"hand": ')
    with pytest.raises(ReportError, match="not JSON"):
        read_measured(path, PAIR, STUDY)
    with pytest.raises(ReportError, match="no measured energies"):
        read_measured(tmp_path / "absent.json", PAIR, STUDY)


def test_report_of_two_chains(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "study" / "hand"
    folder.mkdir(parents=True)
    (folder / "chains.txt").write_text("hand xnor nand:A\nsecond nand xnor:B\n")
    (folder / "vectors.txt").write_text(
        "hand initial i0_A=0 i0_B=0 i1_B=1 toggles i0_A i1_B i0_B\n"
        "second initial i0_A=1 i0_B=0 i1_A=1 toggles i0_B i1_A i0_A\n")
    build = tmp_path / "build" / "study" / "hand"
    build.mkdir(parents=True)
    (build / "measured.json").write_text(measured({"hand": 150.0}))
    with pytest.raises(ReportError, match="chains not in .*: second"):
        run(CONFIG, 2, tmp_path / "out" / "chains.md", HAND, "trawlib study report hand.toml")
    (build / "measured.json").write_text(measured({"hand": 150.0, "second": 90.0}))
    for count in (0, 3):
        with pytest.raises(ReportError, match=f"--chains {count}: the list holds 2 chains"):
            run(CONFIG, count, tmp_path / "out" / "chains.md", HAND, "trawlib study report hand.toml")
    rows = run(CONFIG, 2, tmp_path / "out" / "chains.md", HAND, "trawlib study report hand.toml")
    hand_library, cells = EventLibrary(HAND), library_cells(HAND)
    expected = event_sum(hand_library, CHAIN, VECTORS, cells, CONFIG).energy_fj
    assert rows[0].predicted == pytest.approx(expected)
    assert rows[0].predicted_pct == pytest.approx((expected - 150.0) / 150.0 * 100)
    text = (tmp_path / "out" / "chains.md").read_text()
    assert "| event sum |" in text and "| OpenSTA |" in text and "not part of it" in text
    assert "made by `trawlib study simulate hand.toml`" in text
    assert (tmp_path / "out" / "chains.png").stat().st_size > 0
    vectors = json.loads((build / "vectors.json").read_text())
    assert vectors["cells"] == ["xnor", "nand", "leaky"]
    assert sum(vectors["chains"]["hand"]["vector_fj"]) == pytest.approx(expected)


def test_report_command_without_measured_energies(tmp_path):
    shutil.copytree(ROOT / "study" / "sg13g2_typ", tmp_path / "study" / "sg13g2_typ")
    result = trawlib("study", "report", ROOT / "configs" / "sg13g2_typ.toml", "--ci", "--library", LIBRARY,
                     "--report", tmp_path / "chains.md", cwd=tmp_path)
    assert result.returncode == 1
    assert "build/study/sg13g2_typ/measured.json: no measured energies" in result.stderr
    assert not (tmp_path / "chains.md").exists()


# the late input charge: an input group without when, charged to the driver of the pin's net

def with_late_groups(text):
    """The hand library with a late group on nand A (rise 0.005 to 0.015 pJ) and on xnor A (0.5 pJ)."""
    late_nand = ('      internal_power () {\n        related_pg_pin : VDD;\n'
                 '        rise_power (energy_2) { values ("0.005, 0.015"); }\n'
                 '        fall_power (energy_2) { values ("0, 0"); }\n      }\n')
    late_xnor = late_nand.replace('"0.005, 0.015"', '"0.5, 0.5"')
    nand_a = text.index("pin (A)", text.index("cell (nand)"))
    nand_a_end = text.index("\n    }\n", nand_a) + 1
    text = text[:nand_a_end] + late_nand + text[nand_a_end:]
    xnor_a = text.index("pin (A)", text.index("cell (xnor)"))
    xnor_a_end = text.index("\n    }\n", xnor_a) + 1
    return text[:xnor_a_end] + late_xnor + text[xnor_a_end:]


def test_the_late_charge_goes_with_the_rising_net_of_its_driver(tmp_path):
    path = tmp_path / "late.lib"
    path.write_text(with_late_groups(HAND.read_text()))
    cells = library_cells(path)
    plain = event_sum(EventLibrary(HAND), CHAIN, VECTORS, library_cells(HAND), CONFIG)
    late = event_sum(EventLibrary(path), CHAIN, VECTORS, cells, CONFIG)
    # toggle 3: n0 rises at 0.092 ns into nand A, whose late rise_power is 0.005 + 0.72 * 0.010 pJ
    n0_rise_slew = 0.092
    extra = (0.005 + (n0_rise_slew - 0.02) / 0.1 * 0.010) * 1000
    assert late.kinds["xnor"]["switching"] == pytest.approx(plain.kinds["xnor"]["switching"] + extra)
    # n0's fall carries the zero fall_power; the receivers' own parts and xnor A on a primary input add nothing
    assert late.kinds["nand"] == pytest.approx(plain.kinds["nand"])
    for part in ("internal", "hidden", "leakage"):
        assert late.kinds["xnor"][part] == pytest.approx(plain.kinds["xnor"][part])
    assert late.total["total"] == pytest.approx(plain.total["total"] + extra)


def with_moving_late_group(text):
    """The late groups of with_late_groups and one more on nand A, 0.1 pJ when B, where A moves the output."""
    text = with_late_groups(text)
    group = ('      internal_power () {\n        when : "B";\n        related_pg_pin : VDD;\n'
             '        rise_power (energy_2) { values ("0.1, 0.1"); }\n'
             '        fall_power (energy_2) { values ("0, 0"); }\n      }\n')
    nand_a = text.index("pin (A)", text.index("cell (nand)"))
    end = text.index("\n    }\n", nand_a) + 1
    return text[:end] + group + text[end:]


def test_a_late_group_with_a_when_counts_only_where_the_receiver_moves(tmp_path):
    plain, moving = tmp_path / "late.lib", tmp_path / "moving.lib"
    plain.write_text(with_late_groups(HAND.read_text()))
    moving.write_text(with_moving_late_group(HAND.read_text()))

    def both(vectors):
        return [event_sum(EventLibrary(path), CHAIN, vectors, library_cells(path), CONFIG) for path in (plain, moving)]

    # the hand vectors raise n0 into nand A with B low, where the output stays
    before, after = both(VECTORS)
    assert after.total == pytest.approx(before.total)
    # with i1_B held high, raising xnor B lifts n0 into nand A with B high, and the nand's output falls
    before, after = both(Vectors("hand", {"i0_A": 0, "i0_B": 0, "i1_B": 1}, ["i0_A", "i0_B"]))
    assert after.kinds["xnor"]["switching"] == pytest.approx(before.kinds["xnor"]["switching"] + 100.0)
    assert after.kinds["nand"] == pytest.approx(before.kinds["nand"])
