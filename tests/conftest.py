import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project_copy(tmp_path):
    """Copy the named files and folders of the project into tmp_path/tree; return the tree."""
    def copy(parts):
        tree = tmp_path / "tree"
        for part in parts:
            source = ROOT / part
            (tree / part).parent.mkdir(parents=True, exist_ok=True)
            if source.is_dir():
                shutil.copytree(source, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy(source, tree / part)
        return tree
    return copy
