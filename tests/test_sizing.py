import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import procedure  # noqa: E402
import size_qbpf  # noqa: E402
from procedure import pair_cubic  # noqa: E402
from tables import (CORNERS, PROCEDURE_RECORD_COLUMNS, TABLE_COLUMNS, DeviceTable, SizingError,  # noqa: E402
                    load_tables, read_inductor, read_procedure_record, read_wire_loads, spice_number)

CASES = ROOT / "tests" / "cases"
TABLE_NAMES = {"tt": ("sg13_lv_nmos_tt_27c.csv", 27.0, 0.0),
               "ss_hot": ("sg13_lv_nmos_ss_85c.csv", 85.0, 0.05),
               "ss_cold": ("sg13_lv_nmos_ss_m40c.csv", -40.0, 0.05),
               "ff_cold": ("sg13_lv_nmos_ff_m40c.csv", -40.0, -0.05)}


def ekv_current(vgs, vds, vsb, length, celsius, shift, vt0=0.45):
    """Drain current per um of a long-channel EKV device: a smooth stand-in for the kit's tables."""
    ut = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
    n = 1.3
    vt = vt0 + shift - 1e-3 * (celsius - 27.0) + 0.3 * (math.sqrt(0.8 + vsb) - math.sqrt(0.8))
    mobility = 300e-6 * ((celsius + 273.15) / 300.15) ** -1.5
    specific = 2.0 * n * mobility / length * ut * ut

    def branch(v):
        return math.log1p(math.exp(v / (2.0 * n * ut))) ** 2

    return specific * (branch(vgs - vt) - branch(vgs - vt - n * vds)) * (1.0 + 0.1 / length * vds)


def write_ekv_table(path, celsius, shift, vt0=0.45):
    lines = [f"# EKV stand-in for sizing/gmid.sp's table, {celsius:g} C, written by tests/test_sizing.py",
             ",".join(TABLE_COLUMNS)]
    step = 1e-4
    for length in (0.13, 0.5, 1.0, 3.0):
        for vsb in (0.0, 0.4, 0.8):
            for vds in (0.0, 0.3, 0.6, 0.9, 1.2):
                for index in range(13):
                    vgs = 0.1 * index
                    current = ekv_current(vgs, vds, vsb, length, celsius, shift, vt0)
                    gm = (ekv_current(vgs + step, vds, vsb, length, celsius, shift, vt0)
                          - ekv_current(vgs - step, vds, vsb, length, celsius, shift, vt0)) / (2 * step)
                    gds = (ekv_current(vgs, vds + step, vsb, length, celsius, shift, vt0)
                           - ekv_current(vgs, vds - step, vsb, length, celsius, shift, vt0)) / (2 * step)
                    gm_id = gm / current if current > 1e-15 else 0.0
                    gm_gds = gm / gds if gds > 1e-15 else 0.0
                    caps = (0.6e-15 + 8e-15 * length, 0.7e-15, 0.35e-15, 0.45e-15)
                    values = (length, vsb, vds, round(vgs, 3), current, gm, gds, gm_id, gm_gds) + caps
                    lines.append(",".join(f"{value:.5g}" for value in values))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def ekv_tables():
    folder = CASES / "ekv_tables"
    folder.mkdir(parents=True, exist_ok=True)
    for name, celsius, shift in TABLE_NAMES.values():
        write_ekv_table(folder / name, celsius, shift)
    return folder


@pytest.fixture(scope="module")
def ekv_low_vt_tables():
    """The same stand-in 0.15 V lower in threshold: its DAC keeps its headroom, so a design is reachable."""
    folder = CASES / "ekv_low_vt_tables"
    folder.mkdir(parents=True, exist_ok=True)
    for name, celsius, shift in TABLE_NAMES.values():
        write_ekv_table(folder / name, celsius, shift, vt0=0.30)
    return folder


@pytest.fixture(scope="module")
def garbled_tables(ekv_tables):
    folders = {}
    for case, damage in (("garbled_text", "text"), ("garbled_short", "short")):
        folder = CASES / case
        folder.mkdir(parents=True, exist_ok=True)
        # tt is read first and stays whole, so the message must name the damaged ss_hot table
        (folder / TABLE_NAMES["tt"][0]).write_text((ekv_tables / TABLE_NAMES["tt"][0]).read_text())
        lines = (ekv_tables / TABLE_NAMES["ss_hot"][0]).read_text().splitlines()
        if damage == "text":
            fields = lines[40].split(",")
            fields[5] = "nan?"
            lines[40] = ",".join(fields)
            lines = lines[:60]
        else:
            lines = lines[:30]
        (folder / TABLE_NAMES["ss_hot"][0]).write_text("\n".join(lines) + "\n")
        folders[case] = folder
    return folders


def test_missing_table_stops_and_names_it(tmp_path, capsys):
    assert size_qbpf.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    assert "missing table" in message and "sg13_lv_nmos_tt_27c.csv" in message
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case", ["garbled_text", "garbled_short"])
def test_garbled_table_stops_and_names_it(garbled_tables, tmp_path, case, capsys):
    assert size_qbpf.main(["--tables", str(garbled_tables[case]), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    assert "garbled table" in message and "sg13_lv_nmos_ss_85c.csv" in message
    assert "sg13_lv_nmos_tt_27c.csv" not in message


def test_frequency_beyond_the_parasitics_is_unreachable(ekv_tables, tmp_path, capsys):
    assert size_qbpf.main(["--tables", str(ekv_tables), "--out", str(tmp_path / "out"), "--f0", "6e9"]) == 2
    message = capsys.readouterr().err
    assert "target not reachable" in message and "C_par" in message


def test_q_below_q0_is_unreachable(ekv_tables, tmp_path, capsys):
    assert size_qbpf.main(["--tables", str(ekv_tables), "--out", str(tmp_path / "out"), "--q", "10"]) == 2
    message = capsys.readouterr().err
    assert "target not reachable" in message and "Q0" in message


def test_high_threshold_stand_in_misses_the_dac_headroom(ekv_tables, tmp_path, capsys):
    # at 0.45 V the stand-in's 3 um x 3 um mirror needs 0.75 V of nb, and the cascode above it
    # runs out of room under the pair's source at ss_cold, 1.14 V
    assert size_qbpf.main(["--tables", str(ekv_tables), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    assert "target not reachable" in message and "headroom" in message


def test_inductor_and_wire_loads_are_read_from_the_design():
    inductor = read_inductor(ROOT / "devices" / "ind5n_ct.sp", "devices/ind5n_ct.sp")
    assert inductor["ls"] == pytest.approx(5e-9, rel=1e-9)
    assert inductor["rs"] == pytest.approx(4.383, rel=1e-9)
    assert inductor["csub"] == pytest.approx(40e-15, rel=1e-9)
    assert inductor["rsub"] == pytest.approx(354.0, rel=1e-9)
    assert inductor["tc1"] == pytest.approx(3.8e-3, rel=1e-9)
    wires = read_wire_loads(ROOT / "ip" / "qbpf.sp", "ip/qbpf.sp")
    # inductor ports 15, gm_in 5 and buffer 5 fF to vss; the drawn blocks' loads are gone
    assert wires["tp"] == pytest.approx(25e-15, rel=1e-9)
    assert wires["tn"] == pytest.approx(25e-15, rel=1e-9)


def test_spice_numbers():
    assert spice_number("1.5625n") == pytest.approx(1.5625e-9)
    assert spice_number("177") == 177.0
    assert spice_number("2meg") == 2e6
    assert spice_number("3.8e-3") == pytest.approx(3.8e-3)
    with pytest.raises(SizingError):
        spice_number("ten")


# --- the transistors at the procedure's codes ----------------------------------------

RECORD_HEADER = "# generated by tests/test_sizing.py for the stand-in tables\n" + ",".join(PROCEDURE_RECORD_COLUMNS) + "\n"


def record_rows(codes, q_tran=25.0):
    """A record at the given codes: the transistors' Q q_tran, the relation's 29, other terms plain."""
    return "".join(f"{name},{fc},{qc},{q_tran:g},2442,29,500,14,1.1,0.52,2.5,1490,209,150\n"
                   for name, (fc, qc) in codes.items())


@pytest.fixture(scope="module")
def stand_in_codes(ekv_low_vt_tables):
    return {row["name"]: (row["bank"], row["code30"]) for row in size_qbpf.design(ekv_low_vt_tables).results["corners"]}


@pytest.fixture
def stand_in_record(stand_in_codes, tmp_path):
    path = tmp_path / "procedure_q.csv"
    path.write_text(RECORD_HEADER + record_rows(stand_in_codes))
    return path


def test_report_sets_the_transistors_beside_the_prediction(ekv_low_vt_tables, stand_in_record, tmp_path):
    size_qbpf.run(ekv_low_vt_tables, tmp_path / "out", record=stand_in_record)
    report = (tmp_path / "out" / "sizing.md").read_text()
    section = report.split("## Q at the procedure's codes on the transistors")[1].split("\n## ")[0]
    tt = [line for line in section.splitlines() if line.startswith("| tt |")][0]
    cells = [cell.strip() for cell in tt.split("|")]
    predicted = float(cells[4])
    assert cells[5] == "25.0"
    assert float(cells[6].rstrip("%")) == pytest.approx(100 * (predicted / 25.0 - 1), abs=0.3)
    assert cells[8] == f"{100 * (29 / 25.0 - 1):+.1f}%"


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing record"),
    ("no header", "generated"),
    ("text", "not a number"),
    ("corner", "no row for ss_hot"),
    ("codes", "make record-procedure_q"),
])
def test_missing_garbled_or_stale_record_stops(ekv_low_vt_tables, stand_in_codes, tmp_path, capsys, damage, message):
    path = tmp_path / "procedure_q.csv"
    rows = record_rows(stand_in_codes)
    if damage == "no header":
        path.write_text(RECORD_HEADER.split("\n", 1)[1] + rows)
    elif damage == "text":
        path.write_text(RECORD_HEADER + rows.replace(",25,", ",n/a,", 1))
    elif damage == "corner":
        path.write_text(RECORD_HEADER + "".join(line + "\n" for line in rows.splitlines() if not line.startswith("ss_hot")))
    elif damage == "codes":
        moved = dict(stand_in_codes, tt=(stand_in_codes["tt"][0], stand_in_codes["tt"][1] + 1))
        path.write_text(RECORD_HEADER + record_rows(moved))
    assert size_qbpf.main(["--tables", str(ekv_low_vt_tables), "--out", str(tmp_path / "out"), "--record", str(path)]) == 2
    assert message in capsys.readouterr().err


def test_committed_record_matches_the_columns():
    corners = ("tt", "ss_hot", "ss_cold", "ff_cold")
    record = read_procedure_record(ROOT / "docs" / "records" / "procedure_q.csv", corners)
    assert all(0 < record[name]["q_tran"] < 100 for name in corners)


def test_sizing_writes_deterministic_generated_netlists(ekv_low_vt_tables, stand_in_record, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    record = ["--record", str(stand_in_record)]
    assert size_qbpf.main(["--tables", str(ekv_low_vt_tables), "--out", str(first)] + record) == 0
    assert size_qbpf.main(["--tables", str(ekv_low_vt_tables), "--out", str(second)] + record) == 0
    for name in ("neg_gm.sp", "tail_dac.sp", "cap_bank.sp", "sizing.md"):
        text = (first / name).read_bytes()
        assert text == (second / name).read_bytes()
        assert b"generated by sizing/size_qbpf.py" in text.lower()
        assert str(ROOT).encode() not in text and str(tmp_path).encode() not in text
    netlists = {name: (first / name).read_text() for name in ("neg_gm.sp", "tail_dac.sp", "cap_bank.sp")}
    assert ".subckt neg_gm tp tn tail vss" in netlists["neg_gm.sp"]
    assert ".subckt tail_dac tail qc0 qc1 qc2 qc3 qc4 qc5 qc6 nb ncas vdd vss" in netlists["tail_dac.sp"]
    assert ".subckt cap_bank tp tn fc0 fc1 fc2 fc3 fc4 vdd vss" in netlists["cap_bank.sp"]
    for text in netlists.values():
        assert " m=" not in text


def test_sizing_lands_on_its_own_targets(ekv_low_vt_tables, stand_in_record, tmp_path):
    size_qbpf.run(ekv_low_vt_tables, tmp_path, record=stand_in_record)
    report = (tmp_path / "sizing.md").read_text()
    rows = [line for line in report.splitlines() if line.startswith("| tt |")]
    assert rows, "no tt row in sizing.md"
    cells = [cell.strip() for cell in rows[0].split("|")]
    f0 = float(cells[3].split()[0]) * 1e9
    q = float(cells[8])
    assert abs(f0 - 2.442e9) < 7.5e6
    assert abs(q - 30.0) < 1.0


def write_square_law_table(path, k_per_um, vt):
    """id = k/2 (VGS - Vt)^2 per um, flat in VDS and VSB: a pair whose cubic term is known."""
    lines = ["# square-law stand-in, written by tests/test_sizing.py", ",".join(TABLE_COLUMNS)]
    for vsb in (0.0, 0.5, 1.0):
        for vds in (0.0, 0.6, 1.2):
            for index in range(49):
                vgs = 0.025 * index
                over = max(vgs - vt, 0.0)
                current, gm = 0.5 * k_per_um * over * over, k_per_um * over
                values = (0.13, vsb, vds, vgs, current, gm, 1e-9, 0.0, 0.0, 1e-15, 1e-15, 1e-15, 1e-15)
                lines.append(",".join(f"{value:.9g}" for value in values))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tail", [150e-6, 300e-6])
def test_pair_cubic_of_a_square_law_pair(tmp_path, tail):
    # a square-law pair at tail I: i1 - i2 = sqrt(k I) vd - k^1.5 / (8 sqrt(I)) vd^3 + ...; the
    # cross-coupled pair sees vd = -v, and its differential current is half of that
    k_per_um, width = 1e-4, 10.0
    write_square_law_table(tmp_path / "square.csv", k_per_um, 0.3)
    table = DeviceTable(tmp_path / "square.csv", "square.csv")
    k = k_per_um * width
    g1, g3 = pair_cubic(table, 0.13, width, tail)
    assert g1 == pytest.approx(-0.5 * math.sqrt(k * tail), rel=0.01)
    assert g3 == pytest.approx(k ** 1.5 / (16.0 * math.sqrt(tail)), rel=0.05)


def test_ip3_relations_known_answers():
    from model import tank
    # (3/4) |g3| A^2 |Z| = 1: g3 = 4/3 mA/V^3 and |Z| = 1 kOhm put A at 1 V, either sign of g3
    assert tank.ip3_swing(4e-3 / 3.0, 1e3) == pytest.approx(1.0)
    assert tank.ip3_swing(-4e-3 / 3.0, 1e3) == pytest.approx(1.0)
    assert tank.ip3_swing(4e-3 / 3.0, 4e3) == pytest.approx(0.5)
    # 1 V peak from 100 ohm: 1.25 mW available
    assert tank.available_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    # Q 30 at 2.442 GHz: half power 40.7 MHz off f0
    assert tank.lorentz(1e3, 30.0, 2.442e9, 2.442e9 / 60.0) == pytest.approx(1e3 / math.sqrt(2.0))


# --- the drawn path in the bank's loss ---------------------------------------------------

def test_drawn_path_of_a_known_switch():
    # 60 fingers of 1.95 um: a side has 77 bar rows of four cuts at each of four levels, 36 rows
    # of two TopVia1, 31 strips of five contacts and 5.47 squares of Metal1 stub each
    cuts = procedure.switch_path_cuts(60, 117.0)
    assert cuts == {"bar_rows": 77, "strap_rows": 36, "strips": 31, "contacts": 5,
                    "stub_squares": pytest.approx(5.469, abs=1e-3)}
    side = 4 * 9.0 / (4 * 77) + 2.2 / (2 * 36) + (0.11 * 5.469 + 17.0 / 5) / 31 + 0.13
    assert procedure.switch_path(60, 117.0) == pytest.approx(2 * side, rel=1e-3)
    assert procedure.switch_path(60, 117.0) == pytest.approx(0.813, abs=0.002)


def test_path_adds_to_the_channel_in_an_on_bit():
    # per side: MIM_R + r_mim, Cb, then half of Ron + path to the virtual ground
    switch = procedure.Switch(ron=10.0, goff=0.0, coff=0.0, path=2.0)
    w = 2 * math.pi * 2.442e9
    cb = 200e-15
    got = procedure.bit_admittance(cb, switch, True, 1e15, 0.0, 2.442e9, 0.3)
    expected = 1 / (procedure.MIM_R + 0.3 + 1 / (1j * w * cb) + 6.0)
    assert got == pytest.approx(expected, rel=1e-9)
    doubled = procedure.bit_admittance(cb, procedure.Switch(10.0, 0.0, 0.0, 4.0), True, 1e15, 0.0, 2.442e9, 0.3)
    assert doubled.real / got.real == pytest.approx((procedure.MIM_R + 0.3 + 7.0) / (procedure.MIM_R + 0.3 + 6.0),
                                                    rel=1e-3)


@pytest.fixture
def bank_design(ekv_low_vt_tables, monkeypatch):
    """design_bank on the stand-in tables, with the drawn path scaled by a factor."""
    tables = load_tables(ekv_low_vt_tables)
    inductor = read_inductor(ROOT / "devices" / "ind5n_ct.sp", "devices/ind5n_ct.sp")
    tank_tt = procedure.make_tank(inductor, CORNERS[0], 40e-15, 60e-15)
    real_path = procedure.switch_path

    def design(factor):
        monkeypatch.setattr(procedure, "switch_path", lambda fingers, width: factor * real_path(fingers, width))
        procedure.switch_at.cache_clear()
        procedure.bank_bits.cache_clear()
        bank = procedure.design_bank(tank_tt, tables["tt"])
        return bank, tank_tt, tables["tt"]

    yield design
    procedure.switch_at.cache_clear()
    procedure.bank_bits.cache_clear()


def share_at_f0(bank, tank_tt, table):
    op = procedure.f0_code(tank_tt, bank, table)
    return op.g_bank * op.rp


def test_path_widens_the_switches_so_the_share_holds(bank_design):
    bare, tank_tt, table = bank_design(0.0)
    drawn = bank_design(1.0)[0]
    assert drawn.switch_unit > bare.switch_unit
    assert share_at_f0(drawn, tank_tt, table) <= procedure.BANK_LOSS_TARGET
    # the switches sized without the path miss the share once the path is there
    assert share_at_f0(bare, tank_tt, table) > procedure.BANK_LOSS_TARGET


def test_twice_the_path_is_caught(bank_design):
    drawn, tank_tt, table = bank_design(1.0)
    doubled = bank_design(2.0)[0]
    assert doubled.switch_unit > drawn.switch_unit
    # with the path twice what was drawn, the design sized for the drawn path misses the share
    assert share_at_f0(drawn, tank_tt, table) > procedure.BANK_LOSS_TARGET
