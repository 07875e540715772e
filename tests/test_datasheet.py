import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "hyddcc.toml"


@pytest.fixture
def case(tmp_path):
    """A copy of the fixture, so a test may break it."""
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def summaries(case):
    run = datasheet.collect(case / "run", case / "hyddcc.toml")
    return {s.row.name: s for s in run.summaries}


def row(minimum=None, maximum=None, unit="dB", stretch=False):
    return datasheet.Row(name="r", figure="b.f", minimum=minimum, maximum=maximum, unit=unit,
                         locked=True, stretch=stretch)


def point(value, corner="typical", vcm=None, sample=None):
    params = {"vcm": vcm} if vcm else {}
    return datasheet.Value("r", corner, params, sample, value, "dB")


# reading the run

def test_known_figures():
    s = summaries(CASES)
    gain = s["gain"]
    assert (gain.low, gain.high) == (39.5, 40.6)
    assert gain.typical == "39.90 / 40.10"
    assert gain.status == "met"
    assert gain.source == "extracted"
    assert len(gain.values) == 4


def test_unmet_and_worst_point():
    s = summaries(CASES)
    bandwidth = s["bandwidth"]
    assert bandwidth.status == "unmet"
    assert bandwidth.worst.value == 2.5
    assert bandwidth.worst.where == "slow_hot vcm=1.3"


def test_seed_rows():
    s = summaries(CASES)
    assert (s["offset"].low, s["offset"].high) == (0.4, 4.0)
    assert s["offset"].typical == "1.200"
    gap = s["testmode_cmrr_gap"]
    assert gap.status == "unmet"
    assert gap.worst.value == -3.0 and gap.worst.sample == 2
    assert gap.reason == "unmet, out of reach: best figure +3.8 dB"


def test_stretch_row_is_marked():
    assert summaries(CASES)["noise"].status == "missed (stretch)"


def test_sources():
    s = summaries(CASES)
    assert s["offset"].source == "schematic"
    assert s["noise"].source == "extracted"
    assert s["testmode_cmrr_gap"].source == "extracted"
    assert s["model_cmrr"].source == "model"
    # extracted cells but a deck that never places the core
    assert s["rofb_peaking"].source == "schematic"


def test_core_instance():
    assert datasheet.instantiates_core("XC a b\n+ c d hyddcc_core\n")
    assert datasheet.instantiates_core("xdut a b hyddcc_core m=1\n")
    assert not datasheet.instantiates_core("* XC a b hyddcc_core\n")
    assert not datasheet.instantiates_core(".subckt hyddcc_core a b\n")
    assert not datasheet.instantiates_core("XC a hyddcc_core_b\n")


def test_cells_header(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* hyddcc_core\n.subckt x\n")
    assert not datasheet.cells_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n"
                                          "* hyddcc_core, extracted by Magic\n.subckt x\n")
    assert datasheet.cells_extracted(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cells_extracted(tmp_path)


def test_runs_of_one_bench_must_agree(case):
    cells = case / "run" / "spec" / "ac" / "slow_hot_vcm_2.0" / "cells.spice"
    cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(datasheet.DatasheetError, match="bench ac"):
        summaries(case)


# worst, least and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit(order):
    values = [point(80.9), point(124.8), point(93.2)][::order]
    assert datasheet.pick_worst(values, row(minimum=60)).value == 80.9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit(order):
    values = [point(0.02), point(2.9), point(1.8)][::order]
    assert datasheet.pick_worst(values, row(maximum=5)).value == 2.9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window(order):
    # 41.2 lies 0.3 dB from the top, 38.9 lies 0.4 dB from the bottom
    values = [point(38.9), point(40.0), point(41.2)][::order]
    assert datasheet.pick_worst(values, row(minimum=38.5, maximum=41.5)).value == 41.2
    values = [point(38.6), point(40.0), point(41.2)][::order]
    assert datasheet.pick_worst(values, row(minimum=38.5, maximum=41.5)).value == 38.6


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest(order):
    values = [point(3.0, vcm="1.3"), point(1.0, "slow_hot", "1.3"), point(2.0, vcm="2.0")]
    summary = datasheet.summarize(datasheet.Row("r", "b.f", 0.5, None, "dB", True),
                                  values[::order])
    assert (summary.low, summary.high) == (1.0, 3.0)
    assert summary.typical == "3.000 / 2.000"
    assert summary.worst.value == 1.0


def test_outside_either_side_is_unmet():
    window = row(minimum=38.5, maximum=41.5)
    assert datasheet.summarize(window, [point(41.6)]).status == "unmet"
    assert datasheet.summarize(window, [point(38.4)]).status == "unmet"
    assert datasheet.summarize(window, [point(38.5)]).status == "met"


# missing and garbled input

def run_main(case, out):
    datasheet.main([str(case / "run"), "abc1234", "--config", str(case / "hyddcc.toml"),
                    "--out", str(out)])


def test_missing_values(case, tmp_path):
    (case / "run" / "spec" / "values.csv").unlink()
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        run_main(case, out)
    assert not (out / "datasheet.md").exists()


def test_missing_values_exits_nonzero(case, tmp_path):
    (case / "run" / "spec" / "values.csv").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"),
                             str(case / "run"), "abc1234", "--config", str(case / "hyddcc.toml"),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("line, message", [
    ("gain,fast_cold vcm=1.3,forty,dB,schematic", "not a number"),
    ("gain,fast_cold vcm=1.3,nan,dB,schematic", "the value is nan"),
    ("gain,fast_cold vcm=1.3,40.0,dB", "4 fields"),
    ("gain,fast_cold vcm=1.3,40.0,dB,schematic,extra", "6 fields"),
    ("gain,warm vcm=1.3,40.0,dB,schematic", "cannot read the point"),
    ("gain,fast_cold vcm=1.3 seed 4,40.0,dB,schematic", "cannot read the point"),
    ("gain,typical vcm=1.3,39.0,dB,schematic", "given twice"),
    (",fast_cold,1.0,dB,schematic", "no row name"),
    ("gain,fast_cold vcm=1.3,40.0,mV,schematic", "the run gives 'mV'"),
])
def test_garbled_line(case, tmp_path, line, message):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(datasheet.DatasheetError, match=message):
        run_main(case, out)
    assert not (out / "datasheet.md").exists()


def test_garbled_header(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("row,value\n" + values.read_text().split("\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError, match="header"):
        summaries(case)


def test_report_that_disagrees_fails(case):
    report = case / "run" / "report.json"
    data = json.loads(report.read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "bandwidth":
            item["status"] = "pass"
    report.write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="bandwidth"):
        summaries(case)


def test_model_figure_missing_fails(case):
    log = case / "run" / "spec" / "model" / "typical_vcm_2.0" / "command.log"
    log.write_text(log.read_text().replace("tr_bw_mhz = 10.5\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="tr_bw_mhz"):
        summaries(case)


def test_model_figure_not_a_number_fails(case):
    log = case / "run" / "spec" / "model" / "typical_vcm_1.3" / "command.log"
    log.write_text(log.read_text().replace("cmrr_err_db = 2.5", "cmrr_err_db = nan"))
    with pytest.raises(datasheet.DatasheetError, match="cmrr_err_db"):
        summaries(case)


def test_model_curves_garbled_fails(case):
    curves = case / "run" / "spec" / "model" / "typical_vcm_1.3" / "model_curves.txt"
    curves.write_text(curves.read_text() + "2e7 40.0 90.0\n")
    with pytest.raises(datasheet.DatasheetError, match="model_curves"):
        summaries(case)


# the document

def text(case):
    return datasheet.build(case / "run", "abc1234", config=case / "hyddcc.toml", plots=False)[0]


def table_line(document, name):
    lines = [line for line in document.splitlines() if f"(`{name}`)" in line]
    assert len(lines) == 1, name
    return lines[0]


def test_rows_not_run_are_printed():
    document = text(CASES)
    assert "**not run**" in table_line(document, "flow_setup_slack")
    assert "**not run**" in table_line(document, "extra_row")
    assert "the flow is not built" in document


def test_every_locked_row_appears():
    document = text(CASES)
    for row in datasheet.load_rows(CONFIG):
        if row.locked:
            table_line(document, row.name)


def test_table_cells():
    line = table_line(text(CASES), "gain")
    assert "| 39.50 | 39.90 / 40.10 | 40.60 | dB | 38.5 to 41.5 | met | extracted |" in line
    assert "**unmet**" in table_line(text(CASES), "bandwidth")
    assert "missed (stretch)" in table_line(text(CASES), "noise")


def test_run_is_named():
    document = text(CASES)
    assert document.splitlines()[2].startswith("Generated by `doc/datasheet.py` from the "
                                               "sign-off run on commit abc1234")
    assert "Sign-off run on commit abc1234" in document


def test_model_present():
    document = text(CASES)
    assert "| typical | 1.3 | 40.00 / 39.90 | 10.00 / 11.00 | 118.0 / 120.0 | 92.00 / 94.50 " \
           "| 2.500 |" in document
    assert "not in this run" not in document.split("## Model")[1].split("##")[0]


def test_model_absent(case):
    shutil.rmtree(case / "run" / "spec" / "model")
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("model_cmrr")))
    document = text(case)
    assert "The Verilog-A model is not in this run" in document
    assert "**not run**" in table_line(document, "model_cmrr")


def test_own_rows_chosen():
    document = text(CASES)
    table_line(document, "rofb_peaking")
    assert "op_fallbacks" not in document


# plots

def modes(table):
    """Drive columns (time, vdd, s1..s6, pd, complements) for each mode in turn, 1 us each."""
    rows = []
    for k, mode in enumerate(table):
        states = [1, 0, 1, 0, 0, 0, 0]
        if mode == 1:
            states = [1, 0, 0, 1, 0, 0, 0]
        elif mode == 2:
            states = [0, 1, 1, 0, 0, 0, 0]
        elif mode == 3:
            states = [1, 0, 1, 0, 1, 0, 0]
        elif mode == 4:
            states = [1, 0, 1, 0, 0, 1, 0]
        elif mode == 5:
            states = [1, 0, 1, 0, 0, 0, 1]
        for t in np.linspace(k * 1e-6, (k + 1) * 1e-6, 10, endpoint=False):
            rows.append([t, 3.3] + [3.3 * x for x in states] + [3.3 * (1 - x) for x in states])
    return np.array(rows)


def test_modes_from_drives():
    drives = modes([2, 0, 3, 1, 4, 5])
    found = datasheet.modes_from_drives(drives)
    assert list(found[::10]) == [2, 0, 3, 1, 4, 5]


def write_waves(case):
    spec = case / "run" / "spec"
    freq = np.logspace(3, 8, 41)
    gain = 100 / (1 + 1j * freq / 1e7)
    common = 1e-5 * (1 + 1j * freq / 1e5)
    for folder in (spec / "ac").iterdir():
        np.savetxt(folder / "ac_out.txt", np.column_stack([freq, gain.real, gain.imag]))
    folder = spec / "cmrr" / "typical_vcm_1.3"
    folder.mkdir(parents=True)
    shutil.copy(spec / "ac" / "typical_vcm_1.3" / "cells.spice", folder)
    shutil.copy(spec / "ac" / "typical_vcm_1.3" / "run.sp", folder)
    np.savetxt(folder / "cm_out.txt", np.column_stack(
        [np.column_stack([freq, common.real, common.imag])] * 7))
    np.savetxt(folder / "dm_out.txt", np.column_stack([freq, gain.real, gain.imag]))
    for vcm in ("1.3", "2.0"):
        folder = spec / "powerup" / f"typical_vcm_{vcm}"
        folder.mkdir(parents=True)
        shutil.copy(spec / "ac" / "typical_vcm_1.3" / "cells.spice", folder)
        shutil.copy(spec / "ac" / "typical_vcm_1.3" / "run.sp", folder)
        time = np.linspace(0, 100e-6, 2001)
        ref = np.minimum(time / 10e-6, 1) * 1.65
        out = ref + 0.2 * ((time > 50e-6) & (time < 60e-6))
        np.savetxt(folder / "pu_wave.txt", np.column_stack([time, out, time, ref, time, ref]))
    folder = spec / "testmode" / "typical"
    folder.mkdir(parents=True)
    shutil.copy(spec / "ac" / "typical_vcm_1.3" / "cells.spice", folder)
    shutil.copy(spec / "ac" / "typical_vcm_1.3" / "run.sp", folder)
    drives = modes([0, 1, 2, 3, 0])
    drives[:, 0] *= 20
    time = drives[:, 0]
    analog = np.column_stack([time, 1.65 + 0.1 * np.sin(2e5 * np.pi * time)] +
                             [np.zeros_like(time)] * 4)
    np.savetxt(folder / "tm_analog.dat", analog, header="time out vin vy3 vid vtp", comments="")
    np.savetxt(folder / "tm_drives.dat", drives, header="time vdd s1 s2 s3 s4 s5 s6 pd s1b s2b "
               "s3b s4b s5b s6b pdb", comments="")


def test_frequency_curves(case):
    write_waves(case)
    curves = datasheet.frequency_curves(case / "run")
    freq, gain = curves[("typical", "1.3")]["gain"]
    assert gain[0] == pytest.approx(40.0, abs=1e-3)
    assert gain[np.argmin(abs(freq - 1e7))] == pytest.approx(40.0 - 3.01, abs=0.05)
    freq, cmrr = curves[("typical", "1.3")]["cmrr"]
    assert cmrr[0] == pytest.approx(140.0, abs=1e-3)
    assert ("slow_hot", "2.0") in curves and "cmrr" not in curves[("slow_hot", "2.0")]


def test_transient_time_points_must_agree(tmp_path):
    data = np.array([[0.0, 1.0, 0.0, 2.0], [1e-9, 1.1, 2e-9, 2.1]])
    np.savetxt(tmp_path / "wave.txt", data)
    with pytest.raises(datasheet.DatasheetError, match="sweep points"):
        datasheet.read_tran(tmp_path / "wave.txt", 2)


def test_plots_written(case, tmp_path):
    import matplotlib  # noqa: F401
    write_waves(case)
    out = tmp_path / "out"
    out.mkdir()
    run_main(case, out)
    document = (out / "datasheet.md").read_text()
    for name in ("datasheet_frequency.png", "datasheet_mismatch.png", "datasheet_powerup.png",
                 "datasheet_modes.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 200_000
        assert f"({name})" in document


def test_garbled_wave_writes_nothing(case, tmp_path):
    import matplotlib  # noqa: F401
    write_waves(case)
    wave = case / "run" / "spec" / "powerup" / "typical_vcm_1.3" / "pu_wave.txt"
    wave.write_text(wave.read_text() + "1e-4 1.65\n")
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="pu_wave"):
        run_main(case, out)
    assert list(out.iterdir()) == []


# seed statistics

def test_seed_statistics_known():
    r = datasheet.Row(name="offset", figure="mismatch.offset_mv", minimum=None, maximum=5,
                      unit="mV", locked=True, samples=3)
    values = [point(v, vcm="1.3", sample=k) for k, v in enumerate([1.0, 2.0, 4.0], start=1)]
    values += [point(9.0, vcm="2.0", sample=1), point(11.0, vcm="2.0", sample=2)]
    for v in values:
        v.row = "offset"
    lines = datasheet.seed_statistics(values, [r])
    assert [line[1] for line in lines] == ["typical vcm=1.3", "typical vcm=2.0"]
    first = lines[0]
    assert first[2:7] == ("3", "2.333", "1.528", "1.000", "4.000")
    assert lines[1][3:5] == ("10.00", "1.414")


def test_seed_statistics_one_seed_fails():
    r = datasheet.Row(name="offset", figure="mismatch.offset_mv", minimum=None, maximum=5,
                      unit="mV", locked=True, samples=20)
    v = point(1.0, sample=1)
    v.row = "offset"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.seed_statistics([v], [r])


def test_seed_statistics_in_the_datasheet(case):
    text, _ = datasheet.build(case / "run", "abc1234", config=case / "hyddcc.toml", plots=False)
    assert "Sigma" in text


# loop screen and power-down sections

def own_summary(name, unit, minimum, maximum, numbers):
    r = datasheet.Row(name=name, figure="b.f", minimum=minimum, maximum=maximum, unit=unit,
                      locked=False)
    values = [datasheet.Value(name, c, {}, None, v, unit)
              for c, v in zip(datasheet.CORNERS, numbers)]
    return datasheet.summarize(r, values)


def test_screen_section_gives_bands_and_figures():
    by_name = {"screen_gain": own_summary("screen_gain", "dB", -6.1, -0.1, [-3.1, -3.2]),
               "screen_out_dc": own_summary("screen_out_dc", "mV", -500, 500, [4.1, 4.9])}
    text = "\n".join(datasheet.screen_section(by_name))
    assert "-6.1 to -0.1 dB" in text
    assert "-500 to 500 mV" in text
    assert "-3.200 to -3.100 dB" in text


def test_screen_section_without_its_bench():
    text = "\n".join(datasheet.screen_section({}))
    assert "not in this run" in text


def test_powerdown_section_needs_every_row():
    by_name = {"pd_idd_typical": own_summary("pd_idd_typical", "uA", None, 1, [0.009]),
               "pd_idd": own_summary("pd_idd", "uA", None, 10, [0.009, 0.027]),
               "pd_iddl": own_summary("pd_iddl", "uA", None, 1, [0.1, 0.2])}
    assert "not in this run" in "\n".join(datasheet.powerdown_section(by_name))
    by_name["pd_wake"] = own_summary("pd_wake", "us", None, 20, [1.2, 1.5])
    text = "\n".join(datasheet.powerdown_section(by_name))
    assert "<= 20 us" in text
    assert "1.200 to 1.500 us" in text
