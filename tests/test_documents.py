import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PAGES = sorted((ROOT / "doc").rglob("*.md"))
CITING = PAGES + [ROOT / "README.md", ROOT / "doc" / "design_review.rst", ROOT / "signoff" / "pending"] + \
    sorted((ROOT / "studies").rglob("*.md")) + sorted((ROOT / "kealdosizer").rglob("*.py"))


def headings(path):
    return {line.lstrip("#").strip() for line in path.read_text().splitlines() if line.startswith("#")}


def titled():
    pages = {}
    for path in PAGES:
        first = path.read_text().splitlines()[0]
        assert first.startswith("# "), f"{path} does not begin with its title"
        pages[first[2:].strip()] = path
    return pages


def citations(text, titles):
    pattern = "|".join(re.escape(title) for title in sorted(titles, key=len, reverse=True))
    return re.findall(rf"({pattern}),? sections? \"([^\"]+)\"", text)


@pytest.mark.parametrize("path", CITING, ids=[str(path.relative_to(ROOT)) for path in CITING])
def test_cited_sections_exist(path):
    pages = titled()
    missing = [(title, section) for title, section in citations(path.read_text(), pages)
               if section not in headings(pages[title])]
    assert not missing


@pytest.mark.parametrize("path", CITING, ids=[str(path.relative_to(ROOT)) for path in CITING])
def test_no_document_outside_the_project_is_cited(path):
    text = path.read_text()
    assert not re.findall(r"\bthe plan\b|\bthe plan's\b|the architecture's section|architecture\.md\b|"
                          r"design-review\.md|\.\./shared", text.replace("doc/architecture.md", ""))


def test_citation_reader_finds_a_missing_section(tmp_path):
    pages = titled()
    found = citations('as Sizing, section "Nowhere" and Architecture of dldo10m, section "Budgets" say', pages)
    assert found == [("Sizing", "Nowhere"), ("Architecture of dldo10m", "Budgets")]
    assert "Nowhere" not in headings(pages["Sizing"]) and "Budgets" in headings(pages["Architecture of dldo10m"])
