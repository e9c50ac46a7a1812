# Tests of the datasheet's table generator

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import tables  # noqa: E402


def write_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


def test_nominal_cell_joins_and_scales(tmp_path):
    write_run(tmp_path, "ac", "tt", "q_low = 1.26574\nq_high = 1.37786\n")
    write_run(tmp_path, "burst", "tt", "ringing_mv = 6.7e-6\n")
    assert tables.cell(tmp_path, "tt", ["ac.q_low", "ac.q_high"], "{:.2f}") == "1.27 / 1.38"
    assert tables.cell(tmp_path, "tt", ["ac.q_high", "ac.q_low"], "{:.2f}") == "1.38 / 1.27"
    assert tables.cell(tmp_path, "tt", ["burst.ringing_mv*1000"], "{:.4f}") == "0.0067"


@pytest.mark.parametrize("order", [[9.0, 17.5, 12.25], [17.5, 12.25, 9.0]])
def test_sample_cell_gives_least_and_greatest(tmp_path, order):
    for index, value in enumerate(order, start=1):
        write_run(tmp_path, "threshold", f"ff_hot_sample_{index}", f"vth_mv = {value}\n")
    assert tables.cell(tmp_path, "ff_hot", ["threshold.vth_mv@samples"], "{:.2f}") == "9.00 to 17.50"


@pytest.mark.parametrize("order", [[0, 2, 0], [2, 0, 0]])
def test_sample_events_give_the_greatest(tmp_path, order):
    for index, value in enumerate(order, start=1):
        write_run(tmp_path, "idle", f"tt_sample_{index}", f"events = {value}\n")
    assert tables.cell(tmp_path, "tt", ["idle.events@samples"], "{:.0f}") == "2"


def test_figure_of_another_configuration_reads_its_run(tmp_path):
    write_run(tmp_path / "channel", "neuron", "ss_cold", "charge_fc = 37.2\n")
    write_run(tmp_path / "neuron", "neuron_charge", "ss_cold", "charge_fc = 56.297\n")
    channel = tmp_path / "channel"
    assert tables.cell(channel, "ss_cold", ["neuron/neuron_charge.charge_fc"], "{:.1f}") == "56.3"
    assert tables.cell(channel, "ss_cold", ["neuron.charge_fc"], "{:.1f}") == "37.2"
    with pytest.raises(tables.TableError, match="no run of neuron_charge"):
        tables.cell(channel, "tt", ["neuron/neuron_charge.charge_fc"], "{:.1f}")
    with pytest.raises(tables.TableError, match="no run of neuron_charge"):
        tables.cell(channel, "ss_cold", ["bias/neuron_charge.charge_fc"], "{:.1f}")


def test_missing_run_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no run of ac"):
        tables.cell(tmp_path, "tt", ["ac.q_low"], "{:.2f}")


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "ac", "tt", "q_low = garbled\n")
    with pytest.raises(tables.TableError, match="printed no q_low"):
        tables.cell(tmp_path, "tt", ["ac.q_low"], "{:.2f}")


def test_crossed_table_reads_the_record(tmp_path):
    path = tmp_path / "crossed.csv"
    path.write_text("# crossed corners, written by doc/crossed.py from revision abc1234\n"
                    "crossing,bench,figure,value\n"
                    '"ss, 1.62 V, 70 C",op,headroom_ut,4.03503\n'
                    '"ff, 1.62 V, 0 C",op,headroom_ut,5.4251\n'
                    '"ff, 1.62 V, 0 C",threshold,vth_mv_least,9.5\n'
                    '"ff, 1.62 V, 0 C",threshold,vth_mv_greatest,12.25\n')
    text = tables.crossed_table(path)
    assert "9.50 to 12.25" in text
    assert "     - 4.04" in text and "     - 5.43" in text
    assert "not run" in text


def test_crossed_table_leaves_out_another_configurations_row(tmp_path):
    path = tmp_path / "crossed.csv"
    path.write_text("# crossed corners\ncrossing,bench,figure,value\n"
                    '"ff, 1.62 V, 0 C",neuron,charge_fc,44.4\n'
                    '"ff, 1.62 V, 0 C",neuron_charge,charge_fc,99.9\n')
    text = tables.crossed_table(path)
    assert "44.4" in text and "ideal I_LK" in text
    assert "99.9" not in text and "neuron configuration" not in text


def test_crossed_table_shows_a_failed_run(tmp_path):
    path = tmp_path / "crossed.csv"
    path.write_text("# crossed corners\n# failed: op at ss, 1.62 V, 70 C: crash\ncrossing,bench,figure,value\n"
                    '"ff, 1.62 V, 0 C",op,headroom_ut,5.4251\n')
    text = tables.crossed_table(path)
    assert "run failed" in text and "5.43" in text


@pytest.mark.parametrize("body", ["# failed: op at nowhere: crash\ncrossing,bench,figure,value\n",
                                  "crossing,bench,figure,value\n",
                                  'crossing,bench,figure,value\n"ss, 1.62 V, 70 C",op,headroom_ut,abc\n',
                                  'crossing,bench,figure,value\n"ss, 1.62 V, 70 C",op,headroom_ut,nan\n'])
def test_crossed_table_refuses_bad_records(tmp_path, body):
    path = tmp_path / "crossed.csv"
    path.write_text(body)
    with pytest.raises(tables.TableError):
        tables.crossed_table(path)


def test_crossed_table_without_record_fails(tmp_path):
    with pytest.raises(OSError):
        tables.crossed_table(tmp_path / "missing.csv")


def test_splice_replaces_only_the_marked_table():
    text = "Head\n.. crossed corners table begins\nold\n.. crossed corners table ends\nTail\n"
    spliced = tables.splice(text, "crossed corners", "new\n")
    assert spliced == "Head\n.. crossed corners table begins\n\nnew\n\n.. crossed corners table ends\nTail\n"
    assert tables.splice(spliced, "crossed corners", "new\n") == spliced


@pytest.mark.parametrize("text", ["no markers\n", ".. characteristics table begins\n",
                                  ".. characteristics table begins\n.. characteristics table ends\n"
                                  ".. characteristics table begins\n.. characteristics table ends\n"])
def test_splice_without_one_pair_of_markers_fails(text):
    with pytest.raises(tables.TableError):
        tables.splice(text, "characteristics", "new\n")


def model_run(root, text):
    write_run(root, "model", "tt", text)
    (root / "spec" / "model" / "tt" / "command.log").write_text(text)
    (root / "spec" / "model" / "tt" / "run.log").unlink()


def rate_lines(low, high):
    lines = []
    for prefix, levels in (("", tables.LEVELS_LOW), ("high_", tables.LEVELS_HIGH)):
        for level in levels:
            lines.append(f"rate_{prefix}{level}mv = {low}\nmodel_rate_{prefix}{level}mv = {high}\n")
    return "".join(lines) + "error_pct = 4.2\nerror_high_pct = 0.99\n"


def test_rate_table_gives_the_error(tmp_path):
    model_run(tmp_path, rate_lines(1000, 1100))
    text = tables.rate_table(tmp_path, "abc1234")
    assert "     - 10\n" in text
    assert "4.2 / 0.99" in text


def test_rate_table_without_a_level_fails(tmp_path):
    model_run(tmp_path, rate_lines(1000, 1100).replace("rate_high_200mv = 1000\n", ""))
    with pytest.raises(tables.TableError, match="rate_high_200mv"):
        tables.rate_table(tmp_path, "abc1234")


def test_parameter_table_without_the_model_run_fails(tmp_path):
    with pytest.raises(tables.TableError, match="model bench"):
        tables.parameter_table(tmp_path, "abc1234")


@pytest.mark.parametrize("order", [[9.0, 11.0, 10.0], [11.0, 10.0, 9.0]])
def test_spread_table_gives_least_greatest_mean_and_sigma(tmp_path, order):
    for corner in tables.CORNERS:
        for index, value in enumerate(order, start=1):
            write_run(tmp_path, "threshold", f"{corner}_sample_{index}", f"vth_mv = {value}\n")
            write_run(tmp_path, "idle", f"{corner}_sample_{index}", f"rest_vd_mv = {value - 10}\n")
    for index, value in enumerate(order, start=1):
        write_run(tmp_path, "offset", f"tt_sample_{index}", f"vos_mv = {value - 10}\n")
    text = tables.spread_table(tmp_path, "abc1234")
    assert "9.00 / 11.00 / 10.00 / 1.00" in text
    assert "-1.00 / 1.00 / 0.00 / 1.00" in text


def test_signoff_tables_join_under_one_header(tmp_path):
    for name, row in (("channel", "| cf | at most 25 | 7 |"), ("sos", "| area | | 30840 |")):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "table.md").write_text(f"| Row | Limit | Worst |\n|---|---|---|\n{row}\n")
    text = tables.signoff_table([tmp_path / "channel", tmp_path / "sos"], "abc1234")
    assert text.count("| Row |") == 1
    assert "| cf | at most 25 | 7 |" in text and "| area | | 30840 |" in text


def test_signoff_table_without_rows_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(tables.TableError):
        tables.signoff_table([tmp_path], "abc1234")


def test_markdown_splice():
    text = "A\n<!-- results table begins -->\nold\n<!-- results table ends -->\nB\n"
    assert tables.splice(text, "results", "new\n", markdown=True) == \
        "A\n<!-- results table begins -->\n\nnew\n\n<!-- results table ends -->\nB\n"
