import pytest

from rodoc import plots


def test_printed_reads_one_figure_and_refuses_a_missing_one(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("chain_cg_db = -2.9582\nmodel_cg_db = -2.5447\n")
    assert plots.printed(log, "model_cg_db") == pytest.approx(-2.5447)
    assert plots.printed(log, "chain_cg_db") == pytest.approx(-2.9582)
    with pytest.raises(plots.PlotError):
        plots.printed(log, "cg_db")


def test_values_reads_rows_by_corner_and_refuses_a_missing_file(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\nfunction,tt,-2.96,dB,schematic\nfunction,slow_hot,-6.90,dB,schematic\n"
    )
    table = plots.values(tmp_path)
    assert table[("function", "slow_hot")] == pytest.approx(-6.90)
    assert table[("function", "tt")] == pytest.approx(-2.96)
    with pytest.raises(plots.PlotError):
        plots.values(tmp_path / "missing")
