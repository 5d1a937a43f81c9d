"""The Makefile's own settings, read through make -n."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT


def planned_jobs(env):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    result = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), "build/qcrit/typ.csv"],
                            env=env, capture_output=True, text=True, timeout=120)
    found = re.findall(r"tripscreen qcrit --corner typ --jobs (\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    return found[0]


@pytest.mark.parametrize("threads", ["1", "3"])
def test_jobs_is_the_core_count_whatever_openmp_says(threads):
    env = dict(os.environ, OMP_NUM_THREADS=threads)
    env.pop("JOBS", None)
    assert planned_jobs(env) == str(len(os.sched_getaffinity(0)))


def test_jobs_given_on_the_command_line_stands():
    env = dict(os.environ, OMP_NUM_THREADS="1", JOBS="5")
    assert planned_jobs(env) == "5"
