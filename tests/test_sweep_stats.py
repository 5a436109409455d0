import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import sweep_stats  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sweep"


# STATISTICS
def test_sigma_uses_n_minus_one():
    stats = sweep_stats.statistics([-1.0, 2.0, 4.0, 7.0])
    assert stats["mean"] == pytest.approx(3.0, rel=1e-12)
    assert stats["sigma"] == pytest.approx(math.sqrt(34 / 3), rel=1e-12)
    assert stats["three_sigma"] == pytest.approx(3 * math.sqrt(34 / 3), rel=1e-12)
    assert stats["spread"] == pytest.approx(3 + 3 * math.sqrt(34 / 3), rel=1e-12)


def test_spread_takes_the_magnitude_of_the_mean():
    positive = sweep_stats.statistics([-1.0, 2.0, 4.0, 7.0])
    negative = sweep_stats.statistics([1.0, -2.0, -4.0, -7.0])
    assert negative["mean"] == pytest.approx(-3.0, rel=1e-12)
    assert negative["spread"] == pytest.approx(positive["spread"], rel=1e-12)


def test_least_and_greatest_in_both_orders():
    for samples in ([5.0, 1.0, 3.0], [1.0, 5.0, 3.0], [3.0, 5.0, 1.0]):
        stats = sweep_stats.statistics(samples)
        assert stats["least"] == 1.0
        assert stats["greatest"] == 5.0


def test_one_seed_has_no_sigma():
    with pytest.raises(sweep_stats.RecordError):
        sweep_stats.statistics([1.0])


# RECORD FROM THE CASE
def run(*folders, out, seeds=4, extra=()):
    return subprocess.run(
        [sys.executable, str(ROOT / "bench" / "sweep_stats.py"), *map(str, folders), "--out", str(out),
         "--title", "Offset", "--target", "make mismatch_offset_running", "--seeds", str(seeds),
         "--row", "offset_i", "--row", "offset_q", "--pool", "--range-mv", "60", *extra],
        capture_output=True, text=True,
    )


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


def table_row(text, *cells):
    start = "| " + " | ".join(cells) + " |"
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, start
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_record_of_the_case(tmp_path):
    out = tmp_path / "record.md"
    done = run(CASE / "tt", CASE / "ss_hot", out=out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "`signoff sim bench/mismatch.toml offset_running --corner tt" in text
    assert "make mismatch_offset_running" in text
    assert table_row(text, "`signoff sim bench/mismatch.toml offset_running --corner tt --samples 4 -j 2 --out build/mismatch_work/offset_running/tt`")[1] == "302 s"
    assert table_row(text, "`signoff sim bench/mismatch.toml offset_running --corner ss_hot --samples 4 -j 2 --out build/mismatch_work/offset_running/ss_hot`")[1] == "323 s"

    # figure, corner, seeds, mean, sigma, 3 sigma, least, greatest
    statistics = section(text, "Statistics")
    cells = table_row(statistics, "offset_i", "tt")
    assert [float(cell) for cell in cells[2:8]] == pytest.approx([4, 3, 3.3665, 10.0995, -1, 7], rel=1e-3)
    cells = table_row(statistics, "offset_q", "tt")
    assert [float(cell) for cell in cells[3:5]] == pytest.approx([-3, 3.3665], rel=1e-3)
    cells = table_row(statistics, "offset_i and offset_q", "tt")
    assert [float(cell) for cell in cells[2:5]] == pytest.approx([8, 0, math.sqrt(20)], rel=1e-3, abs=1e-9)
    cells = table_row(statistics, "offset_i", "ss_hot")
    assert [float(cell) for cell in cells[3:5]] == pytest.approx([11, 2], rel=1e-3)

    # spread against the 60 mV range
    against = section(text, "Against the DAC range")
    assert table_row(against, "offset_i", "ss_hot", "17 mV")[3] == "28 %"
    assert table_row(against, "offset_q", "tt", "13.1 mV")[3] == "22 %"

    # every seed, in seed order whatever the order of the file
    assert table_row(section(text, "Every seed"), "3")[1:] == ["4", "-4", "10", "0.5"]


def test_supply_row_is_not_offset_against_the_range(tmp_path):
    done = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "sweep_stats.py"), str(CASE / "tt"), "--out", str(tmp_path / "r.md"),
         "--title", "Supply", "--target", "make x", "--seeds", "1", "--row", "supply", "--range-mv", "60"],
        capture_output=True, text=True,
    )
    assert done.returncode != 0
    assert not (tmp_path / "r.md").exists()


# MISSING OR GARBLED INPUT
def copy_case(tmp_path):
    for name in ("tt", "ss_hot"):
        shutil.copytree(CASE / name, tmp_path / name)
        for suffix in (".command", ".cpu"):
            shutil.copy(CASE / (name + suffix), tmp_path / (name + suffix))
    return tmp_path / "tt", tmp_path / "ss_hot"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("spoil", [
    lambda tt: edit(tt / "spec" / "values.csv", "tt sample 3,4,", "tt sample 3,4.o,"),
    lambda tt: edit(tt / "spec" / "values.csv", "offset_i,tt sample 4,7,mV,schematic\n", ""),
    lambda tt: edit(tt / "spec" / "values.csv", "tt sample 2,2,", "tt sample 1,2,"),
    lambda tt: edit(tt / "spec" / "values.csv", "tt sample 1,1,", "tt sample x,1,"),
    lambda tt: edit(tt / "spec" / "values.csv", "tt sample 1,1,", "tt sample 1,nan,"),
    lambda tt: edit(tt / "spec" / "values.csv", "row,where,value", "row,place,value"),
    lambda tt: edit(tt / "spec" / "values.csv", "offset_q,tt", "offset_z,tt"),
    lambda tt: (tt / "spec" / "values.csv").write_text(""),
    lambda tt: (tt / "spec" / "values.csv").unlink(),
    lambda tt: tt.with_name("tt.command").unlink(),
    lambda tt: tt.with_name("tt.command").write_text("make mismatch\n"),
    lambda tt: tt.with_name("tt.cpu").write_text("Command terminated by signal 9\n"),
    lambda tt: tt.with_name("tt.cpu").unlink(),
], ids=["value", "missing seed", "repeated seed", "where", "nan", "header", "missing row", "empty", "no values",
        "no command", "not signoff", "cpu", "no cpu"])
def test_spoiled_input_fails(tmp_path, spoil):
    tt, ss_hot = copy_case(tmp_path / "case")
    spoil(tt)
    out = tmp_path / "record.md"
    done = run(tt, ss_hot, out=out)
    assert done.returncode != 0
    assert "sweep_stats.py:" in done.stderr
    assert not out.exists()


def test_more_seeds_wanted_than_run(tmp_path):
    out = tmp_path / "record.md"
    done = run(CASE / "tt", CASE / "ss_hot", out=out, seeds=30)
    assert done.returncode != 0
    assert not out.exists()


def test_one_corner_counted_twice(tmp_path):
    out = tmp_path / "record.md"
    done = run(CASE / "tt", CASE / "tt", out=out)
    assert done.returncode != 0
    assert not out.exists()
