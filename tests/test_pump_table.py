# ============================================================================
# test_pump_table.py  pump table of the model against the package's RTL
# ============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nermash import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import icp_table  # noqa: E402
import model_stage  # noqa: E402

PACKAGE = ROOT / "rtl" / "nermash_pkg.sv"
TESTBENCH = ROOT / "tests" / "cases" / "icp_index_tb.sv"
DESIGN = ROOT / "tests" / "cases" / "plant_design.json"
RATIO_BITS = 29
UNIT = 2 ** 24


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def table_line(text):
    return [line for line in text.splitlines() if "ICP_TABLE_RESET" in line and not line.lstrip().startswith("//")][0]


def with_code_bits(text, bits, fields):
    """Package text with another code width and the given fields, leftmost first."""
    text = re.sub(r"(localparam int ICP_CODE_BITS\s*=\s*)\d+", rf"\g<1>{bits}", text)
    line = table_line(text)
    return text.replace(line, line[:line.index("{") + 1] + ", ".join(fields) + "};")


def rtl_table(package, words, folder):
    """(word, entry, code) of every ratio word, from icp_index and ICP_TABLE_RESET in Icarus."""
    require("iverilog")
    require("vvp")
    image = folder / "icp_index_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "icp_index_tb", str(package), str(TESTBENCH)],
                   check=True)
    listing = folder / "ratios.txt"
    listing.write_text("".join(f"{word}\n" for word in words))
    result = subprocess.run(["vvp", "-n", str(image), f"+ratios={listing}"],
                            check=True, capture_output=True, text=True)
    rows = [tuple(int(value) for value in line.split()) for line in result.stdout.splitlines()
            if re.fullmatch(r"\d+ \d+ \d+", line)]
    assert [row[0] for row in rows] == list(words), result.stdout[-2000:]
    return rows


def boundary_words(table):
    """Every entry's lower bound, the bound above the last entry and one LSB either side of each."""
    words = []
    for entry in range(len(table["codes"]) + 1):
        bound = table["base"] + entry * table["step"]
        words += [bound - 1, bound, bound + 1]
    return words


def word_of(ratio):
    n_int, frac, _ = model.split_ratio(ratio)
    return (n_int << 24) + frac


def lock_ratios():
    return sorted({ratio for _, _, ratio in model_stage.lock_points(model.load_params(DESIGN))})


def compare(table, rows):
    for word, entry, code in rows:
        ratio = word / UNIT
        assert model.table_index(table, word >> 24, word % UNIT) == entry, ratio
        assert model.table_code(ratio, table) == code, ratio


# ----------------------------------------------------------------------------
# Model against the RTL
# ----------------------------------------------------------------------------

def test_model_matches_the_rtl_at_every_boundary_and_both_ends(tmp_path):
    table = model.read_table(PACKAGE)
    ends = [word_of(ratio) for ratio in (19.0, 23.0, 23.39, 23.4, 24.0, 24.6, 24.61, 25.0, 27.0, 31.99)]
    sweep = [word_of(ratio) for ratio in model_stage.ratios()]
    words = boundary_words(table) + ends + sweep + [0, 2 ** RATIO_BITS - 1]
    rows = rtl_table(PACKAGE, words, tmp_path)
    compare(table, rows)
    assert {entry for _, entry, _ in rows} == set(range(model.TABLE_ENTRIES))


def test_model_matches_the_rtl_at_every_lock_ratio(tmp_path):
    table = model.read_table(PACKAGE)
    ratios = lock_ratios()
    assert len(ratios) > 40
    rows = rtl_table(PACKAGE, [word_of(ratio) for ratio in ratios], tmp_path)
    for ratio, (_, entry, code) in zip(ratios, rows):
        n_int, frac, _ = model.split_ratio(ratio)
        assert model.table_index(table, n_int, frac) == entry, ratio
        assert model.table_code(ratio, table) == code, ratio


def test_model_matches_the_rtl_with_four_bit_codes(tmp_path):
    copy = tmp_path / "nermash_pkg.sv"
    copy.write_text(with_code_bits(PACKAGE.read_text(), 4, [f"4'd{entry}" for entry in range(15, -1, -1)]))
    table = model.read_table(copy)
    rows = rtl_table(copy, boundary_words(table), tmp_path)
    compare(table, rows)
    assert {code for _, _, code in rows} == set(range(16))


# ----------------------------------------------------------------------------
# Code width from the package
# ----------------------------------------------------------------------------

def test_code_count_and_entries_follow_the_package():
    constants = model.package_constants(PACKAGE)
    assert model.CODES == 2 ** constants["ICP_CODE_BITS"]
    assert model.TABLE_ENTRIES == constants["ICP_ENTRIES"] == len(model.read_table(PACKAGE)["codes"])
    assert model.BANDS == 16


def test_four_bit_copy_is_read_with_sixteen_codes(tmp_path):
    copy = tmp_path / "pkg.sv"
    copy.write_text(with_code_bits(PACKAGE.read_text(), 4, [f"4'd{entry}" for entry in range(15, -1, -1)]))
    assert "[ICP_ENTRIES * ICP_CODE_BITS - 1:0]" in table_line(copy.read_text())
    table = model.read_table(copy)
    assert 2 ** table["code_bits"] == 16
    assert table["codes"] == list(range(16))
    assert 2 ** model.package_constants(copy)["ICP_CODE_BITS"] == 16


def test_generator_writes_the_package_width(tmp_path):
    copy = tmp_path / "pkg.sv"
    copy.write_text(with_code_bits(PACKAGE.read_text(), 4, ["4'd0"] * 16))
    codes = [15 - entry for entry in range(16)]
    copy.write_text(icp_table.rewrite(copy, codes, "a test"))
    assert "4'd15" in table_line(copy.read_text())
    assert model.read_table(copy)["codes"] == codes
    with pytest.raises(model.ModelError):
        icp_table.rewrite(PACKAGE, codes, "a test")


@pytest.mark.parametrize("bits, fields", [
    (4, [f"3'd{entry % 8}" for entry in range(16)]),
    (3, [f"4'd{entry % 8}" for entry in range(16)]),
    (4, [f"4'd{entry}" for entry in range(15)]),
    (4, [f"4'd{entry}" for entry in range(17)]),
    (2, [f"2'd{entry % 8}" for entry in range(16)]),
])
def test_fields_that_do_not_match_the_width_are_refused(tmp_path, bits, fields):
    copy = tmp_path / "pkg.sv"
    copy.write_text(with_code_bits(PACKAGE.read_text(), bits, fields))
    with pytest.raises(model.ModelError):
        model.read_table(copy)


def test_numeric_width_must_match_the_package(tmp_path):
    copy = tmp_path / "pkg.sv"
    text = with_code_bits(PACKAGE.read_text(), 4, [f"4'd{entry}" for entry in range(15, -1, -1)])
    copy.write_text(text.replace("[ICP_ENTRIES * ICP_CODE_BITS - 1:0]", "[63:0]"))
    assert model.read_table(copy)["codes"] == list(range(16))
    copy.write_text(text.replace("[ICP_ENTRIES * ICP_CODE_BITS - 1:0]", "[47:0]"))
    with pytest.raises(model.ModelError):
        model.read_table(copy)


# ---- figures by band ----
class Curve:
    def residual(self):
        return 0.0


def point(band, bw, pm):
    return {"band": band, "bw_hz": bw, "pm_deg": pm, "bw3db_hz": 1.4 * bw, "kvco": 70e6, "vtune": 0.6,
            "ratio": 24.0, "icp_code": 3}


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_take_each_band_alone(order):
    points = [point(0, 0.9e6, 61.0), point(0, 1.1e6, 58.0), point(1, 0.75e6, 63.0), point(1, 1.25e6, 57.0)][::order]
    figures = model_stage.bandwidth_figures(points, [Curve(), Curve()])
    assert figures["bw_band0_min_mhz"] == pytest.approx(0.9)
    assert figures["bw_band0_max_mhz"] == pytest.approx(1.1)
    assert figures["pm_band0_min_deg"] == pytest.approx(58.0)
    assert figures["bw_band1_min_mhz"] == pytest.approx(0.75)
    assert figures["bw_band1_max_mhz"] == pytest.approx(1.25)
    assert figures["pm_band1_min_deg"] == pytest.approx(57.0)
    assert figures["bw_min_mhz"] == pytest.approx(0.75) and figures["bw_max_mhz"] == pytest.approx(1.25)


def test_band_figures_fail_on_a_band_with_no_point():
    with pytest.raises(model_stage.StageError, match="band 1"):
        model_stage.bandwidth_figures([point(0, 0.9e6, 61.0)], [Curve(), Curve()])
