# ------------------------------------------------------------------
# conftest.py    fixtures shared by the test modules
# ------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from rungm import cli

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rendered_project(tmp_path_factory):
    """A copy of the templates and sizing with every netlist and bench rendered."""
    project = tmp_path_factory.mktemp("project")
    for folder in ("templates", "sizing"):
        shutil.copytree(ROOT / folder, project / folder)
    cli.netlist(project, project / "build")
    return project
