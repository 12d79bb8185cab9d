import re
from pathlib import Path

TESTS = Path(__file__).parent


def test_every_approx_names_its_absolute_tolerance():
    # pytest.approx adds 1e-12 absolute by default, which passes any two femtofarads or picoseconds
    loose = []
    for path in sorted(TESTS.glob("*.py")):
        text = path.read_text()
        for match in re.finditer(r"pytest\.approx\(", text):
            depth, end = 1, match.end()
            while depth:
                depth += {"(": 1, ")": -1}.get(text[end], 0)
                end += 1
            if "abs=" not in text[match.start():end]:
                loose.append(f"{path.name}:{text.count(chr(10), 0, match.start()) + 1}")
    assert loose == []
