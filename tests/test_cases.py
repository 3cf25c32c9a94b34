from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def test_case_files_are_small():
    files = [path for path in CASES.rglob("*") if path.is_file()]
    assert files
    assert [path for path in files if path.stat().st_size >= 50_000] == []
