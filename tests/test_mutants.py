"""Planted mutants, each applied to a copy of the project, must fail the test written for it."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

MUTANTS = [
    ("mutant_collision_reads_cell.patch",
     "tests/test_deck.py::test_gate_pins_that_collide_after_renaming_fail"),
    ("mutant_library_keeps_cell.patch",
     "tests/test_stages.py::test_arc_after_a_second_library_line_needs_its_cell"),
    ("mutant_loop_starts_at_pass_two.patch",
     "tests/test_nldm.py::test_loop_passes_on_the_fifth_pass"),
    ("mutant_worst_takes_higher_slew.patch",
     "tests/test_nldm.py::test_worst_takes_the_lower_slew_on_equal_errors"),
    ("mutant_leakage_after_subtracted.patch",
     "tests/test_liberty.py::test_window_leakage_splits_at_the_output_crossing"),
    ("mutant_reader_templates_any_group.patch",
     "tests/test_libwrite.py::test_reader_takes_each_index_from_its_template"),
    ("mutant_window_second_last_point.patch",
     "tests/test_liberty.py::test_table_window_covers_the_whole_input_edge"),
    ("mutant_waveform_rows_divide_by_slew.patch",
     "tests/test_liberty.py::test_written_driver_waveform_spans_each_row_slew"),
    ("mutant_waveform_end_divides.patch",
     "tests/test_liberty.py::test_waveform_end_against_a_hand_extrapolation"),
    ("mutant_effects_path_optional.patch",
     "tests/test_commands.py::test_effects_without_a_path_exits_with_a_message"),
    ("mutant_side_level_two.patch",
     "tests/test_secondcalc.py::test_delay_holds_the_other_input_at_its_non_controlling_level"),
    ("mutant_signoff_header_needs_both.patch",
     "tests/test_deck.py::test_supply_or_temperature_alone_reaches_the_deck"),
    ("mutant_second_calculation_lib_and.patch",
     "tests/test_secondcalc.py::test_command_reads_the_library_of_its_corner_by_default"),
    ("mutant_task_label_index_three.patch",
     "tests/test_liberty.py::test_task_labels_name_the_cell_pin_and_edge"),
    ("mutant_delays_out_multiplied.patch",
     "tests/test_delays.py::test_check_without_folders_judges_the_results_under_build"),
    ("mutant_reference_reads_middle.patch",
     "tests/test_liberty.py::test_reference_points_in_ns_from_one_uniform_run"),
    ("mutant_reference_delay_divides.patch",
     "tests/test_liberty.py::test_reference_points_in_ns_from_one_uniform_run"),
    ("mutant_default_rise_from_fall.patch",
     "tests/test_liberty.py::test_default_xor_arc_takes_each_edge_from_its_own_tables"),
    ("mutant_liberty_report_joined_with_dash.patch",
     "tests/test_report.py::test_liberty_report_of_a_small_characterized_folder"),
    ("mutant_pads_replay_path_multiplied.patch",
     "tests/test_report.py::test_pads_report_counts_the_replay_misses_of_every_corner"),
    ("mutant_liberty_report_input_pin.patch",
     "tests/test_report.py::test_liberty_report_of_a_small_characterized_folder"),
    ("mutant_bound_lines_ratio_rows.patch",
     "tests/test_report.py::test_bound_lines_keep_the_qcrit_bounds_apart_from_the_ser_ratios"),
    ("mutant_bound_lines_bound_rows.patch",
     "tests/test_report.py::test_bound_lines_keep_the_qcrit_bounds_apart_from_the_ser_ratios"),
    ("mutant_waveform_figures_listed.patch",
     "tests/test_report.py::test_waveform_figures_count_the_stages_beyond_the_bound"),
    ("mutant_delays_verdict_swapped.patch",
     "tests/test_report.py::test_delays_corner_marks_a_listed_stage_and_a_failed_path"),
    ("mutant_step_lines_sweep_count.patch",
     "tests/test_liberty.py::test_step_section_of_the_report"),
    ("mutant_delays_flow_whole_path.patch",
     "tests/test_report.py::test_flow_table_takes_the_worst_path_from_the_path_rows"),
    ("mutant_arcs_check_counts_failures.patch",
     "tests/test_report.py::test_arcs_check_counts_the_items_that_pass"),
    ("mutant_waveform_report_failed_runs.patch",
     "tests/test_report.py::test_waveform_report_keeps_the_waveform_that_passes_the_arcs_check"),
]


def copy_project(target):
    for item in ("tripscreen", "tests", "flow", "templates", "pyproject.toml"):
        source = ROOT / item
        if source.is_dir():
            shutil.copytree(source, target / item,
                            ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy(source, target / item)


def run_test(target, test):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=target, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("patch, test", MUTANTS)
def test_mutant_fails_its_test(tmp_path, patch, test):
    copy_project(tmp_path)

    # the copy, not the installed package, must be the one under test
    where = subprocess.run([sys.executable, "-c", "import tripscreen; print(tripscreen.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    assert Path(where.strip()).is_relative_to(tmp_path)

    assert run_test(tmp_path, test).returncode == 0
    apply_patch(FAULTS / patch, tmp_path)
    result = run_test(tmp_path, test)
    assert result.returncode == 1, result.stdout
    assert "1 failed" in result.stdout
