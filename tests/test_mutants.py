# ----------------------------------------------------------------------------
# test_mutants.py  the planted-bug runner on a small project
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "mutants" / "run.py"

MODULE = """\
def larger(a, b):
    return max(a, b)


def twice(a):
    return 2 * a
"""

TESTS = """\
from tiny.picks import larger


def test_larger_in_both_orders():
    assert larger(1, 2) == 2
    assert larger(2, 1) == 2
"""

HEADER = "# Deliberate test bug: {what}\n# tests: {tests}\n\n"

DIFF = """\
diff --git a/tiny/picks.py b/tiny/picks.py
--- a/tiny/picks.py
+++ b/tiny/picks.py
@@ -1,4 +1,4 @@
 def {name}({arguments}):
-    return {old}
+    return {new}
 
 
"""

LEAST    = DIFF.format(name="larger", arguments="a, b", old="max(a, b)", new="min(a, b)")
UNSEEN   = DIFF.format(name="larger", arguments="a, b", old="max(a, b)", new="max(b, a)")
STALE    = DIFF.format(name="larger", arguments="a, b", old="a if a > b else b", new="min(a, b)")
NAMED    = "tests/test_picks.py"


def project(tmp_path, patches, tests=TESTS):
    root = tmp_path / "project"
    (root / "tiny").mkdir(parents=True)
    (root / "tests" / "mutants").mkdir(parents=True)
    (root / "tiny" / "__init__.py").write_text("")
    (root / "tiny" / "picks.py").write_text(MODULE)
    (root / "tests" / "test_picks.py").write_text(tests)
    for name, text in patches.items():
        (root / "tests" / "mutants" / f"{name}.patch").write_text(text)
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    return root


def run(root, *names):
    result = subprocess.run([sys.executable, str(RUNNER), "--root", str(root), *names],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def patch(what, diff, tests=NAMED):
    return HEADER.format(what=what, tests=tests) + diff


def test_killed_mutant_passes(tmp_path):
    status, output = run(project(tmp_path, {"least": patch("the least in place of the greatest", LEAST)}))
    assert status == 0, output
    assert "least" in output and "1 of 1 killed" in output


def test_surviving_mutant_fails(tmp_path):
    root = project(tmp_path, {"least": patch("the least", LEAST),
                              "unseen": patch("arguments swapped", UNSEEN)})
    status, output = run(root)
    assert status == 1
    assert "SURVIVED" in output and "1 of 2 killed" in output


def test_patch_that_does_not_apply_fails(tmp_path):
    status, output = run(project(tmp_path, {"stale": patch("an old line", STALE)}))
    assert status == 1
    assert "NOT APPLIED" in output


def test_only_the_named_patch_runs(tmp_path):
    root = project(tmp_path, {"least": patch("the least", LEAST), "stale": patch("an old line", STALE)})
    status, output = run(root, "least")
    assert status == 0, output
    assert "stale" not in output


@pytest.mark.parametrize("text, message", [
    (LEAST,                                               "must begin with '# Deliberate test bug'"),
    ("# Deliberate test bug: no tests named\n\n" + LEAST, "no '# tests:' line"),
    (HEADER.format(what="nothing", tests=NAMED),          "holds no diff"),
])
def test_garbled_patch_fails(tmp_path, text, message):
    status, output = run(project(tmp_path, {"garbled": text}))
    assert status == 1
    assert message in output


def test_missing_patch_fails(tmp_path):
    status, output = run(project(tmp_path, {"least": patch("the least", LEAST)}), "absent")
    assert status == 1
    assert "no patch absent" in output


def test_folder_without_patches_fails(tmp_path):
    status, output = run(project(tmp_path, {}))
    assert status == 1
    assert "no *.patch" in output


def test_test_that_fails_on_the_product_stops_the_run(tmp_path):
    broken = TESTS.replace("== 2\n", "== 1\n", 1)
    status, output = run(project(tmp_path, {"least": patch("the least", LEAST)}, tests=broken))
    assert status == 1
    assert "do not pass on the product" in output


def test_named_test_that_does_not_exist_fails(tmp_path):
    root = project(tmp_path, {"least": patch("the least", LEAST, tests="tests/test_absent.py")})
    status, output = run(root)
    assert status == 1
    assert "do not pass on the product" in output


def test_mutant_that_stops_the_collection_is_no_kill(tmp_path):
    unreadable = DIFF.format(name="larger", arguments="a, b", old="max(a, b)", new="max(a, b")
    status, output = run(project(tmp_path, {"unreadable": patch("a bracket left open", unreadable)}))
    assert status == 1
    assert "ERROR 2" in output and "0 of 1 killed" in output


def test_project_outside_git_fails(tmp_path):
    root = project(tmp_path, {"least": patch("the least", LEAST)})
    shutil.rmtree(root / ".git")
    status, output = run(root)
    assert status == 1
    assert "cannot list the files" in output
