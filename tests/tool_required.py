"""A test that needs an external tool fails when the tool is missing, with the very line
the CLI prints for it (``umpassadder: missing tool: 'sta' is not on PATH ...``): a
missing tool is never a skip, so a machine without it cannot pass CI unchecked."""
from __future__ import annotations

import pytest

from umpassadder import tools
from umpassadder.errors import ToolMissing, missing_tool_line


def require_tools(*names: str) -> None:
    """Fail the calling test (or fixture) unless every tool in ``names`` is on PATH."""
    for name in names:
        try:
            tools.which(name)
        except ToolMissing as exc:
            pytest.fail(missing_tool_line(exc), pytrace=False)
