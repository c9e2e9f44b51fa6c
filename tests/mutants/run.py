#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  planted bugs that the named tests must catch
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MARK = "# Deliberate test bug"
TESTS = re.compile(r"^# tests:\s*(.+)$")
PATCHED = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)


class MutantError(RuntimeError):
    pass


@dataclass
class Mutant:
    name:  str
    path:  Path
    tests: list
    files: list


# ---- patches ---------------------------------------------------------------
def read_mutant(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MutantError(f"{path}: cannot read ({error})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(MARK):
        raise MutantError(f"{path}: the first line must begin with '{MARK}'")
    tests = []
    for line in lines:
        if not line.startswith("#"):
            break
        match = TESTS.match(line)
        if match:
            tests += match.group(1).split()
    if not tests:
        raise MutantError(f"{path}: no '# tests:' line in the header")
    files = PATCHED.findall(text)
    if not files:
        raise MutantError(f"{path}: holds no diff")
    return Mutant(path.stem, path, tests, files)


def mutants(folder, names):
    paths = sorted(Path(folder).glob("*.patch"))
    if names:
        known = {path.stem: path for path in paths}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise MutantError(f"no patch {', '.join(unknown)} in {folder}")
        paths = [known[name] for name in names]
    if not paths:
        raise MutantError(f"no *.patch in {folder}")
    return [read_mutant(path) for path in paths]


# ---- copy of the project ---------------------------------------------------
def git(arguments, cwd, what):
    result = subprocess.run(["git", *arguments], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise MutantError(f"{what}: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout


def copy_project(root, target):
    """The project's files, tracked and not ignored, with an empty repository for git apply."""
    listing = git(["ls-files", "--cached", "--others", "--exclude-standard", "-z"], root,
                  f"cannot list the files of {root}")
    for name in filter(None, listing.split("\0")):
        source = root / name
        if not source.is_file():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, destination)
    git(["init", "-q"], target, f"cannot set up {target}")


def apply(mutant, copy):
    """Apply a patch; refuse one that does not apply exactly."""
    try:
        git(["apply", "--check", str(mutant.path)], copy, f"{mutant.name} does not apply")
        git(["apply", str(mutant.path)], copy, f"{mutant.name} does not apply")
    except MutantError as error:
        return str(error)
    return None


# ---- pytest ----------------------------------------------------------------
def environment(copy):
    return dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1",
                OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pytest(python, copy, tests):
    """(exit status, output tail, cpu seconds) of pytest on tests in the copy."""
    start = cpu_seconds()
    result = subprocess.run([python, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                            cwd=copy, env=environment(copy), capture_output=True, text=True)
    tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
    return result.returncode, tail, cpu_seconds() - start


def check_imports(python, copy, files):
    """Every patched package must load from the copy, never from an installed project."""
    packages = sorted({Path(name).parts[0] for name in files
                       if len(Path(name).parts) > 1 and (copy / Path(name).parts[0] / "__init__.py").is_file()})
    for package in packages:
        result = subprocess.run([python, "-c", f"import {package}; print({package}.__file__)"],
                                cwd=copy, env=environment(copy), capture_output=True, text=True)
        origin = result.stdout.strip()
        if result.returncode != 0 or not Path(origin).resolve().is_relative_to(copy.resolve()):
            raise MutantError(f"{package} loads from {origin or 'nowhere'}, not from the copy {copy}")


# ---- run -------------------------------------------------------------------
def run(root, folder, names, python, verbose):
    chosen = mutants(folder, names)
    results, total = [], 0.0
    with tempfile.TemporaryDirectory(prefix="mutants-") as work:
        work = Path(work)

        # the named tests must pass on the product first
        baseline = work / "product"
        copy_project(root, baseline)
        check_imports(python, baseline, [name for mutant in chosen for name in mutant.files])
        tests = list(dict.fromkeys(test for mutant in chosen for test in mutant.tests))
        status, tail, seconds = pytest(python, baseline, tests)
        total += seconds
        print(f"{'product':<28}{'passes' if status == 0 else 'FAILS':<14}{seconds:>8.1f} s", flush=True)
        if status != 0:
            print(tail)
            raise MutantError("the named tests do not pass on the product")
        shutil.rmtree(baseline)

        for mutant in chosen:
            copy = work / mutant.name
            copy_project(root, copy)
            refused = apply(mutant, copy)
            if refused:
                verdict, seconds, tail = "NOT APPLIED", 0.0, refused
            else:
                # Only a failed test is a kill. A mutant that stops pytest
                # before its tests run shows nothing about them.
                status, tail, seconds = pytest(python, copy, mutant.tests)
                verdict = {0: "SURVIVED", 1: "killed"}.get(status, f"ERROR {status}")
            total += seconds
            results.append((mutant.name, verdict))
            print(f"{mutant.name:<28}{verdict:<14}{seconds:>8.1f} s", flush=True)
            if verdict != "killed" or verbose:
                print("    " + tail.replace("\n", "\n    "))
            shutil.rmtree(copy)

    caught = sum(verdict == "killed" for _, verdict in results)
    print(f"mutants: {caught} of {len(results)} killed, {total:.1f} s of cpu in pytest")
    return caught == len(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Apply each planted bug to a copy of the project "
                                                 "and run the tests it names, which must fail.")
    parser.add_argument("names", nargs="*", help="patch names without .patch (default: all)")
    parser.add_argument("--root", type=Path, default=ROOT, help="project to copy")
    parser.add_argument("--patches", type=Path, help="folder of patches (default: ROOT/tests/mutants)")
    parser.add_argument("--python", default=sys.executable, help="interpreter that runs pytest")
    parser.add_argument("-v", "--verbose", action="store_true", help="print pytest's tail for every mutant")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    try:
        passed = run(root, arguments.patches or root / "tests" / "mutants", arguments.names,
                     arguments.python, arguments.verbose)
    except MutantError as error:
        print(f"mutants: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
