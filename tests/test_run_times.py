import os
import subprocess
import sys
import time

from conftest import ROOT


def log(folder, name, seconds, command="ngspice -b run.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text(command + "\n")
    path = folder / name
    path.write_text("done\n")
    born = time.time()
    os.utime(path, (born + seconds, born + seconds))


def table(*folders):
    return subprocess.run([sys.executable, "doc/run_times.py", *map(str, folders)], cwd=ROOT,
                          capture_output=True, text=True)


def minutes(stdout, group):
    rows = [line.split("|") for line in stdout.splitlines() if line.startswith("|")]
    found = [row for row in rows if row[2].strip() == group]
    assert len(found) == 1, stdout
    return int(found[0][3]), float(found[0][4])


def test_bench_runs_and_posts_add_up(tmp_path):
    (tmp_path / ".signoff").touch()
    log(tmp_path / "spec/system/tt", "run.log", 600)
    log(tmp_path / "spec/system/tt", "post.log", 6)
    log(tmp_path / "spec/system/ss_cold", "run.log", 1200)
    log(tmp_path / "spec/conv/tt", "run.log", 30)
    done = table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert minutes(done.stdout, "system") == (2, 30.1)
    assert minutes(done.stdout, "conv") == (1, 0.5)
    assert "| total | | 30.6 |" in done.stdout


def test_fault_wrapper_is_not_counted_twice(tmp_path):
    (tmp_path / ".signoff").touch()
    log(tmp_path / "faults/dead_start", "run.log", 300, "cd /tmp && /opt/signoff/bin/signoff run x.toml --only spec")
    log(tmp_path / "faults/dead_start/run/spec/bias_start/tt", "run.log", 120)
    done = table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert minutes(done.stdout, "fault dead_start bias_start") == (1, 2.0)
    assert "| total | | 2.0 |" in done.stdout


def test_folders_are_totalled_apart_and_together(tmp_path):
    for name, seconds in (("first", 60), ("second", 180)):
        (tmp_path / name).mkdir()
        (tmp_path / name / ".signoff").touch()
        log(tmp_path / name / "spec/noise/tt", "run.log", seconds)
    done = table(tmp_path / "first", tmp_path / "second")
    assert done.returncode == 0, done.stderr
    assert "| all | total | | 4.0 | |" in done.stdout


def test_not_an_output_folder_fails(tmp_path):
    done = table(tmp_path)
    assert done.returncode != 0
    assert "not a signoff output folder" in done.stderr


def test_command_without_its_log_fails(tmp_path):
    (tmp_path / ".signoff").touch()
    (tmp_path / "spec/conv/tt").mkdir(parents=True)
    (tmp_path / "spec/conv/tt/run.log.cmd").write_text("ngspice -b run.sp\n")
    done = table(tmp_path)
    assert done.returncode != 0
    assert "has no log beside it" in done.stderr


def test_empty_folder_fails(tmp_path):
    (tmp_path / ".signoff").touch()
    done = table(tmp_path)
    assert done.returncode != 0
    assert "holds no run logs" in done.stderr
