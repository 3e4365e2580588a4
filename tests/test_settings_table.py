import os

from coqslope.settings_table import collect, count_difference, read_cpu, summary, table

RUN = "tt_iin_9u_klu_0.0_xtrtol_{}.0"


def write_run(root, setting, bench, run, figures, rows, seconds):
    folder = root / setting / f"{bench}_out" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n")
    (folder / "run.log").write_text(f"\nNo. of Data Rows : {rows}\nNote: done\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    start = os.stat(folder / "run.sp").st_mtime
    os.utime(folder / "run.log", (start + seconds, start + seconds))
    return folder


def test_collect_reads_codes_counts_points_and_time(tmp_path):
    folder = write_run(tmp_path, "xtrtol7", "wake", "ss_cold_hv_iin_2.5u_klu_1.0",
                       {"frame0_code": 63, "frame1_code": 64, "frame0_count": 63.25,
                        "frame1_count": 63.5, "release_to_frame_us": 1.25}, 40000, 120)
    cpu = tmp_path / "cpu.tsv"
    cpu.write_text(f"{folder / 'run.sp'}\t97.5\n")
    run = collect(tmp_path, read_cpu(cpu))[("wake", "ss_cold_hv", "2.5u", "xtrtol7")]
    assert run["codes"] == [63, 64]
    assert run["counts"] == [63.25, 63.5]
    assert run["points"] == 40000
    assert abs(run["seconds"] - 120) < 1
    assert run["cpu"] == 97.5


def test_difference_and_verdict_against_reference(tmp_path):
    write_run(tmp_path, "reference", "conv", RUN.format(1),
              {"frame0_code": 230, "frame0_count": 229.70, "code": 230}, 100000, 600)
    write_run(tmp_path, "xtrtol7", "conv", RUN.format(7),
              {"frame0_code": 230, "frame0_count": 229.75, "code": 230}, 20000, 120)
    write_run(tmp_path, "xtrtol1", "conv", RUN.format(1),
              {"frame0_code": 230, "frame0_count": 229.85, "code": 230}, 50000, 240)
    runs = collect(tmp_path)
    reference = runs[("conv", "tt", "9u", "reference")]
    assert abs(count_difference(runs[("conv", "tt", "9u", "xtrtol7")], reference) - 0.05) < 1e-9
    lines = table(runs, "conv")
    assert lines[-1].endswith("| 0.050 | yes |")
    assert lines[-2].endswith("| 0.150 | no |")
    assert "| xtrtol 1 | 1 | 0 | conv tt 9u | 0.150 | 0.50 | - |" in "\n".join(summary(runs))


def test_run_without_figures_is_failed(tmp_path):
    write_run(tmp_path, "reference", "conv", RUN.format(1),
              {"frame0_code": 64, "frame0_count": 63.5}, 100000, 600)
    folder = write_run(tmp_path, "xtrtol7", "conv", RUN.format(7), {}, 0, 5)
    (folder / "post.log").unlink()
    lines = table(collect(tmp_path), "conv")
    assert "| failed |" in lines[-1] and lines[-1].endswith("| no |")


def test_frames_without_counts_compare_codes_only(tmp_path):
    write_run(tmp_path, "reference", "conv", RUN.format(1), {"frame0_code": 61}, 100000, 600)
    write_run(tmp_path, "xtrtol7", "conv", RUN.format(7), {"frame0_code": 61}, 20000, 120)
    write_run(tmp_path, "xtrtol1", "conv", RUN.format(1),
              {"frame0_code": 61, "frame0_count": 61.2}, 50000, 240)
    lines = table(collect(tmp_path), "conv")
    assert lines[-1].endswith("| - | - | codes only |")
    assert lines[-2].endswith("| 61.200 | - | no |")
