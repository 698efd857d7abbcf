"""Guards of the logic, each taken out of a copy by a deliberate test bug and run on its case."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import modelrun  # noqa: E402

GUARDS = ROOT / "tests" / "guards"

# guard (the patch that takes it out), and the logic bench case that must fail without it
CASES = {
    "walk_limit": "tracking_stop",
    "termination_reload": "tracking_stop",
    "width_scaling": "monitor_scaling",
}

# Guards whose case still passes on the patched copy, by name with the reason. They stay in,
# are printed as misses and do not fail the tests. None is listed.
LISTED_MISSES = {}

# The copies are compiled at -O1. The width_scaling test took 82 CPU s with its build at -O1,
# where a build at the bench's -O2 alone took 110 to 120 s on the same machine.
OPTIMISE = 1


def test_every_patch_has_a_case_and_every_case_is_in_the_bench():
    patches = sorted(path.stem for path in GUARDS.glob("*.patch"))
    assert patches == sorted(CASES)
    bench = dict(logic.CASES)
    assert set(CASES.values()) <= set(bench)
    assert set(LISTED_MISSES) <= set(CASES)


def test_every_patch_says_it_is_a_deliberate_bug():
    for path in GUARDS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug:"), path.name


def patched_copy(guard, folder):
    for part in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / part, folder / part)
    patch = GUARDS / ("%s.patch" % guard)
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(patch)] + extra,
                                capture_output=True, text=True)
        assert result.returncode == 0, "%s does not apply: %s" % (patch.name, result.stdout + result.stderr)
    return folder


@pytest.mark.parametrize("guard", sorted(CASES))
def test_case_fails_without_its_guard(guard, tmp_path, record_property):
    case = CASES[guard]
    folder = patched_copy(guard, tmp_path)
    binary = modelrun.build(folder / "build", "logic_tb", root=folder, jobs=1, optimise=OPTIMISE)
    reason, figures = logic.run_case(binary, case, dict(logic.CASES)[case], folder)

    # A run that did not reach its end caught nothing, whatever it printed.
    assert figures.get("case_finished") == 1, "%s on %s did not run to its end: %s" % (case, guard, reason)
    if reason is None:
        listed = LISTED_MISSES.get(guard)
        record_property("guard", "%s, case %s: MISS, the case passes without the guard (%s)"
                        % (guard, case, listed or "not listed"))
        assert listed, "%s passes without %s, and the miss is not listed with its reason" % (case, guard)
    else:
        record_property("guard", "%s, case %s: failed as it must (%s)" % (guard, case, reason))
        assert guard not in LISTED_MISSES, "%s is listed as a miss but its case failed" % guard
