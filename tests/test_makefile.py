"""The Makefile's own settings, read through make -n."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT


def clean_env(**settings):
    """The environment without what a calling make passes down (make test JOBS=2 in CI puts
    JOBS into MAKEFLAGS, which a nested make would take)."""
    env = {key: value for key, value in os.environ.items()
           if key not in ("JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(settings)
    return env


def planned_jobs(env, *arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    result = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), *arguments,
                             "build/qcrit/typ.csv"],
                            env=env, capture_output=True, text=True, timeout=120)
    found = re.findall(r"tripscreen qcrit --corner typ --jobs (\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    return found[0]


@pytest.mark.parametrize("threads", ["1", "3"])
def test_jobs_is_the_core_count_whatever_openmp_says(threads):
    assert planned_jobs(clean_env(OMP_NUM_THREADS=threads)) == str(len(os.sched_getaffinity(0)))


def test_jobs_given_on_the_command_line_stands():
    assert planned_jobs(clean_env(OMP_NUM_THREADS="1"), "JOBS=5") == "5"


def test_jobs_given_in_the_environment_stands():
    assert planned_jobs(clean_env(OMP_NUM_THREADS="1", JOBS="5")) == "5"


def test_jobs_of_a_calling_make_reaches_the_nested_one():
    """What CI does: make test JOBS=2 passes JOBS down through MAKEFLAGS."""
    assert planned_jobs(clean_env(OMP_NUM_THREADS="1", MAKEFLAGS=" -- JOBS=3")) == "3"
