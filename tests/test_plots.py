import shutil
from pathlib import Path

import matplotlib.image
import pytest

from polyphase import plots

CASE = Path(__file__).parent / "cases" / "plots"


@pytest.fixture
def case(tmp_path):
    """A copy of the case's run folders, with a datasheet and a plot folder of its own."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def arguments(case, *extra):
    return [str(case / "run"), "--core-run", str(case / "core"), "--run-name", "test run",
            "--config", str(case / "iq_downmixer.toml"), "--core-config", str(case / "lo_core.toml"),
            "--pending-file", str(case / "pending"), "--datasheet", str(case / "datasheet.md"),
            "--plots", str(case / "plots"), *extra]


def generated(case):
    text = (case / "datasheet.md").read_text()
    return text[text.index(plots.BEGIN):text.index(plots.END)]


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| `{row}` |"))


def test_tables_and_plots(case):
    assert plots.main(arguments(case)) == 0
    text = generated(case)
    document = (case / "datasheet.md").read_text()
    assert "The old generated part." not in document
    assert document.startswith("# A datasheet") and document.rstrip().endswith("Text after.")

    # worst at each corner, from the right source
    assert table_line(text, "irr_band") == "| `irr_band` | at least 25 dB | 31.2 | 28.4 | extracted core | met |"
    assert table_line(text, "gain_band").split(" | ")[2:4] == ["-3.4", "-4.2"]
    assert table_line(text, "ppf2_quadrature").split(" | ")[2:5] == ["0.041", "-0.159", "schematic"]
    assert table_line(text, "model_agreement").split(" | ")[2:5] == ["-1.1", "", "model"]
    assert table_line(text, "phase_band_mismatch").split(" | ")[2] == "-2.50 to +0.50"
    assert table_line(text, "phase_band_mismatch_stretch").endswith("| missed (stretch) |")
    assert table_line(text, "core_phase_band").split(" | ")[2:5] == ["-1.76", "1.73", "extracted core"]
    assert table_line(text, "tie_distance").split(" | ")[4] == "drawn layout"

    assert "| 2.44 GHz | 3 | -1.00 | 0.50 | -2.50 to +0.50 | 2.89 |" in text
    assert "| tt sample 2 | 9.60 |" in text
    assert "| `ci_run_time` | not met: 56 minutes against about 30 |" in text
    assert "test run" in text and "40 draws" in text and "at ss_hot" in text

    for name in ("irr_band", "phase_mismatch", "wake"):
        path = case / "plots" / f"{name}.png"
        assert path.stat().st_size < 100_000
        assert matplotlib.image.imread(path).shape[:2] == (500, 800)


@pytest.mark.parametrize("values, worst", [([30.0, 28.0], "28"), ([28.0, 30.0], "28")])
def test_worst_of_a_lower_bound_in_both_orders(values, worst):
    row = {"min": 25.0, "max": None, "statistic": None, "label": "extracted core",
           "figures": [(f"tt f_lo={f_lo}", value) for f_lo, value in zip((2.40e9, 2.48e9), values)]}
    assert plots.corner_figure(row, "tt", ["tt"]) == worst


@pytest.mark.parametrize("values, worst", [([-2.5, 2.0], "-2.5"), ([2.0, -2.5], "-2.5"),
                                           ([-1.0, 2.75], "2.75"), ([2.75, -1.0], "2.75")])
def test_worst_of_two_bounds_in_both_orders(values, worst):
    row = {"min": -3.0, "max": 3.0, "statistic": None, "label": "extracted core",
           "figures": [(f"tt f_lo={f_lo}", value) for f_lo, value in zip((2.40e9, 2.48e9), values)]}
    assert plots.corner_figure(row, "tt", ["tt"]) == worst


def test_lo_core_forms():
    flat = ".subckt lo_core vdd vss\nX1 a b vdd vdd sg13_lv_pmos w=1u\n.ends\n"
    drawn = ".subckt lo_core vdd vss\nxfilter i_p i_n cm cm o0 o90 o180 o270 vss ppf2\n.ends\n"
    assert plots.core_form(flat) == "extracted"
    assert plots.core_form(drawn) == "schematic"
    assert plots.core_form("* no cells\n") is None


def test_missing_column_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    lines = [line.rsplit(",", 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert plots.main(arguments(case)) == 1
    assert "values.csv: header" in capsys.readouterr().err


def test_missing_row_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("gain_band,")]
    path.write_text("\n".join(lines) + "\n")
    assert plots.main(arguments(case)) == 1
    assert "no value of row gain_band" in capsys.readouterr().err


def test_garbled_value_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",28.4,", ",twenty,"))
    assert plots.main(arguments(case)) == 1
    assert "'twenty' is not a number" in capsys.readouterr().err


def test_row_missing_from_table_fails(case, capsys):
    path = case / "run" / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "| wake time |" not in line))
    assert plots.main(arguments(case)) == 1
    assert "no line for row wake_time" in capsys.readouterr().err


def test_missing_wake_record_fails(case, capsys):
    (case / "run" / "spec" / "wake" / "ss_hot" / "wake.dat").unlink()
    assert plots.main(arguments(case)) == 1
    assert "wake.dat: no such file" in capsys.readouterr().err


def test_missing_sample_figure_fails(case, capsys):
    (case / "run" / "spec" / "phase" / "tt_f_lo_2440000000.0_sample_2" / "post.log").write_text("")
    assert plots.main(arguments(case)) == 1
    assert "no phase_error_deg" in capsys.readouterr().err


def test_samples_alone_without_model_draws(case):
    (case / "run" / "spec" / "model" / "tt_sample_1" / "model_draws.csv").unlink()
    assert plots.main(arguments(case)) == 0
    assert "holds no model draws" in generated(case)


def test_model_draws_missing_column_fails(case, capsys):
    path = case / "run" / "spec" / "model" / "tt_sample_1" / "model_draws.csv"
    path.write_text(path.read_text().replace("irr_db", "irr"))
    assert plots.main(arguments(case)) == 1
    assert "missing columns irr_db" in capsys.readouterr().err


def test_datasheet_without_markers_fails(case, capsys):
    (case / "datasheet.md").write_text("# A datasheet\n")
    assert plots.main(arguments(case)) == 1
    assert "needs one line" in capsys.readouterr().err
    assert not (case / "plots").exists()


def test_run_must_be_named(case):
    with pytest.raises(SystemExit):
        plots.main(arguments(case)[:3] + arguments(case)[5:])
