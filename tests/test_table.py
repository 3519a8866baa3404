import textwrap

import pytest

from nanotest import table


@pytest.fixture
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(textwrap.dedent("""
        [[spec]]
        name = "wakeup"
        figure = "wake_fast.error_pct"
        max = 1.0
        unit = "% FSR"
    """))
    path = tmp_path / "signoff" / "project.toml"
    path.write_text(textwrap.dedent("""
        include = "signoff/limits.toml"
        [[spec]]
        name = "settle_test"
        figure = "settle.settle_test_ns"
        max = 150
        unit = "ns"
    """))
    return path


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_rows_name_their_bench(tmp_path, config):
    values = write_values(tmp_path, ["wakeup,tt vin_dc=0.3,0.09,% FSR,schematic",
                                     "settle_test,tt,160,ns,schematic"])
    text = table.build(values, table.read_rows(config))
    assert "| wakeup | wake_fast | error_pct | tt vin_dc=0.3 | 0.09 | at most 1 |" in text
    assert "| settle_test | settle | settle_test_ns | tt | 160 | at most 150 | ns | missed on the schematic |" in text


def test_unknown_row_fails(tmp_path, config):
    values = write_values(tmp_path, ["missing_row,tt,1,ns,schematic"])
    with pytest.raises(table.TableError):
        table.build(values, table.read_rows(config))


def test_empty_run_fails(tmp_path, config):
    values = write_values(tmp_path, [])
    with pytest.raises(table.TableError):
        table.build(values, table.read_rows(config))


def test_value_that_is_no_number_fails(tmp_path, config):
    values = write_values(tmp_path, ["wakeup,tt,nan?,% FSR,schematic"])
    with pytest.raises(table.TableError):
        table.build(values, table.read_rows(config))


def test_figures_of_every_bench(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("comparator tt: resolve_ns=0.83, offset_mv=0.0068\n"
                   "Not a sign-off. Schematic of comparator\n"
                   "wake_fast ff_hot vin_dc=0.3: error_pct=0.02, power_uw=333\n"
                   "settle ss_cold: the measure t_settled found nothing; see run.log\n")
    text = table.build_figures(table.read_runs([log]))
    assert "| comparator | tt | resolve_ns = 0.83, offset_mv = 0.0068 |" in text
    assert "| wake_fast | ff_hot vin_dc=0.3 | error_pct = 0.02, power_uw = 333 |" in text
    assert "| settle | ss_cold | no figures: the measure t_settled found nothing; see run.log |" in text


def test_log_without_runs_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Not a sign-off.\n")
    with pytest.raises(table.TableError):
        table.read_runs([log])
