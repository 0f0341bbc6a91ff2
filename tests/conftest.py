"""Known misses: listed test cases are reported as expected failures."""

from pathlib import Path

import pytest

KNOWN_MISSES = Path(__file__).parent / "cases" / "known_misses.txt"


def known_misses():
    misses = {}
    for line in KNOWN_MISSES.read_text().splitlines():
        name, _, reason = line.partition("#")
        if name.strip():
            misses[name.strip()] = reason.strip() or "listed miss"
    return misses


def pytest_collection_modifyitems(items):
    misses = known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))
