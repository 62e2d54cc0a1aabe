# =============================================================================
# post.py  figure printing shared by the bench posts
# =============================================================================

import os
import pathlib
import sys


def run_folder(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def publish(name, compute):
    """Print the lines and then the figures of compute(); any failure prints no figure."""
    try:
        figures, lines = compute()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{name}: {error}")
    for line in lines:
        print(line)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
