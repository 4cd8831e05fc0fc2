# ============================================================================
# provenance.py   commit stamp of generated files
# ============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ProvenanceError(Exception):
    """The checkout cannot be named."""


def run_commit(root=ROOT, excluded=()):
    """Short commit of the checkout, with -dirty when tracked files other than the excluded paths have changed.

    Paths in excluded are patterns relative to root, such as the files that
    the caller is about to write.
    """
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise ProvenanceError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude){pattern}" for pattern in excluded))
    return git("rev-parse", "--short", "HEAD") + ("-dirty" if changes else "")


def relative_patterns(root, paths):
    """The paths that lie inside root, relative to it."""
    root = Path(root).resolve()
    return [str(Path(path).resolve().relative_to(root)) for path in paths if Path(path).resolve().is_relative_to(root)]
