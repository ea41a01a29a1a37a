#!/usr/bin/env python3
"""Deliberate test bugs against the unit tests"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MUTATIONS = Path(__file__).resolve().parent
SKIPPED = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")
TIMEOUT = 600


def stamp():
    """Short commit, with a mark where tracked files differ from it outside runs/."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!runs"], cwd=ROOT)
    return commit + (" with uncommitted changes" if changed.returncode else "")


def run_tests(folder):
    """Exit code, closing line and failed test names of pytest in folder."""
    try:
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", "tests"],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"no result within {TIMEOUT} s", []
    lines = done.stdout.strip().splitlines()
    failed = sorted({match.group(1) for match in re.finditer(r"^FAILED (\S+)", done.stdout, re.M)})
    return done.returncode, lines[-1] if lines else "no output", failed


def trial(patch):
    """Apply patch to a scratch copy of the tree and run the tests there."""
    folder = Path(tempfile.mkdtemp(prefix="qbg-mutation-"))
    try:
        shutil.copytree(ROOT, folder / "tree", ignore=SKIPPED)
        tree = folder / "tree"
        if patch is not None:
            applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                     cwd=tree, capture_output=True, text=True)
            if applied.returncode != 0:
                return None, "patch did not apply: " + applied.stdout.strip().replace("\n", " "), []
        return run_tests(tree)
    finally:
        shutil.rmtree(folder)


def main(argv):
    if len(argv) != 1:
        print("usage: tests/mutations/run.py RECORD", file=sys.stderr)
        return 2
    record = Path(argv[0])
    patches = sorted(MUTATIONS.glob("*.patch"))
    if not patches:
        print("error: no mutation patches under tests/mutations", file=sys.stderr)
        return 1
    lines = [f"Deliberate test bugs against the unit tests (make mutations, commit {stamp()})",
             "Each patch of tests/mutations is applied to a scratch copy of the tree, then "
             "python3 -m pytest -q tests runs there.", ""]
    failures, caught = 0, 0

    # Check that the tree passes unchanged
    print("mutations: unchanged tree", flush=True)
    code, closing, failed = trial(None)
    lines.append(f"unchanged tree: {closing}")
    if code != 0:
        failures += 1
        lines += [f"  failed: {name}" for name in failed] + ["  result: the unchanged tree must pass"]

    # Apply each mutation in turn
    for patch in patches:
        print(f"mutations: {patch.stem}", flush=True)
        about = patch.read_text().splitlines()[0].lstrip("# ").strip()
        code, closing, failed = trial(patch)
        lines += ["", f"{patch.stem}: {about}", f"  pytest: {closing}"]
        lines += [f"  failed: {name}" for name in failed]
        if code == 1 and failed:
            caught += 1
            lines.append("  result: caught")
        else:
            failures += 1
            lines.append("  result: NOT CAUGHT" if code == 0 else f"  result: no verdict (exit code {code})")

    lines += ["", f"mutations caught by a failing test: {caught} of {len(patches)}"]
    text = "\n".join(lines) + "\n"
    record.write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
