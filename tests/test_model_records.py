"""Model record tests: parameter files, sweeps, trim errors and the records document."""

import json

import pytest

from bantos import model_records, trim
from bantos.model_records import RecordError, TEMPERATURES


def write_parameters(run, corner, parameters):
    folder = run / "spec" / "model" / f"{corner}_temp_27"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(parameters if isinstance(parameters, str) else json.dumps(parameters))


def test_reads_each_corner_in_lock_order(tmp_path):
    write_parameters(tmp_path, "ff_125C_3v6", {"trim_step": 1.2e-3})
    write_parameters(tmp_path, "tt_27C_3v3", {"trim_step": 1.3e-3})
    found = model_records.corner_parameters(tmp_path)
    assert list(found) == ["tt_27C_3v3", "ff_125C_3v6"]
    assert found["tt_27C_3v3"]["trim_step"] == 1.3e-3


@pytest.mark.parametrize("parameters", ['{"trim_step": ', '{"trim_step": "fast"}', '{"trim_step": NaN}'])
def test_garbled_parameters_fail(tmp_path, parameters):
    write_parameters(tmp_path, "tt_27C_3v3", parameters)
    with pytest.raises(RecordError):
        model_records.corner_parameters(tmp_path)


def test_run_without_model_bench_fails(tmp_path):
    with pytest.raises(RecordError):
        model_records.corner_parameters(tmp_path)


def sweep_file(path, rows):
    path.write_text("".join(f" {temp:.6e}  {vout:.6e}\n" for temp, vout in rows))
    return path


def test_reads_a_whole_sweep(tmp_path):
    rows = [(temp, trim.ideal(temp)) for temp in TEMPERATURES]
    found = model_records.read_sweep(sweep_file(tmp_path / "code_64", rows))
    assert found[0] == (-40.0, pytest.approx(1.3989)) and found[-1][0] == 125.0


def test_short_or_garbled_sweep_fails(tmp_path):
    rows = [(temp, 1.8) for temp in TEMPERATURES]
    with pytest.raises(RecordError):
        model_records.read_sweep(sweep_file(tmp_path / "short", rows[:-1]))
    garbled = sweep_file(tmp_path / "garbled", rows)
    garbled.write_text(garbled.read_text().replace("1.800000e+00", "1.8volt", 1))
    with pytest.raises(RecordError):
        model_records.read_sweep(garbled)
    with pytest.raises(RecordError):
        model_records.read_sweep(tmp_path / "absent")


def curves(slope_error_v):
    """Every code with the trim law, and a slope error of slope_error_v per 98 C about 27 C."""
    return {code: [(float(temp), trim.ideal(temp) * (1 + trim.STEP * (code - 64)) + slope_error_v * (temp - 27) / 98)
                   for temp in TEMPERATURES] for code in model_records.CODES}


def test_trimmed_error_known_answer():
    code, errors = model_records.trimmed_error(curves(3e-3))
    assert code == 64
    table = dict(errors)
    assert table[125.0] == pytest.approx(0.5, abs=1e-6)
    assert table[-40.0] == pytest.approx(-0.5 * 67 / 98, abs=1e-6)
    assert model_records.worst(errors) == (pytest.approx(0.5, abs=1e-6), 125.0)


def test_trimmed_error_picks_the_code():
    # 2 % high at 27 C needs 16 codes down
    shifted = {code: [(temp, vout * 1.02) for temp, vout in rows] for code, rows in curves(0).items()}
    code, errors = model_records.trimmed_error(shifted)
    assert code == 48


def test_worst_error_in_both_orders():
    assert model_records.worst([(-40.0, -0.6), (125.0, 0.5)]) == (0.6, -40.0)
    assert model_records.worst([(-40.0, -0.5), (125.0, 0.6)]) == (0.6, 125.0)
    with pytest.raises(RecordError):
        model_records.worst([])


def test_record_replaces_only_its_block(tmp_path):
    document = tmp_path / "records.rst"
    document.write_text("Head\n\n.. error record\n\nold\n\n.. end of error record\n\nTail\n")
    model_records.record(document, "error", "make model-error", "new table")
    text = document.read_text()
    assert "old" not in text and "new table" in text and "Made by ``make model-error``." in text
    assert text.startswith("Head") and text.endswith("Tail\n")


def test_record_without_its_place_fails(tmp_path):
    document = tmp_path / "records.rst"
    document.write_text("Head\n")
    with pytest.raises(RecordError):
        model_records.record(document, "transfer", "make model-transfer", "table")


def test_simple_table_lines_up():
    table = model_records.simple_table(["Corner", "Code"], [["tt", 52], ["ss_n40C_3v0", 7]])
    lines = table.splitlines()
    assert lines[0] == "===========  ===="
    assert lines[4] == "ss_n40C_3v0  7"


def test_parameter_table_scales_to_its_units():
    parameters = {name: 1.0 for name in model_records.UNITS}
    parameters.update(ptat_gain=6.1556e-3, idd_pd=2.8362e-6)
    table = model_records.parameter_table({"tt_27C_3v3": parameters, "ff_125C_3v6": dict(parameters, ptat_gain=6.2e-3)})
    rows = {line.split()[0]: line.split()[1:] for line in table.splitlines()[3:-1]}
    assert rows["``ptat_gain``"] == ["mV/K", "6.1556", "6.2"]
    assert rows["``idd_pd``"] == ["uA", "2.8362", "2.8362"]


def test_parameter_table_needs_every_parameter():
    with pytest.raises(RecordError):
        model_records.parameter_table({"tt_27C_3v3": {"ptat_gain": 6e-3}})
