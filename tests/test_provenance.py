"""Naming the commit that a sign-off run read, from the digests in its report."""

import hashlib
import subprocess

import pytest

from kotix import kit

FILES = ("circuit/kotix_bias.sp", "benches/ramp.sp")


def digest_at(commit, name):
    blob = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=kit.ROOT, capture_output=True, check=True).stdout
    return hashlib.sha256(blob).hexdigest()


def head():
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_inputs_of_head_name_head():
    commit = head()
    inputs = {f"benches/../{name}" if name.startswith("circuit") else name: digest_at(commit, name) for name in FILES}
    inputs["build/extracted/kotix_core_merged.spice"] = "0" * 64
    assert kit.run_commit(inputs) == f"commit {commit[:12]}"


def test_inputs_of_an_older_version_name_the_newest_commit_that_holds_it():
    history = subprocess.run(["git", "rev-list", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    newest = digest_at(history[0], FILES[0])
    expected = next(commit for commit in history if digest_at(commit, FILES[0]) != newest)
    older = digest_at(expected, FILES[0])
    assert kit.run_commit({FILES[0]: older}) == f"commit {expected[:12]}"


@pytest.mark.parametrize("inputs", [{}, None, {"no/such/file.sp": "0" * 64}, {FILES[0]: "0" * 64}])
def test_no_match_fails(inputs):
    with pytest.raises(kit.ProvenanceError):
        kit.run_commit(inputs)
