import os
import resource
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cpu_report  # noqa: E402


def write_run(folder, path, text, log="run.log"):
    run = folder.joinpath(*path.split("/"))
    run.mkdir(parents=True)
    (run / log).write_text(text)


def test_run_seconds_reads_the_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_post: code 8\ncpu_s = 512.3\nNote: done\n")
    assert cpu_report.run_seconds(log) == pytest.approx(512.3)


@pytest.mark.parametrize("text, message", [
    ("Total elapsed time (seconds) = 40\n", "found 0"),
    ("cpu_s = 1\ncpu_s = 2\n", "found 2"),
    ("cpu_s = fast\n", "not a number"),
    ("cpu_s = -3\n", "not a time"),
])
def test_run_seconds_fails_on_a_missing_or_garbled_figure(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(cpu_report.ReportError, match=message):
        cpu_report.run_seconds(log)


@pytest.mark.parametrize("typ, cold", [(500.0, 700.0), (700.0, 500.0)])
def test_tally_sums_each_bench_and_names_its_largest_run(tmp_path, typ, cold):
    write_run(tmp_path, "spec/trim/typ", f"cpu_s = {typ}\n")
    write_run(tmp_path, "spec/trim/slow_cold", f"cpu_s = {cold}\n")
    write_run(tmp_path, "spec/sparam/typ", "cpu_s = 20\n")
    write_run(tmp_path, "spec/standby/typ_temp_85", "cpu_s = 100\n", log="command.log")
    write_run(tmp_path, "faults/clean-spec/run/spec/sparam/typ", "cpu_s = 30\n")
    summary = cpu_report.tally(cpu_report.find_runs(str(tmp_path)))
    assert summary["trim"]["sum"] == pytest.approx(1200.0)
    assert summary["trim"]["largest"] == (("slow_cold", 700.0) if cold > typ else ("typ", 700.0))
    assert summary["faults/clean-spec/run/sparam"]["sum"] == pytest.approx(30.0)
    assert summary["standby"]["sum"] == pytest.approx(100.0)
    text, total = cpu_report.report(str(tmp_path), summary)
    assert total == pytest.approx(1350.0)
    assert "all" in text.splitlines()[-1] and "1350.0" in text.splitlines()[-1]


def test_report_prints_the_transistor_count_of_a_run_with_an_inventory(tmp_path):
    inventory = "Circuit Inventory\n\nCapacitor: 576\nPSP103VA: 171\nr3_cmc: 48\n\ncpu_s = 480.5\n"
    write_run(tmp_path, "spec/trim/typ", inventory)
    write_run(tmp_path, "spec/sparam/typ", "cpu_s = 3\n")
    summary = cpu_report.tally(cpu_report.find_runs(str(tmp_path)))
    assert summary["trim"]["transistors"] == {"typ": 171}
    assert summary["sparam"]["transistors"] == {}
    text, _ = cpu_report.report(str(tmp_path), summary)
    assert "480.5  171 transistors" in text
    write_run(tmp_path, "spec/trim/slow_cold", "Circuit Inventory\nCapacitor: 5\ncpu_s = 1\n")
    with pytest.raises(cpu_report.ReportError, match="PSP103VA 0 times"):
        cpu_report.tally(cpu_report.find_runs(str(tmp_path)))


def test_tally_names_every_run_without_a_figure(tmp_path):
    write_run(tmp_path, "spec/trim/typ", "cpu_s = 500\n")
    write_run(tmp_path, "spec/detector/slow_hot", "no figure here\n")
    with pytest.raises(cpu_report.ReportError, match="detector/slow_hot"):
        cpu_report.tally(cpu_report.find_runs(str(tmp_path)))


def test_find_runs_fails_on_a_missing_or_empty_folder(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="missing"):
        cpu_report.find_runs(str(tmp_path / "none"))
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_report.ReportError, match="no run folder"):
        cpu_report.find_runs(str(tmp_path))


def test_main_fails_without_figures(tmp_path, capsys):
    write_run(tmp_path, "spec/trim/typ", "\n")
    assert cpu_report.main([str(tmp_path)]) == 1
    assert "trim/typ" in capsys.readouterr().err


def test_cpu_seconds_reports_the_ngspice_run(tmp_path):
    # A transient of about a second of CPU, against the rusage of the ngspice child
    script = os.path.join(ROOT, "benches", "cpu_seconds.sh")
    deck = tmp_path / "load.sp"
    deck.write_text("CPU load\nR1 a 0 1k\nV1 a 0 sin(0 1 1g)\n.control\ntran 1p 400n\n"
                    f"shell sh {script}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert done.returncode == 0
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    printed = cpu_report.run_seconds(log)
    assert measured > 0.3
    assert printed == pytest.approx(measured, rel=0.25, abs=0.05)


def test_cpu_seconds_fails_outside_ngspice():
    script = os.path.join(ROOT, "benches", "cpu_seconds.sh")
    done = subprocess.run(["sh", script], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ngspice process" in done.stderr
