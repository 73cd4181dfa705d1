# Datasheet plot readers

import shutil
import struct
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
import png_comment  # noqa: E402

EXTRACTED = "* The cells of bench x\n* slicer_core, extracted by Magic\n.subckt slicer_core inp inm\n.ends\n"
SCHEMATIC = "* The cells of bench x\n.subckt slicer_core inp inm\n.ends\n"


def run_folder(tmp_path, values=CASES / "values.csv", name="run"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values, folder / "spec" / "values.csv")
    return folder


def bench_run(folder, bench, name, log="", cells=EXTRACTED, files=None):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "cells.spice").write_text(cells)
    for file_name, text in (files or {}).items():
        (run / file_name).write_text(text)
    return run


def tiny_png(path):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    path.write_bytes(png_comment.SIGNATURE + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b""))
    return path


# Where column

@pytest.mark.parametrize("text, corner, params, sample", [
    ("tt", "tt", {}, None),
    ("fast", "fast", {}, None),
    ("tt vref=0.55", "tt", {"vref": 0.55}, None),
    ("fast vref=0.65", "fast", {"vref": 0.65}, None),
    ("slow vref=0.6 sample 1", "slow", {"vref": 0.6}, 1),
    ("tt vref=0.6 sample 8", "tt", {"vref": 0.6}, 8),
    ("slow temp=85 vref=0.6", "slow", {"temp": 85.0, "vref": 0.6}, None),
    ("slow temp=-20 vref=0.6 sample 12", "slow", {"temp": -20.0, "vref": 0.6}, 12),
])
def test_where_forms(text, corner, params, sample):
    where = plots.parse_where(text)
    assert where.corner == corner
    assert dict(where.params) == params
    assert where.sample == sample


def test_where_matches_exactly():
    hot = plots.parse_where("slow temp=85 vref=0.6")
    assert hot.matches("slow", temp=85, vref=0.6)
    assert not hot.matches("slow", vref=0.6)
    assert not plots.parse_where("slow vref=0.6").matches("slow", temp=85, vref=0.6)
    assert not plots.parse_where("slow vref=0.6 sample 1").matches("slow", vref=0.6)
    assert not plots.parse_where("tt vref=0.65").matches("tt", vref=0.6)


@pytest.mark.parametrize("text", [
    "", "tt vref=", "tt vref=abc", "tt sample x", "tt sample 1 vref=0.6", "tt  vref=0.6",
    "tt vref=0.6 vref=0.6", "vref=0.6", "tt vref=0.6 sample",
])
def test_where_garbled_fails(text):
    with pytest.raises(plots.PlotError):
        plots.parse_where(text)


# Values file

def test_figures_by_corner_and_vref(tmp_path):
    runs = plots.Runs([run_folder(tmp_path)])
    known = {("tt", 0.6): 0.5, ("slow", 0.6): 0.9, ("fast", 0.6): 0.4}
    for (corner, vref), value in known.items():
        assert runs.figure("delay_vref600", "ns", corner, vref=vref) == value
    known = {("tt", 0.55): 0.6, ("tt", 0.65): 0.55, ("slow", 0.55): 1.2, ("slow", 0.65): 1.3,
             ("fast", 0.55): 0.45, ("fast", 0.65): 0.35}
    for (corner, vref), value in known.items():
        assert runs.figure("delay_vref_drift", "ns", corner, vref=vref) == value
    assert runs.figure("delay_vref600_slow_hot", "ns", "slow", temp=85, vref=0.6) == 0.8
    assert runs.figure("mux_delay", "ps", "fast") == 36.4


def test_samples_by_corner(tmp_path):
    runs = plots.Runs([run_folder(tmp_path)])
    assert runs.samples("offset_trimmed", "mV", "tt", vref=0.6) == {1: 0.75, 2: 1.5}
    assert runs.samples("offset_trimmed", "mV", "slow", vref=0.6) == {1: 0.25, 2: 3.5}
    assert runs.samples("offset_trimmed", "mV", "fast", vref=0.6) == {1: 0.5, 2: 2.25}
    assert runs.samples("offset_untrimmed", "mV", "tt", vref=0.6) == {1: -7.5}


def test_missing_row_or_value_fails(tmp_path):
    runs = plots.Runs([run_folder(tmp_path)])
    with pytest.raises(plots.PlotError):
        runs.figure("delay_vref600", "ns", "tt", vref=0.55)
    with pytest.raises(plots.PlotError):
        runs.figure("no_such_row", "ns", "tt", vref=0.6)
    with pytest.raises(plots.PlotError):
        runs.samples("offset_trimmed", "mV", "tt", vref=0.65)
    with pytest.raises(plots.PlotError):
        runs.figure("delay_vref600", "ps", "tt", vref=0.6)


def test_figure_in_two_folders_fails(tmp_path):
    runs = plots.Runs([run_folder(tmp_path, name="first"), run_folder(tmp_path, name="second")])
    with pytest.raises(plots.PlotError):
        runs.figure("delay_vref600", "ns", "tt", vref=0.6)
    with pytest.raises(plots.PlotError):
        runs.samples("offset_trimmed", "mV", "tt", vref=0.6)


def test_bad_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.Runs([tmp_path / "missing"])
    text = (CASES / "values.csv").read_text()
    cases = {
        "no_netlist.csv": text.replace("row,where,value,unit,netlist", "row,where,value,unit"),
        "garbled.csv": text.replace("0.5,ns", "0.5x,ns", 1),
        "short.csv": text + "delay_vref600,tt vref=0.6\n",
        "bad_where.csv": text + "delay_vref600,tt vref=zero,0.5,ns,schematic\n",
        "empty.csv": "row,where,value,unit,netlist\n",
    }
    for name, case in cases.items():
        path = tmp_path / name
        path.write_text(case)
        with pytest.raises(plots.PlotError):
            plots.read_values(path)


# Run folders

def test_run_folder_names(tmp_path):
    folder = run_folder(tmp_path)
    hot = bench_run(folder, "slice", "slow_temp_85_vref_0.6")
    sample = bench_run(folder, "calib", "tt_vref_0.6_sample_3")
    drift = bench_run(folder, "slice", "tt_vref_0.55")
    runs = plots.Runs([folder])
    assert runs.run("slice", "slow", 0.6, temp=85) == hot
    assert runs.run("calib", "tt", 0.6, sample=3) == sample
    assert runs.run("slice", "tt", 0.55) == drift
    assert runs.vrefs("slice", "tt") == [0.55]
    with pytest.raises(plots.PlotError):
        runs.run("slice", "slow", 0.6)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_sum = 9.9e-01\ndelay_sum_ns = 0.99269\ntrip_minus1_mv = -2.25\nidd_ua = 1\nidd_ua = 2\n")
    assert plots.read_printed(log, ("delay_sum_ns", "trip_minus1_mv")) == {"delay_sum_ns": 0.99269, "trip_minus1_mv": -2.25}
    with pytest.raises(plots.PlotError):
        plots.read_printed(log, ("trip_plus1_mv",))
    with pytest.raises(plots.PlotError):
        plots.read_printed(log, ("idd_ua",))
    log.write_text("trip_minus1_mv = nan\n")
    with pytest.raises(plots.PlotError):
        plots.read_printed(log, ("trip_minus1_mv",))
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path / "missing.log", ("trip_minus1_mv",))


def test_core_netlist(tmp_path):
    folder = run_folder(tmp_path)
    extracted = bench_run(folder, "slice", "tt_vref_0.6")
    schematic = bench_run(folder, "slice", "slow_vref_0.6", cells=SCHEMATIC)
    neither = bench_run(folder, "slice", "fast_vref_0.6", cells="* no core\n")
    assert plots.core_netlist(extracted) == "extracted core"
    assert plots.core_netlist(schematic) == "schematic core"
    with pytest.raises(plots.PlotError):
        plots.core_netlist(neither)
    with pytest.raises(plots.PlotError):
        plots.one_netlist([extracted, schematic])


def test_run_source(tmp_path):
    simulated = bench_run(run_folder(tmp_path, name="sim"), "slice", "tt_vref_0.6")
    signed_off = run_folder(tmp_path, name="signoff")
    (signed_off / "report.json").write_text("{}")
    signed_off_run = bench_run(signed_off, "slice", "tt_vref_0.6")
    assert plots.run_source([simulated]) == "signoff sim run"
    assert plots.run_source([signed_off_run]) == "sign-off run"
    assert plots.run_source([simulated, signed_off_run]) == "sign-off and signoff sim runs"
    assert plots.describe([signed_off_run]) == "extracted core, sign-off run"


def test_trim_data(tmp_path):
    folder = run_folder(tmp_path)
    for offset, corner in enumerate(plots.CORNERS):
        for vref in (0.6, 0.65):
            trips = [-20 + offset, 2.25, 4.25, 6.5, 8.75, 37.0 - vref]
            log = "".join(f"{name} = {value}\n" for name, value in zip(plots.TRIM_FIGURES, trips))
            bench_run(folder, "trim", f"{corner}_vref_{vref:g}", log=f"lsb_mv = 2.1\n{log}")
    data, netlist = plots.trim_data(plots.Runs([folder]))
    assert list(data) == [0.6, 0.65]
    assert data[0.6]["slow"] == [-19, 2.25, 4.25, 6.5, 8.75, 36.4]
    assert data[0.65]["fast"][0] == -18
    assert netlist == "extracted core, signoff sim run"

    # vref 0.65 V at two corners alone
    (folder / "spec" / "trim" / "fast_vref_0.65" / "run.log").unlink()
    shutil.rmtree(folder / "spec" / "trim" / "fast_vref_0.65")
    with pytest.raises(plots.PlotError):
        plots.trim_data(plots.Runs([folder]))


def test_trim_figure_missing_fails(tmp_path):
    folder = run_folder(tmp_path)
    for corner in plots.CORNERS:
        bench_run(folder, "trim", f"{corner}_vref_0.6", log="lsb_mv = 2.1\nsystematic_offset_mv = 5.3\n")
    with pytest.raises(plots.PlotError):
        plots.trim_data(plots.Runs([folder]))


# Yield record

def test_yield_record():
    columns = plots.read_yield(CASES / "yield_tt.csv")
    assert list(columns["wake"]) == [1, 2, 3]
    assert list(columns["offset_after_mv"]) == [0.75, -1.25, 0.5]
    assert list(columns["offset_before_mv"]) == [5.25, -3.5, 12.0]
    assert list(columns["code"]) == [-2, 1, -5]


def test_bad_yield_record_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_yield(tmp_path / "tt.csv")
    text = (CASES / "yield_tt.csv").read_text()
    cases = {
        "no_after.csv": text.replace("offset_after_mv", "offset_mv"),
        "garbled.csv": text.replace("0.75", "0.75mV"),
        "wake_twice.csv": text.replace("\n2,", "\n1,"),
        "no_wakes.csv": text.splitlines()[0] + "\n",
    }
    for name, case in cases.items():
        path = tmp_path / name
        path.write_text(case)
        with pytest.raises(plots.PlotError):
            plots.read_yield(path)


# Slice record

def waveform_file(path, tplh=0.4e-9, tphl=0.6e-9, vdd=1.08, inverted=False):
    # pad crosses vref 0.6 V upwards at 2 ns and downwards at 4.5 ns, out crosses vdd/2 after each delay
    time = np.arange(0, 7e-9, 1e-12)
    pad = np.interp(time, [0, 1.75e-9, 2.25e-9, 4.25e-9, 4.75e-9, 7e-9], [0.45, 0.45, 0.75, 0.75, 0.45, 0.45])
    vref = np.full_like(time, 0.6)
    rise, fall = 2e-9 + tplh, 4.5e-9 + tphl
    out = np.interp(time, [0, rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12, 7e-9],
                    [0, 0, vdd, vdd, 0, 0])
    if inverted:
        out = vdd - out
    columns = [time, pad, time, vref, time, out]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def test_waveform_crossings(tmp_path):
    time, traces = plots.read_waveform(waveform_file(tmp_path / "slice.dat"))
    assert set(traces) == {"pad", "vref", "out"}
    delays = plots.edge_delays(time, traces, 1.08)
    assert delays["tplh"][0] == pytest.approx(2e-9, abs=1e-14)
    assert delays["tplh"][1] == pytest.approx(0.4e-9, abs=1e-14)
    assert delays["tphl"][0] == pytest.approx(4.5e-9, abs=1e-14)
    assert delays["tphl"][1] == pytest.approx(0.6e-9, abs=1e-14)

    # unequal delays the other way round
    time, traces = plots.read_waveform(waveform_file(tmp_path / "swapped.dat", tplh=0.6e-9, tphl=0.4e-9))
    delays = plots.edge_delays(time, traces, 1.08)
    assert delays["tplh"][1] == pytest.approx(0.6e-9, abs=1e-14)
    assert delays["tphl"][1] == pytest.approx(0.4e-9, abs=1e-14)


def test_waveform_bad_fails(tmp_path):
    time, traces = plots.read_waveform(waveform_file(tmp_path / "inverted.dat", inverted=True))
    with pytest.raises(plots.PlotError):
        plots.edge_delays(time, traces, 1.08)
    with pytest.raises(plots.PlotError):
        plots.read_waveform(tmp_path / "missing.dat")
    short = tmp_path / "short.dat"
    short.write_text("0 0.45 0 0.6\n1e-12 0.46 1e-12 0.6\n")
    with pytest.raises(plots.PlotError):
        plots.read_waveform(short)


# Limits and PNG comments

def test_limits_from_the_configuration(tmp_path):
    config = plots.read_config(ROOT / "signoff" / "umbraslicer.toml")
    assert config["delay_ns"] == {0.6: 1.0, 0.55: 1.5, 0.65: 1.5}
    assert config["offset_mv"] == 4.0
    assert config["offset_stretch_mv"] == 2.0
    assert config["hot_temp"] == 85
    assert config["offset_samples"] == 8
    assert plots.corner_label(config["corners"], "slow") == "slow (ss, 1.08 V, -20 C)"
    with pytest.raises(plots.PlotError):
        plots.read_config(tmp_path / "missing.toml")
    alone = tmp_path / "alone.toml"
    alone.write_text((ROOT / "signoff" / "umbraslicer.toml").read_text().replace("include = ", "# include = "))
    with pytest.raises(plots.PlotError):
        plots.read_config(alone)


def test_png_comment(tmp_path):
    path = tiny_png(tmp_path / "tiny.png")
    png_comment.mark_generated(path, "Generated by scripts/plots.py --only delay")
    assert png_comment.comments(path) == ["Generated by scripts/plots.py --only delay"]
    kinds = [kind for kind, _ in png_comment.chunks(path.read_bytes())]
    assert kinds == [b"IHDR", b"tEXt", b"IDAT", b"IEND"]
    bad = tmp_path / "bad.png"
    bad.write_bytes(b"GIF89a")
    with pytest.raises(png_comment.PngError):
        png_comment.mark_generated(bad, "x")


# Command line

def test_missing_input_exits_nonzero(tmp_path, capsys):
    assert plots.main(["--signoff", str(tmp_path / "missing"), "--output-dir", str(tmp_path)]) == 1
    assert "cannot read values file" in capsys.readouterr().err
    folder = run_folder(tmp_path)
    assert plots.main(["--signoff", str(folder), "--output-dir", str(tmp_path), "--only", "delay"]) == 1
    assert "no run spec/slice/tt_vref_0.55" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_delay_plot_end_to_end(tmp_path):
    folder = run_folder(tmp_path)
    for corner in plots.CORNERS:
        for vref in plots.VREFS:
            bench_run(folder, "slice", f"{corner}_vref_{vref:g}")
    bench_run(folder, "slice", "slow_temp_85_vref_0.6")
    output = tmp_path / "plots"
    assert plots.main(["--signoff", str(folder), "--output-dir", str(output), "--only", "delay"]) == 0
    path = output / "slice_delay.png"
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    assert (width, height) == (640, 400)
    assert path.stat().st_size < 100_000
    comment = png_comment.comments(path)
    assert len(comment) == 1 and comment[0].startswith("Generated by python3 scripts/plots.py --signoff ")


def mismatch_folder(tmp_path, samples):
    folder = tmp_path / "mismatch"
    for offset, corner in enumerate(plots.CORNERS):
        lines = [f"offset_untrimmed_record,{corner} vref=0.6 sample {sample},{offset + sample / 4},mV,schematic\n"
                 for sample in samples]
        (folder / corner / "spec").mkdir(parents=True)
        (folder / corner / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))
        for sample in samples:
            bench_run(folder / corner, "trip", f"{corner}_vref_0.6_sample_{sample}")
    return folder


def test_offset_data(tmp_path):
    folder = run_folder(tmp_path)
    for corner in plots.CORNERS:
        for sample in (1, 2):
            bench_run(folder, "calib", f"{corner}_vref_0.6_sample_{sample}")
    yield_folder = tmp_path / "yield"
    yield_folder.mkdir()
    for corner in plots.CORNERS:
        shutil.copy(CASES / "yield_tt.csv", yield_folder / f"{corner}.csv")
    mismatch = mismatch_folder(tmp_path, (2, 1, 3))
    before, before_netlist, after, after_netlist, model = plots.offset_data(
        plots.Runs([folder]), mismatch, yield_folder, 3, 2)
    assert list(before["slow"]) == [1.25, 1.5, 1.75]
    assert list(after["slow"]) == [0.25, 3.5]
    assert list(after["fast"]) == [0.5, 2.25]
    assert list(model["fast"]) == [0.75, -1.25, 0.5]
    assert before_netlist == "extracted core"
    assert after_netlist == "extracted core, signoff sim run"

    # a short mismatch record, and no yield record
    with pytest.raises(plots.PlotError):
        plots.offset_data(plots.Runs([folder]), mismatch, yield_folder, 4, 2)
    with pytest.raises(plots.PlotError):
        plots.offset_data(plots.Runs([folder]), mismatch, yield_folder, 3, 8)
    with pytest.raises(plots.PlotError):
        plots.offset_data(plots.Runs([folder]), mismatch, tmp_path / "no_yield", 3, 2)


def test_every_plot_draws(tmp_path):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as values:
        for corner in plots.CORNERS:
            for sample in range(3, 9):
                values.write(f"offset_trimmed,{corner} vref=0.6 sample {sample},{sample / 4},mV,schematic\n")
    trips = "".join(f"{name} = {value}\n" for name, value in zip(plots.TRIM_FIGURES, (-20, 2, 4, 6, 8, 37)))
    for corner in plots.CORNERS:
        for vref in plots.VREFS:
            bench_run(folder, "trim", f"{corner}_vref_{vref:g}", log=trips)
            bench_run(folder, "slice", f"{corner}_vref_{vref:g}")
        for sample in range(1, 9):
            bench_run(folder, "calib", f"{corner}_vref_0.6_sample_{sample}")
    bench_run(folder, "slice", "slow_temp_85_vref_0.6")
    record = folder / "spec" / "slice" / "slow_vref_0.6"
    waveform_file(record / "slice.dat")
    (record / "run.log").write_text("delay_sum_ns = 1.0\n")
    yield_folder = tmp_path / "yield"
    yield_folder.mkdir()
    for corner in plots.CORNERS:
        shutil.copy(CASES / "yield_tt.csv", yield_folder / f"{corner}.csv")
    mismatch = mismatch_folder(tmp_path, (1, 2, 3))

    output = tmp_path / "plots"
    assert plots.main(["--signoff", str(folder), "--mismatch", str(mismatch), "--mismatch-samples", "3",
                       "--yield", str(yield_folder), "--output-dir", str(output)]) == 0
    for name in plots.FILES.values():
        path = output / name
        width, height = struct.unpack(">II", path.read_bytes()[16:24])
        assert (width, height) == (640, 400)
        assert path.stat().st_size < 100_000
        assert "--mismatch-samples 3" in png_comment.comments(path)[0]

    # a record whose delays disagree with the run's own figure
    (record / "run.log").write_text("delay_sum_ns = 0.9\n")
    assert plots.main(["--signoff", str(folder), "--output-dir", str(output), "--only", "waveform"]) == 1
