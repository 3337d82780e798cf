import math
import sys
from pathlib import Path

import pytest

from mazlay.spread import SpreadError, main, read_runs, read_samples, select, spread, table

VALUES = Path(__file__).resolve().parent / "cases" / "spread_values.csv"
LARGEST = sys.float_info.max


def variant(folder: Path, old: str, new: str) -> Path:
    text = VALUES.read_text(encoding="utf-8")
    assert old in text
    path = folder / "values.csv"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


# statistics
def test_hand_mean_and_deviation():
    found = spread([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert found.count == 8
    assert found.mean == pytest.approx(5.0)
    assert found.sigma == pytest.approx(math.sqrt(32 / 7))
    assert (found.low, found.high) == (pytest.approx(5 - 3 * math.sqrt(32 / 7)), pytest.approx(5 + 3 * math.sqrt(32 / 7)))


@pytest.mark.parametrize("values", [[1.0, 3.0, -2.0], [-2.0, 3.0, 1.0], [3.0, -2.0, 1.0]])
def test_least_and_greatest_in_any_order(values):
    found = spread(values)
    assert (found.least, found.greatest) == (-2.0, 3.0)


def test_equal_samples_have_no_deviation():
    found = spread([60.0, 60.0, 60.0])
    assert (found.mean, found.sigma, found.low, found.high) == (60.0, 0.0, 60.0, 60.0)


def test_two_samples_are_enough():
    found = spread([79.5, 80.5])
    assert (found.count, found.mean, found.sigma) == (2, 80.0, pytest.approx(math.sqrt(0.5)))


@pytest.mark.parametrize("values", [[], [60.0]])
def test_too_few_samples(values):
    with pytest.raises(SpreadError, match="a deviation needs 2 or more"):
        spread(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_sample_not_finite(bad):
    with pytest.raises(SpreadError, match="not a finite number"):
        spread([1.0, bad, 2.0])


def test_largest_float_is_a_sample():
    found = spread([LARGEST, LARGEST])
    assert (found.mean, found.sigma, found.greatest) == (LARGEST, 0.0, LARGEST)
    assert spread([1e300, -1e300]).sigma == pytest.approx(math.sqrt(2) * 1e300)


def test_spread_past_the_largest_float():
    with pytest.raises(SpreadError, match="does not fit a float"):
        spread([LARGEST, -LARGEST])


# reading values.csv
def test_sampled_rows_by_place():
    groups = read_samples(VALUES)
    assert [(group.row, group.where, group.unit, len(group.values)) for group in groups] == [
        ("idd_mismatch", "tt vdd=1.98", "µA", 4),
        ("zt_10k_mismatch", "tt", "dBΩ", 2),
        ("bw_3db_mismatch", "tt vdd=1.62", "MHz", 2),
        ("bw_3db_mismatch", "tt vdd=1.98", "MHz", 2),
    ]
    assert groups[0].values == {1: 58.0, 2: 62.0, 3: 60.0, 4: 60.0}


def test_table_of_the_case():
    lines = table(read_samples(VALUES)).splitlines()
    assert lines[0].split()[:5] == ["Row", "Where", "Unit", "Samples", "Mean"]
    assert lines[1].split() == ["idd_mismatch", "tt", "vdd=1.98", "µA", "4", "60", "1.633", "58", "62", "55.101", "64.899"]
    assert lines[2].split() == ["zt_10k_mismatch", "tt", "dBΩ", "2", "80", "0.70711", "79.5", "80.5", "77.879", "82.121"]
    assert [line.split()[2] for line in lines[3:]] == ["vdd=1.62", "vdd=1.98"]
    assert len(lines) == 5


@pytest.mark.parametrize("old, new, words", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "the header is"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "the header is"),
    ("idd,ss_cold vdd=1.98,48.391,µA,schematic", "idd,ss_cold vdd=1.98,48.391,µA", "line 3: not a row"),
    ("idd,ss_cold vdd=1.98,48.391,µA,schematic", "", "line 3: not a row"),
    ("idd_mismatch,tt vdd=1.98 sample 2,62.0,", "idd_mismatch,,62.0,", "line 5: not a row"),
    ("sample 2,62.0,", "sample 2,62.0 µA,", "line 5: the value '62.0 µA' is not a number"),
    ("sample 2,62.0,", "sample 2,,", "line 5: the value '' is not a number"),
    ("sample 2,62.0,", "sample 2,nan,", "line 5: the value 'nan' is not a finite number"),
    ("sample 2,62.0,", "sample 2,inf,", "line 5: the value 'inf' is not a finite number"),
    ("60.2346", "-inf", "line 2: the value '-inf' is not a finite number"),
    ("sample 2,62.0,µA", "sample 2,0.062,mA", "line 5: row idd_mismatch is in 'mA' here and in 'µA' before"),
    ("vdd=1.98 sample 2,8.0,MHz", "vdd=1.98 sample 2,8.0,kHz", "line 14: row bw_3db_mismatch is in 'kHz'"),
    ("tt vdd=1.98 sample 4,", "tt vdd=1.98 sample 3,", "line 7: idd_mismatch holds a second value at tt vdd=1.98 sample 3"),
])
def test_garbled_file(tmp_path, old, new, words):
    with pytest.raises(SpreadError, match=words):
        read_samples(variant(tmp_path, old, new))


def test_same_sample_number_at_another_place(tmp_path):
    groups = read_samples(variant(tmp_path, "tt vdd=1.62 sample 2", "tt vdd=1.62 sample 3"))
    assert sorted(groups[2].values) == [1, 3]


def test_missing_file(tmp_path):
    for path in (tmp_path / "values.csv", tmp_path):
        with pytest.raises(SpreadError, match="there is no values file"):
            read_samples(path)


def test_empty_file(tmp_path):
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(SpreadError, match="the header is 'nothing'"):
        read_samples(tmp_path / "values.csv")


def test_file_in_another_encoding(tmp_path):
    (tmp_path / "values.csv").write_bytes(VALUES.read_text(encoding="utf-8").encode("latin-1", "replace"))
    with pytest.raises(SpreadError, match="cannot be read"):
        read_samples(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nidd,tt vdd=1.98,60.2346,µA,schematic\nzt_10k_sigma,\"tt, sigma of 20 samples\",0.4,dBΩ,schematic\n",
])
def test_no_sampled_row(tmp_path, text):
    (tmp_path / "values.csv").write_text(text, encoding="utf-8")
    with pytest.raises(SpreadError, match="holds no row with mismatch samples"):
        read_samples(tmp_path / "values.csv")


def test_row_with_a_single_sample(tmp_path):
    path = variant(tmp_path, "zt_10k_mismatch,tt sample 2,79.5,dBΩ,schematic\n", "")
    with pytest.raises(SpreadError, match="zt_10k_mismatch at tt: 1 sample, and a deviation needs 2 or more"):
        table(read_samples(path))


# the command
def test_command_prints_the_table(capsys):
    assert main([str(VALUES)]) == 0
    output = capsys.readouterr()
    assert output.out == table(read_samples(VALUES)) + "\n"
    assert output.err == ""


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    path = variant(tmp_path, "zt_10k_mismatch,tt sample 2,79.5,dBΩ,schematic\n", "")
    assert main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "python3 -m mazlay.spread: error: zt_10k_mismatch at tt: 1 sample" in output.err
    assert main([str(tmp_path / "missing.csv")]) == 1
    assert "there is no values file" in capsys.readouterr().err


# the rows and samples asked for
def test_rows_in_the_order_of_the_file():
    groups = select(read_samples(VALUES), ["bw_3db_mismatch", "idd_mismatch"])
    assert [(group.row, group.where) for group in groups] == [
        ("idd_mismatch", "tt vdd=1.98"), ("bw_3db_mismatch", "tt vdd=1.62"), ("bw_3db_mismatch", "tt vdd=1.98"),
    ]


def test_row_without_samples_fails():
    with pytest.raises(SpreadError, match="no mismatch samples of row idd"):
        select(read_samples(VALUES), ["idd_mismatch", "idd"])


def test_every_sample_present():
    assert [group.row for group in select(read_samples(VALUES), ["idd_mismatch"], 4)] == ["idd_mismatch"]
    assert [group.row for group in select(read_samples(VALUES), ["zt_10k_mismatch", "bw_3db_mismatch"], 2)] == [
        "zt_10k_mismatch", "bw_3db_mismatch", "bw_3db_mismatch",
    ]


@pytest.mark.parametrize("dropped, words", [
    ("idd_mismatch,tt vdd=1.98 sample 1,58.0,µA,schematic\n", "idd_mismatch at tt vdd=1.98: sample 1 of 4 has no value, 1 in all"),
    ("idd_mismatch,tt vdd=1.98 sample 4,60.0,µA,schematic\n", "idd_mismatch at tt vdd=1.98: sample 4 of 4 has no value, 1 in all"),
])
def test_missing_sample_fails(tmp_path, dropped, words):
    with pytest.raises(SpreadError, match=words):
        select(read_samples(variant(tmp_path, dropped, "")), ["idd_mismatch"], 4)


def test_sample_past_the_count_fails():
    with pytest.raises(SpreadError, match="idd_mismatch at tt vdd=1.98: sample 4 lies past the 3 asked for"):
        select(read_samples(VALUES), ["idd_mismatch"], 3)
    with pytest.raises(SpreadError, match="sample 3 of 3 has no value"):
        select(read_samples(VALUES), ["zt_10k_mismatch"], 3)


def test_too_few_samples_asked_for():
    with pytest.raises(SpreadError, match="1 samples are asked for"):
        select(read_samples(VALUES), None, 1)


def test_command_with_rows_and_samples(tmp_path, capsys):
    assert main([str(VALUES), "--rows", "zt_10k_mismatch", "--samples", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["Row", "zt_10k_mismatch"]

    path = variant(tmp_path, "zt_10k_mismatch,tt sample 2,79.5,dBΩ,schematic\n", "")
    assert main([str(path), "--rows", "zt_10k_mismatch", "--samples", "2"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "zt_10k_mismatch at tt: sample 2 of 2 has no value" in output.err

    assert main([str(VALUES), "--rows", ","]) == 1
    assert "--rows names no row" in capsys.readouterr().err


def test_least_and_greatest_keep_their_digits(tmp_path):
    path = variant(tmp_path, "zt_10k_mismatch,tt sample 1,80.5,", "zt_10k_mismatch,tt sample 1,80.66512,")
    line = table(select(read_samples(path), ["zt_10k_mismatch"])).splitlines()[1].split()
    assert line[6:8] == ["79.5", "80.66512"]


OFFSETS = Path(__file__).resolve().parent / "cases" / "offset_values.csv"


# ten samples at 1.2 mV and ten at -0.8 mV: the mean is 0.2 mV, and each
# deviates by 1 mV, so sigma is the square root of 20 / 19
def test_offset_three_sigma_by_hand():
    groups = select(read_samples(OFFSETS), ["offset_mismatch"], 20)
    found = spread(list(groups[0].values.values()))
    sigma = math.sqrt(20 / 19)
    assert found.mean == pytest.approx(0.2, abs=1e-12)
    assert found.sigma == pytest.approx(sigma, rel=1e-12)
    assert found.high == pytest.approx(0.2 + 3 * sigma, rel=1e-12)
    assert found.low == pytest.approx(0.2 - 3 * sigma, rel=1e-12)


def test_offset_with_a_failed_sample_fails(tmp_path):
    text = OFFSETS.read_text(encoding="utf-8")
    path = tmp_path / "values.csv"
    path.write_text(text.replace("offset_mismatch,tt sample 7,1.2000,mV,schematic\n", ""), encoding="utf-8")
    with pytest.raises(SpreadError, match="sample 7 of 20 has no value"):
        select(read_samples(path), ["offset_mismatch"], 20)


def planted_runs(folder: Path, values: dict[str, str], errors=(), incomplete=()) -> Path:
    """One run folder a sample, as signoff sim leaves them, with vos in the log and pm in the post's log."""
    for name, value in values.items():
        run = folder / name
        run.mkdir(parents=True)
        log = [f"vos = {value}"] + (["Error: 2.8e+284, 2 out of range for ^"] if name in errors else [])
        (run / "run.log").write_text("\n".join(log) + "\n")
        (run / "post.log").write_text("rail_excess = 0.000000\n" + ("" if name in incomplete else "pm = 71.5\n"))
    return folder


def test_runs_give_the_values_of_complete_samples(tmp_path):
    folder = planted_runs(tmp_path, {"tt_sample_1": "1.5", "tt_sample_2": "-0.5", "tt_sample_3": "1573.2", "tt_sample_4": "3.6"},
                          errors={"tt_sample_4"}, incomplete={"tt_sample_3"})
    groups, void = read_runs(folder, ["vos"], "pm")
    assert [(group.row, group.where, group.values) for group in groups] == [("vos", "tt", {1: 1.5, 2: -0.5})]
    assert void == {"tt": [3, 4]}
    assert spread(list(groups[0].values.values())).mean == pytest.approx(0.5)


def test_runs_with_a_garbled_value_fail(tmp_path):
    folder = planted_runs(tmp_path, {"tt_sample_1": "1.5", "tt_sample_2": "1.5.2"})
    with pytest.raises(SpreadError, match="not a finite number"):
        read_runs(folder, ["vos"], "pm")


def test_runs_that_print_a_figure_twice_fail(tmp_path):
    folder = planted_runs(tmp_path, {"tt_sample_1": "1.5"})
    (folder / "tt_sample_1" / "post.log").write_text("vos = 2\npm = 71.5\n")
    with pytest.raises(SpreadError, match="2 times"):
        read_runs(folder, ["vos"], "pm")


def test_runs_missing_or_empty_fail(tmp_path):
    with pytest.raises(SpreadError, match="no run folder"):
        read_runs(tmp_path / "diff", ["vos"], "pm")
    (tmp_path / "diff" / "tt").mkdir(parents=True)
    with pytest.raises(SpreadError, match="no mismatch sample"):
        read_runs(tmp_path / "diff", ["vos"], "pm")


def test_command_on_runs_names_the_void(tmp_path, capsys):
    folder = planted_runs(tmp_path, {"tt_sample_1": "1.5", "tt_sample_2": "-0.5", "tt_sample_3": "2.0"}, incomplete={"tt_sample_2"})
    assert main([str(folder), "--figures", "vos", "--complete", "pm"]) == 0
    printed = capsys.readouterr().out
    assert "void at tt: sample 2" in printed
    assert main([str(folder), "--figures", "vos", "--complete", "pm", "--samples", "3"]) == 1
    assert main([str(folder)]) == 1
