import io
import pathlib

import pytest
from docutils import nodes
from docutils.core import publish_doctree, publish_string
from docutils.utils import SystemMessage

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"

# a warning stops the render, and an info message left in a table cell counts as well
STRICT = {"halt_level": 2, "report_level": 1, "warning_stream": None}


def render(path):
    warnings = io.StringIO()
    settings = dict(STRICT, warning_stream=warnings)
    publish_string(path.read_text(), source_path=str(path), writer_name="html", settings_overrides=settings)
    return publish_doctree(path.read_text(), source_path=str(path), settings_overrides=settings), warnings.getvalue()


def test_datasheet_renders_without_a_message():
    tree, warnings = render(DATASHEET)
    assert warnings == ""
    assert not list(tree.findall(nodes.system_message))


def test_datasheet_tables_have_full_rows():
    tree, _ = render(DATASHEET)
    for table in tree.findall(nodes.table):
        columns = len(list(table.findall(nodes.colspec)))
        for row in table.findall(nodes.row):
            cells = [entry.astext() for entry in row.children]
            assert len(cells) == columns, cells


@pytest.mark.parametrize("text, problem", [
    (".. list-table::\n\n   * - a\n     - b\n   * - c\n", "not contain the same number of items"),
    ("Title\n=====\n\n.. include:: absent.rst\n", "absent.rst"),
    ("A figure ``not closed.\n", "Inline literal start-string without end-string"),
])
def test_broken_datasheet_fails(text, problem, tmp_path):
    path = tmp_path / "broken.rst"
    path.write_text(text)
    with pytest.raises(SystemMessage, match=problem):
        render(path)
